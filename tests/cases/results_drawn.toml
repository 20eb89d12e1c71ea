[library]
cells = ["core", "divider"]
schematic = "build/netlist/{cell}.spice"

[[cell]]
name = "core"
layout = "build/layout/core.gds"
