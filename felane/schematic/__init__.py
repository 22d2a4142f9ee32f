# ----------------------------------------------------------------------------
# __init__.py  Hdl21 schematics and SG13G2 kit devices
# ----------------------------------------------------------------------------

import hdl21 as h
from ihp_hdl21.pdk_data import cap_module, hbt_module
from ihp_hdl21.primitives import LV_NMOS, RHIGH, RPPD, IhpMosParams, IhpResParams


# ----------------------------------------------------------------------------
# Kit devices
# ----------------------------------------------------------------------------

# IhpHbtParams has no emitter geometry and IhpCapParams adds an m that
# cap_cmim does not declare, so both devices get their own parameter classes.
# Every length must carry its unit prefix, because bare numbers reach ngspice
# as metres.


@h.paramclass
class HbtParams:
    Nx = h.Param(dtype=int, desc="Emitter count")
    le = h.Param(dtype=h.Prefixed, desc="Emitter length")
    we = h.Param(dtype=h.Prefixed, desc="Emitter width")


@h.paramclass
class MimParams:
    w = h.Param(dtype=h.Prefixed, desc="Width")
    l = h.Param(dtype=h.Prefixed, desc="Length")


NPN13G2 = hbt_module("npn13G2", params=HbtParams, num_terminals=4)
CAP_CMIM = cap_module("cap_cmim", numterminals=2, params=MimParams)

__all__ = [
    "CAP_CMIM",
    "HbtParams",
    "IhpMosParams",
    "IhpResParams",
    "LV_NMOS",
    "MimParams",
    "NPN13G2",
    "RHIGH",
    "RPPD",
]
