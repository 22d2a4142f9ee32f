# ----------------------------------------------------------------------------
# hbt_latch.py  Two-level HBT CML latch with resistor loads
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
load         = IhpResParams(w=2 * µ, l=1.5 * µ)
coupling     = IhpResParams(w=2 * µ, l=1.6 * µ)
bleed        = IhpResParams(w=0.5 * µ, l=5 * µ)
tail_slice   = IhpMosParams(w=4 * µ, l=0.5 * µ, ng=2)
degeneration = IhpResParams(w=1 * µ, l=1.27 * µ)


@h.module
class hbt_latch:
    D, D_N, CK, CK_N, Q, Q_N, VBN, VCC, VEE = h.Ports(9)
    data, hold, tail, tail_n, s1, s2, s3, s4 = h.Signals(8)

    # Data pair, on while CK is high
    qd   = NPN13G2(hbt)(c=Q_N, b=D,    e=data, bn=VEE)
    qdn  = NPN13G2(hbt)(c=Q,   b=D_N,  e=data, bn=VEE)

    # Storage pair, on while CK is low
    qs   = NPN13G2(hbt)(c=Q_N, b=Q,    e=hold, bn=VEE)
    qsn  = NPN13G2(hbt)(c=Q,   b=Q_N,  e=hold, bn=VEE)

    # Clock pair
    qc   = NPN13G2(hbt)(c=data, b=CK,   e=tail, bn=VEE)
    qcn  = NPN13G2(hbt)(c=hold, b=CK_N, e=tail_n, bn=VEE)

    # Loads
    rlq  = RPPD(load)(p=VCC, n=Q,   b=VEE)
    rlqn = RPPD(load)(p=VCC, n=Q_N, b=VEE)

    # Tail bleed: with the bias off it holds the tail node, and so the
    # slice drains, below 1.50 V (design review row F3)
    rtb  = RHIGH(bleed)(p=tail, n=VEE, b=VEE)

    # Clock pair degeneration: each emitter has two slices, and the halves
    # meet through rtc, about 240 ohm. A fully switched clock pair drops
    # 0.12 V across it, which slows the tail's handover between the pairs
    # and keeps the idle pair's emitter node from kicking both outputs.
    rtc  = RPPD(coupling)(p=tail_n, n=tail, b=VEE)

    # Tail, four 0.25 mA slices, two on each half
    m1   = LV_NMOS(tail_slice)(d=tail,   g=VBN, s=s1, b=VEE)
    m2   = LV_NMOS(tail_slice)(d=tail_n, g=VBN, s=s2, b=VEE)
    m3   = LV_NMOS(tail_slice)(d=tail,   g=VBN, s=s3, b=VEE)
    m4   = LV_NMOS(tail_slice)(d=tail_n, g=VBN, s=s4, b=VEE)
    rd1  = RPPD(degeneration)(p=s1, n=VEE, b=VEE)
    rd2  = RPPD(degeneration)(p=s2, n=VEE, b=VEE)
    rd3  = RPPD(degeneration)(p=s3, n=VEE, b=VEE)
    rd4  = RPPD(degeneration)(p=s4, n=VEE, b=VEE)
