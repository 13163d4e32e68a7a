include = "signoff/fvf_sky130.limits.toml"

[[bench]]
name = "silent"
deck = "tests/cases/evaluator/silent.sp"

[[bench]]
name = "unreadable"
deck = "tests/cases/evaluator/unreadable.sp"

[[bench]]
name = "quits"
deck = "tests/cases/evaluator/quits.sp"

[[bench]]
name = "endless"
deck = "tests/cases/evaluator/endless.sp"
minutes = 0.05
