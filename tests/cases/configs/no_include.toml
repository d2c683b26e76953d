[library]
cells = ["cmos2cml_x2"]
