include = "tests/cases/datasheet/hesfir.limits.toml"

[[cell]]
name = "hesfir_tr"
layout = "build/layout/hesfir_tr.gds"

[[bench]]
name = "gain"
deck = "benches/gain.sp"

[[bench]]
name = "step"
deck = "benches/step.sp"

[[bench]]
name = "noise"
deck = "benches/noise.sp"

[[bench]]
name = "mm"
command = "python3 benches/mm.py"
cell = ["hesfir_tr", "hesfir_add"]

[[bench]]
name = "model"
command = "python3 benches/model_bench.py"
cell = ["hesfir_tr", "hesfir_add"]

[[spec]]
name = "pattern_mismatch"
figure = "mm.pattern_ps"
max = 80
unit = "ps"
samples = 3
about = "pattern | rss with noise"
