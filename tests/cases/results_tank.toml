name = "naplo_tank"
include = "tests/cases/results_tank.limits.toml"

[[bench]]
name = "tank"
command = "python3 benches/coupling.py"
