include = "tests/cases/nokit.limits.toml"

[library]
cells = ["npn_unit_nx1"]
layout = "build/gds/{cell}.gds"
schematic = "build/netlist/{cell}.spice"
