kind = "models"

[[corner]]
name = "tt"

[[spec]]
name = "ceiling"
figure = "bench.high"
max = 10
unit = "mV"

[[spec]]
name = "floor"
figure = "bench.low"
min = 45
unit = "deg"

[[spec]]
name = "window"
figure = "bench.offset"
min = -2
max = 2
unit = "mV"

[[spec]]
name = "spread"
figure = "bench.spread"
