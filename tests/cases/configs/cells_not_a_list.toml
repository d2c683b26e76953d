include = "signoff/core.limits.toml"

[library]
cells = "cmos2cml_x2"
