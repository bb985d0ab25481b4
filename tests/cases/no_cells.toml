include = "signoff/primitives.limits.toml"

[library]
layout = "build/gds/{cell}.gds"
