include = "signoff/core.limits.toml"
name = "core"

[[corner]]
name = "tt"
lib = ["tests/cases/datasheet/lib/core_typ_1p20V_25C.lib"]

[[corner]]
name = "ss"
lib = ["tests/cases/datasheet/lib/core_slow_1p08V_125C.lib"]

[library]
cells = ["cmos2cml_x2", "cml2cmos_x2"]
parasitics = "rc"
