# ----------------------------------------------------------------------------
# tests/cases/bench_mos.toml
# Bench cases for the mos_max marker and a broken deck
# ----------------------------------------------------------------------------

[[bench]]
name     = "mos"
deck     = "tests/cases/bench_mos.sp"
netlists = ["tests/cases/bench_mos.spice"]
figures  = ["mos_v"]

[[bench.case]]
name   = "second"
corner = "tt"
vcc    = 1.4
temp   = 25

[[bench.case]]
name   = "first"
corner = "tt"
vcc    = 1.0
temp   = 25

[[bench.limit]]
figure = "mos_v"
max    = 1.3

[[bench]]
name     = "broken"
deck     = "tests/cases/bench_broken.sp"
netlists = ["tests/cases/bench_mos.spice"]
figures  = ["mos_v"]

[[bench.case]]
name   = "tt"
corner = "tt"
vcc    = 1.0
temp   = 25
