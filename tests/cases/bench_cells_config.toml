[[bench]]
name = "first"
deck = "tests/cases/bench_cells_first.sp"

[[bench]]
name = "second"
deck = "tests/cases/bench_cells_second.sp"
