
from thruvo.errors import ThruvoError
from thruvo.kit import ROOT

# Architecture, Cells table, in its order
CELLS = [
    "inv_ref",
    "cmos2cml_x1",
    "cml2cmos_x1",
    "cmlbuf_x1",
    "cmlbias",
    "cmlbuf_x1_chain",
    "cmlpair_x1",
    "cmos2cml_x2",
    "cml2cmos_x2",
    "cmlterm",
    "cmllatch_x1",
    "cmldiv2_x1",
    "cmlgate_x1",
    "div64",
    "ro_cml9",
    "ro_loop",
    "srchain32",
]

CORE = CELLS


def cell_folder(name):
    return ROOT / "cells" / name


def is_built(name):
    return (cell_folder(name) / f"{name}.rb").is_file()


def check_cell(name):
    """The cell's folder, or a plain error for an unknown or undrawn cell."""
    if name not in CELLS:
        raise ThruvoError(f"unknown cell {name!r}; cells: {', '.join(CELLS)}")
    if not is_built(name):
        raise ThruvoError(f"cell {name} has no layout macro yet (cells/{name}/{name}.rb)")
    return cell_folder(name)


def expand(names):
    """Cell names from the command line, with 'core' for every drawn cell."""
    picked = []
    for name in names:
        if name == "core":
            picked.extend(cell for cell in CELLS if is_built(cell))
        else:
            check_cell(name)
            picked.append(name)
    return picked
