# ----------------------------------------------------------------------------
# tests/cases/currents_latch_unset.toml
# The cross-coupled case with no stored value set
# ----------------------------------------------------------------------------

[levels]
L0 = ["vcc", "vcc - 0.25"]

[[cell]]
name    = "case_latch"
outputs = ["Q", "Q_N"]
