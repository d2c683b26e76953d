include = "signoff/central.limits.toml"

[library]
cells = ["inv_ref", "cmos2cml_x1"]
