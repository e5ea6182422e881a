name = "naplo"
include = "tests/cases/results_naplo.limits.toml"

[[bench]]
name = "vco"
deck = "benches/vco.sp"

[[bench]]
name = "loop"
command = "python3 model/bench.py loop"

[[bench]]
name = "pump"
deck = "benches/pump.sp"

[[bench]]
name = "logic"
command = "python3 logic/bench.py"
no_corners = "RTL simulation"

[[bench]]
name = "charge"
command = "python3 benches/charge.py"

[[spec]]
name = "search_margin"
figure = "loop.vctrl_margin_min_mv"
min = 50
unit = "mV"
