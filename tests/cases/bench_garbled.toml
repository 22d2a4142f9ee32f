[[bench]]
name = "x"
deck = "tests/cases/bench_mos.sp"
figures = ["mos_v"
