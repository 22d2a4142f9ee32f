# ----------------------------------------------------------------------------
# felane/layout/rules.py
# SG13G2 layout rule values used by the stick converter
# ----------------------------------------------------------------------------
#
# Values from the kit's rule table (SG13G2 Layout Rules, sections 5.16 to
# 5.22), each beside its rule name. Standard library only.

# ----------------------------------------------------------------------------
# Cuts
# ----------------------------------------------------------------------------

# Cut size, pitch inside an array, and endcap enclosure by the layer below
# and above. A pitch of 0.48 um puts every cut of an array on a Metal2
# track and meets the array spacing of V1.b1 and Vn.b1.
CUT_RULES = {
    "Cont":    {"size": 0.16, "pitch": 0.36, "below": 0.07, "above": 0.05},   # Cnt.a, Cnt.b1, Cnt.c/Cnt.d, M1.c1
    "Via1":    {"size": 0.19, "pitch": 0.48, "below": 0.05, "above": 0.05},   # V1.a, V1.b1, V1.c1, M2.c1
    "Via2":    {"size": 0.19, "pitch": 0.48, "below": 0.05, "above": 0.05},   # Vn.a, Vn.b1, Vn.c1, M3.c1
    "Via3":    {"size": 0.19, "pitch": 0.48, "below": 0.05, "above": 0.05},   # Vn.a, Vn.b1, Vn.c1, M4.c1
    "Via4":    {"size": 0.19, "pitch": 0.48, "below": 0.05, "above": 0.05},   # Vn.a, Vn.b1, Vn.c1, M5.c1
    "TopVia1": {"size": 0.42, "pitch": 0.84, "below": 0.10, "above": 0.42},   # TV1.a, TV1.b, TV1.c, TV1.d
}

# Least enclosure of a cut on the sides that are not endcaps. Metal1 keeps
# its own value for Via1, which is wider than the upper metals' one.
THIN_ENCLOSURE = {
    "Metal1": 0.01,     # V1.c
    "Metal2": 0.005,    # M2.c, V2.c
    "Metal3": 0.005,    # M3.c, V3.c
    "Metal4": 0.005,    # M4.c, V4.c
    "Metal5": 0.005,    # M5.c
}

# ----------------------------------------------------------------------------
# Metal
# ----------------------------------------------------------------------------

MIN_AREA = {
    "GatPoly": 0.09,    # Gat.e
    "Metal1":  0.09,    # M1.d
    "Metal2":  0.144,   # Mn.d
    "Metal3":  0.144,   # Mn.d
    "Metal4":  0.144,   # Mn.d
    "Metal5":  0.144,   # Mn.d
}

SPACING = {
    "Metal2":    0.21,  # Mn.b
    "Metal3":    0.21,  # Mn.b
    "Metal4":    0.21,  # Mn.b
    "Metal5":    0.21,  # Mn.b
    "TopMetal1": 1.64,  # TM1.b
}

# Space beside a line wider than WIDE_LINE over a parallel run longer
# than WIDE_RUN
WIDE_SPACING = {
    "Metal2": 0.24,     # Mn.e
    "Metal3": 0.24,     # Mn.e
    "Metal4": 0.24,     # Mn.e
    "Metal5": 0.24,     # Mn.e
}
WIDE_LINE = 0.39        # Mn.e
WIDE_RUN  = 1.0         # Mn.e
