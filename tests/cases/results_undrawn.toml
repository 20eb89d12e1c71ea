# a layout = "..." key in a comment does not count
[library]
cells = ["core", "divider"]
schematic = "build/netlist/{cell}.spice"
