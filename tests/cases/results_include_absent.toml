# results.tcl case: a configuration whose one included file does not exist
include = "tests/cases/results_absent.toml"
