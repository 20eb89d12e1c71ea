kind = "models"

[[corner]]
name = "tt"

[[spec]]
name = "ceiling"
figure = "results_core.high"
max = 10
unit = "mV"

[[spec]]
name = "floor"
figure = "results_core.low"
min = 45
unit = "deg"

[[spec]]
name = "window"
figure = "results_core.offset"
min = -2
max = 2
unit = "mV"

[[spec]]
name = "spread"
figure = "results_core.spread"
