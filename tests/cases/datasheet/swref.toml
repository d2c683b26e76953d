include = "signoff/central.limits.toml"
name = "central"

[[corner]]
name = "tt"
lib = ["tests/cases/datasheet/lib/pair_typ_1p20V_25C.lib"]

[[corner]]
name = "ss"
lib = ["tests/cases/datasheet/lib/pair_slow_1p08V_125C.lib"]

[library]
cells = ["cmlbuf_x1", "cmlbias"]
parasitics = "rc"

[[cell]]
name = "cmlbias"
parasitics = "c"
