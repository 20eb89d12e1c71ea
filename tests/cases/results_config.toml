# results.tcl case: a configuration that includes a limits file and a benches file and lists one bench of its own
include = ["tests/cases/results_limits.toml", "tests/cases/results_benches.toml"]
kind = "models"

[[bench]]
name = "results_command"
command = "python3 regulator.py"
cell = ["bias", "core", "divider"]
