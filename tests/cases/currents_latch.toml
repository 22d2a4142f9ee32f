# ----------------------------------------------------------------------------
# tests/cases/currents_latch.toml
# Port roles of the cross-coupled case, solved per stored value
# ----------------------------------------------------------------------------

[levels]
L0 = ["vcc", "vcc - 0.25"]

[[cell]]
name    = "case_latch"
stored  = [["Q", "Q_N", "L0"]]
outputs = ["Q", "Q_N"]
