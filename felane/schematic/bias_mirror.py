# ----------------------------------------------------------------------------
# bias_mirror.py  VBN source: 50 uA reference into a fifth of a tail slice
# ----------------------------------------------------------------------------

import hdl21 as h
from hdl21.prefix import µ

from felane.schematic import LV_NMOS, RPPD, IhpMosParams, IhpResParams

# Device sizes. A tail slice is sg13_lv_nmos w = 4 um, l = 0.5 um, ng = 2
# over one rppd w = 1 um, l = 1.27 um (cml_buf_x1). The reference device has
# the slice's length and a fifth of its width, and its degeneration is five
# of the slice's resistors in series, so that 50 uA sets the Vgs of 0.25 mA.
# The capacitor holds the kick of a switching row on VBN, but every um2 of
# it also slows the power-up, so its area is a trade between the two rows.
# Short fingers keep its channel quick to follow an edge.
reference    = IhpMosParams(w=0.8 * µ, l=0.5 * µ, ng=1)
degeneration = IhpResParams(w=1 * µ, l=1.27 * µ)
vbn_cap      = IhpMosParams(w=76.44 * µ, l=0.58 * µ, ng=14)


@h.module
class bias_mirror:
    # The reference current enters at VBN; VCC only passes through on its rail
    VBN, VCC, VEE = h.Ports(3)
    sref, r1, r2, r3, r4 = h.Signals(5)

    # Reference device, diode connected
    mref = LV_NMOS(reference)(d=VBN, g=VBN, s=sref, b=VEE)
    rd1  = RPPD(degeneration)(p=sref, n=r1,  b=VEE)
    rd2  = RPPD(degeneration)(p=r1,   n=r2,  b=VEE)
    rd3  = RPPD(degeneration)(p=r2,   n=r3,  b=VEE)
    rd4  = RPPD(degeneration)(p=r3,   n=r4,  b=VEE)
    rd5  = RPPD(degeneration)(p=r4,   n=VEE, b=VEE)

    # MOS capacitor on VBN, channel and bulk on VEE
    mcap = LV_NMOS(vbn_cap)(d=VEE, g=VBN, s=VEE, b=VEE)
