include = "signoff/primitives.limits.toml"

[library]
cells = ["npn_unit_nx1", "npn_unit_nx2", "npn_array_nx1", "npn_array_nx2"]
