# ----------------------------------------------------------------------------
# cml_buf_x2.py  Two-milliamp CML buffer with active-inductor loads
# ----------------------------------------------------------------------------

import hdl21 as h
from hdl21.prefix import µ

from felane.schematic import (
    LV_NMOS,
    NPN13G2,
    RHIGH,
    RPPD,
    HbtParams,
    IhpMosParams,
    IhpResParams,
)

# Device sizes. One Nx = 1 emitter a branch runs near its peak fT at 2 mA
# (plan section 5). Rf is about 35 ohm, not the plan's 300 ohm: at 2 mA
# the loads peak, and the peak swing row (320 mV at the cold slow point)
# and the settled low margin (25 mV at the cold fast point) leave a window
# of about 15 mV that only the lower Rf opens. The bleeds are 3.5 um of
# rhigh, about 0.15 mA a side, because a smaller high-side swing keeps the
# forward Vbc of a driven twin under 0.35 V at slow and -40 C. The slices
# have cml_buf_x1's width and length in one finger, so that eight fit in
# one row, and one bias_mirror feeds both cells.
hbt          = HbtParams(Nx=1, le=0.9 * µ, we=0.07 * µ)
feed         = IhpResParams(w=6 * µ, l=0.5 * µ)
load         = IhpResParams(w=4.3 * µ, l=0.5 * µ)
bleed        = IhpResParams(w=0.5 * µ, l=3.5 * µ)
tail_slice   = IhpMosParams(w=4 * µ, l=0.5 * µ, ng=1)
degeneration = IhpResParams(w=1 * µ, l=1.27 * µ)

SLICES = 8


@h.module
class cml_buf_x2:
    A, A_N, Y, Y_N, VBN, VCC, VEE = h.Ports(7)
    tail, by, byn, ey, eyn = h.Signals(5)

    # Switching pair
    qa   = NPN13G2(hbt)(c=Y_N, b=A,   e=tail, bn=VEE)
    qb   = NPN13G2(hbt)(c=Y,   b=A_N, e=tail, bn=VEE)

    # Active-inductor loads
    qly  = NPN13G2(hbt)(c=VCC, b=by,  e=ey,  bn=VEE)
    qlyn = NPN13G2(hbt)(c=VCC, b=byn, e=eyn, bn=VEE)
    rfy  = RPPD(feed)(p=VCC, n=by,  b=VEE)
    rfyn = RPPD(feed)(p=VCC, n=byn, b=VEE)
    rly  = RPPD(load)(p=ey,  n=Y,   b=VEE)
    rlyn = RPPD(load)(p=eyn, n=Y_N, b=VEE)

    # Bleed, about 0.15 mA a side
    rby  = RHIGH(bleed)(p=Y,   n=VEE, b=VEE)
    rbyn = RHIGH(bleed)(p=Y_N, n=VEE, b=VEE)

    # Tail bleed: with the bias off it holds the tail node, and so the
    # slice drains, below 1.50 V (design review row F3)
    rtb  = RHIGH(bleed)(p=tail, n=VEE, b=VEE)


# Tail, eight 0.25 mA slices, each over its own degeneration
for index in range(1, SLICES + 1):
    source = h.Signal(name=f"s{index}")
    cml_buf_x2.add(source)
    cml_buf_x2.add(LV_NMOS(tail_slice)(d=cml_buf_x2.tail, g=cml_buf_x2.VBN,
                                       s=source, b=cml_buf_x2.VEE), name=f"m{index}")
for index in range(1, SLICES + 1):
    cml_buf_x2.add(RPPD(degeneration)(p=cml_buf_x2.get(f"s{index}"), n=cml_buf_x2.VEE,
                                      b=cml_buf_x2.VEE), name=f"rd{index}")
