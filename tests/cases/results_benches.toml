# results.tcl case: benches that run a deck or a command, included by results_config.toml

[[bench]]
name = "results_core"
deck = "tests/cases/results_core.sp"

[[bench]]
name = "results_leaf"
deck = "tests/cases/results_leaf.sp"

[[bench]]
name = "results_commented"
deck = "tests/cases/results_commented.sp"

# Its deck does not exist
[[bench]]
name = "results_nodeck"
deck = "tests/cases/results_nodeck.sp"

[[bench]]
name = "results_leaf_command"
command = "python3 leaf.py"
cell = ["clamp"]

# Neither a deck nor a cell
[[bench]]
name = "results_bare"
command = "tclsh bare.tcl"
