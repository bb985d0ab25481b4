include = "signoff/primitives.limits.toml"

[library
cells = ["npn_unit_nx1", "npn_unit_nx2"
