[[bench]]
name     = "mos"
deck     = "tests/cases/bench_mos.sp"
netlists = ["tests/cases/bench_mos.spice"]
figures  = ["mos_v"]

[[bench.case]]
name   = "tt"
corner = "nokit"
vcc    = 1.0
temp   = 25
