# ----------------------------------------------------------------------------
# cml_buf_x1.py  CML buffer with active-inductor loads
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

# Device sizes
hbt          = HbtParams(Nx=1, le=0.9 * µ, we=0.07 * µ)
feed         = IhpResParams(w=1.2 * µ, l=0.7 * µ)
load         = IhpResParams(w=2 * µ, l=0.78 * µ)
bleed        = IhpResParams(w=0.5 * µ, l=5 * µ)
tail_slice   = IhpMosParams(w=4 * µ, l=0.5 * µ, ng=2)
degeneration = IhpResParams(w=1 * µ, l=1.27 * µ)


@h.module
class cml_buf_x1:
    A, A_N, Y, Y_N, VBN, VCC, VEE = h.Ports(7)
    tail, by, byn, ey, eyn, s1, s2, s3, s4 = h.Signals(9)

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

    # Bleed, about 0.13 mA a side
    rby  = RHIGH(bleed)(p=Y,   n=VEE, b=VEE)
    rbyn = RHIGH(bleed)(p=Y_N, n=VEE, b=VEE)

    # Tail bleed: with the bias off it holds the tail node, and so the
    # slice drains, below 1.50 V (design review row F3)
    rtb  = RHIGH(bleed)(p=tail, n=VEE, b=VEE)

    # Tail, four 0.25 mA slices
    m1   = LV_NMOS(tail_slice)(d=tail, g=VBN, s=s1, b=VEE)
    m2   = LV_NMOS(tail_slice)(d=tail, g=VBN, s=s2, b=VEE)
    m3   = LV_NMOS(tail_slice)(d=tail, g=VBN, s=s3, b=VEE)
    m4   = LV_NMOS(tail_slice)(d=tail, g=VBN, s=s4, b=VEE)
    rd1  = RPPD(degeneration)(p=s1, n=VEE, b=VEE)
    rd2  = RPPD(degeneration)(p=s2, n=VEE, b=VEE)
    rd3  = RPPD(degeneration)(p=s3, n=VEE, b=VEE)
    rd4  = RPPD(degeneration)(p=s4, n=VEE, b=VEE)
