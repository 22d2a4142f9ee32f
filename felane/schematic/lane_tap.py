# ----------------------------------------------------------------------------
# lane_tap.py  Lane tap with MIM supply decoupling
# ----------------------------------------------------------------------------

import hdl21 as h
from hdl21.prefix import µ

from felane.schematic import CAP_CMIM, MimParams

decouple = MimParams(w=9 * µ, l=26.5 * µ)


@h.module
class lane_tap:
    # VBN only passes through, so the bias rail continues across the tap
    VBN, VCC, VEE = h.Ports(3)

    # Top plate on VCC
    c1 = CAP_CMIM(decouple)(p=VCC, n=VEE)
