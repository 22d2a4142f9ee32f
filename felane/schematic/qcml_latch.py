# ----------------------------------------------------------------------------
# qcml_latch.py  MOS-clocked HBT latch with active-inductor loads
# ----------------------------------------------------------------------------

import hdl21 as h
from hdl21.prefix import µ

from felane.schematic import (
    CAP_CMIM,
    LV_NMOS,
    NPN13G2,
    RHIGH,
    RPPD,
    HbtParams,
    IhpMosParams,
    IhpResParams,
    MimParams,
)

# Device sizes. RL, about 74 ohm, suits the short load wiring of the drawn
# cell. Rf, about 250 ohm, sets the peaking of the loads, which keeps the
# divide-by-two rate at fast with the neutralising MIMs in place. The
# output bleeds are 2.5 um of rhigh, about 0.2 mA a side, which moves both
# levels down for the margin of the low level. The neutralising MIMs,
# 1.2 x 1.2 um or about 2.35 fF, lie just above the kit's least MIM area.
hbt          = HbtParams(Nx=1, le=0.9 * µ, we=0.07 * µ)
load_hbt     = HbtParams(Nx=1, le=0.9 * µ, we=0.07 * µ)
feed         = IhpResParams(w=1 * µ, l=0.7 * µ)
load         = IhpResParams(w=2.7 * µ, l=0.5 * µ)
bleed        = IhpResParams(w=0.5 * µ, l=2.5 * µ)
tail_bleed   = IhpResParams(w=0.5 * µ, l=5 * µ)
shunt        = IhpResParams(w=0.5 * µ, l=5 * µ)
clock_switch = IhpMosParams(w=20 * µ, l=0.13 * µ, ng=8)
tail_slice   = IhpMosParams(w=4 * µ, l=0.5 * µ, ng=2)
degeneration = IhpResParams(w=1 * µ, l=1.27 * µ)
neutraliser  = MimParams(w=1.2 * µ, l=1.2 * µ)

SLICES = 6


@h.module
class qcml_latch:
    D, D_N, CK, CK_N, Q, Q_N, VBN, VCC, VEE = h.Ports(9)
    data, hold, tail, bq, bqn, eq, eqn = h.Signals(7)

    # Data pair, on while CK is high
    qd   = NPN13G2(hbt)(c=Q_N, b=D,   e=data, bn=VEE)
    qdn  = NPN13G2(hbt)(c=Q,   b=D_N, e=data, bn=VEE)

    # Storage pair, on while CK is low
    qs   = NPN13G2(hbt)(c=Q_N, b=Q,   e=hold, bn=VEE)
    qsn  = NPN13G2(hbt)(c=Q,   b=Q_N, e=hold, bn=VEE)

    # Clock switches, in triode while on
    mck  = LV_NMOS(clock_switch)(d=data, g=CK,   s=tail, b=VEE)
    mckn = LV_NMOS(clock_switch)(d=hold, g=CK_N, s=tail, b=VEE)

    # Clock switch shunts. While a switch is off, its shunt draws about
    # 25 uA through the idle pair, which holds that pair's emitter node
    # near its on level. Left floating, the node rose 0.25 V above it and
    # kicked both outputs up when the switch turned on again.
    rsd  = RHIGH(shunt)(p=data, n=tail, b=VEE)
    rsh  = RHIGH(shunt)(p=hold, n=tail, b=VEE)

    # Active-inductor loads
    qlq  = NPN13G2(load_hbt)(c=VCC, b=bq,  e=eq,  bn=VEE)
    qlqn = NPN13G2(load_hbt)(c=VCC, b=bqn, e=eqn, bn=VEE)
    rfq  = RPPD(feed)(p=VCC, n=bq,  b=VEE)
    rfqn = RPPD(feed)(p=VCC, n=bqn, b=VEE)
    rlq  = RPPD(load)(p=eq,  n=Q,   b=VEE)
    rlqn = RPPD(load)(p=eqn, n=Q_N, b=VEE)

    # Output bleeds
    rbq  = RHIGH(bleed)(p=Q,   n=VEE, b=VEE)
    rbqn = RHIGH(bleed)(p=Q_N, n=VEE, b=VEE)

    # Tail bleed: with the bias off it holds the tail node, and so the
    # slice drains, below 1.50 V (design review rows F3 and P2)
    rtb  = RHIGH(tail_bleed)(p=tail, n=VEE, b=VEE)

    # Cross-neutralisation. Each pair's emitter node is coupled to the
    # bases of the other pair, so that the edge that turns one pair off
    # does not lift both outputs through its base-emitter capacitance.
    cq   = CAP_CMIM(neutraliser)(p=Q,   n=data)
    cqn  = CAP_CMIM(neutraliser)(p=Q_N, n=data)
    cd   = CAP_CMIM(neutraliser)(p=D,   n=hold)
    cdn  = CAP_CMIM(neutraliser)(p=D_N, n=hold)


# Tail, six 0.25 mA slices, each over its own degeneration
for index in range(1, SLICES + 1):
    source = h.Signal(name=f"s{index}")
    qcml_latch.add(source)
    qcml_latch.add(LV_NMOS(tail_slice)(d=qcml_latch.tail, g=qcml_latch.VBN,
                                       s=source, b=qcml_latch.VEE), name=f"m{index}")
for index in range(1, SLICES + 1):
    qcml_latch.add(RPPD(degeneration)(p=qcml_latch.get(f"s{index}"), n=qcml_latch.VEE,
                                      b=qcml_latch.VEE), name=f"rd{index}")
