import sys

from thruvo import characterise, kit
from thruvo.errors import ThruvoError
from thruvo.kit import ROOT
from thruvo.tables import Table

STUDY = ROOT / "build" / "study"
KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")

# The arcs check's band: 5% or 2 ps, whichever is wider
BAND_SHARE = 0.05
BAND_NS = 0.002

# The step study divides the largest time step by this, and the window study
# multiplies the floor of each edge's window by this
STEP_DIVIDE = 4
WINDOW_MULTIPLY = 2


def with_midpoints(axis):
    """The axis with the arithmetic midpoint of each pair of neighbours put between them."""
    found = []
    for low, high in zip(axis, axis[1:]):
        found += [low, round((low + high) / 2, 9)]
    return found + [axis[-1]]


def misses(fine, what):
    """Each midpoint of a table on the with_midpoints grid against the coarse grid's interpolation.

    fine is the table on the fine grid; the coarse grid is its even points. Returns
    (error over band, slew, load, interpolated, simulated) for every point between grid
    points, worst first.
    """
    coarse = Table(fine.index_1[::2], fine.index_2[::2], [row[::2] for row in fine.values[::2]], what)
    found = []
    for i, slew in enumerate(fine.index_1):
        for j, load in enumerate(fine.index_2):
            if i % 2 == 0 and j % 2 == 0:
                continue
            simulated = fine.values[i][j]
            interpolated = coarse.at(slew, load)
            band = max(BAND_SHARE * abs(simulated), BAND_NS)
            found.append((abs(interpolated - simulated) / band, slew, load, interpolated, simulated))
    if not found:
        raise ThruvoError(f"{what} has no point between grid points")
    return sorted(found, key=lambda item: item[0], reverse=True)


def between_points(cell, corners, schematic=False):
    """Characterise on the grid with midpoints and print the worst midpoint of each table."""
    slews, loads = (with_midpoints(list(axis)) for axis in characterise.grid_of(characterise.cell_setup(cell)))
    written, wall, cpu = characterise.characterise(cell, corners, out=STUDY, slews=slews, loads=loads,
                                                   schematic=schematic)
    worst = 0.0
    for path in written:
        data = characterise.load(path)
        for arc in data["arcs"]:
            for kind in KINDS:
                table = Table(data["slews_ns"], data["loads_pf"], arc[kind], f"{data['corner']} {kind}")
                ratio, slew, load, interpolated, simulated = misses(table, table.what)[0]
                worst = max(worst, ratio)
                print(f"{data['corner']} {arc['related_pin']} to {arc['pin']} {kind}: worst at slew {slew:g} ns, "
                      f"load {load:g} pF, table {interpolated * 1e3:.2f} ps, ngspice {simulated * 1e3:.2f} ps, "
                      f"{ratio:.2f} of the band")
    print(f"worst midpoint: {worst:.2f} of the band of {BAND_SHARE:.0%} or {BAND_NS * 1e3:g} ps")
    return worst


def finer_step(cell, corners, divide=STEP_DIVIDE, schematic=False):
    """Characterise with the largest time step divided, and print the largest table change."""
    worst = against_normal(cell, corners, "finer", schematic, step_share=characterise.step_share_of(cell) / divide)
    print(f"step divided by {divide}: largest change {worst:.3f} of the band")
    return worst


def longer_window(cell, corners, multiply=WINDOW_MULTIPLY, schematic=False):
    """Characterise with each edge's window floor multiplied, and print the largest table change."""
    worst = against_normal(cell, corners, "longer", schematic, window=multiply)
    print(f"window floor multiplied by {multiply}: largest change {worst:.3f} of the band")
    return worst


def against_normal(cell, corners, label, schematic, **changed):
    """The largest table change of a characterisation with changed settings against the normal one."""
    normal, _, _ = characterise.characterise(cell, corners, out=STUDY / "normal", schematic=schematic)
    other, _, _ = characterise.characterise(cell, corners, out=STUDY / label, schematic=schematic, **changed)
    return largest_change(normal, other)


def largest_change(normal, finer):
    """The largest change of any timing table entry between two characterisations, over its band."""
    worst = 0.0
    for before, after in zip(normal, finer):
        old, new = characterise.load(before), characterise.load(after)
        for old_arc, new_arc in zip(old["arcs"], new["arcs"]):
            for kind in KINDS:
                changes = []
                for i, (old_row, new_row) in enumerate(zip(old_arc[kind], new_arc[kind])):
                    for j, (a, b) in enumerate(zip(old_row, new_row)):
                        band = max(BAND_SHARE * abs(b), BAND_NS)
                        changes.append((abs(a - b) / band, abs(a - b), i, j))
                ratio, change, i, j = max(changes)
                worst = max(worst, ratio)
                print(f"{old['corner']} {old_arc['related_pin']} to {old_arc['pin']} {kind}: largest change "
                      f"{change * 1e3:.3f} ps at slew {old['slews_ns'][i]:g} ns, load {old['loads_pf'][j]:g} pF, "
                      f"{ratio:.3f} of the band")
    return worst


def main(argv=None):
    args = sys.argv[1:] if argv is None else argv
    flags = args[1:]
    if not args or args[0].startswith("-") or any(flag not in ("--step", "--window", "--schematic")
                                                    for flag in flags) \
            or len(set(flags)) != len(flags) or {"--step", "--window"} <= set(flags):
        print("usage: python3 -m thruvo.study CELL [--step | --window] [--schematic]", file=sys.stderr)
        return 2
    cell, schematic = args[0], "--schematic" in flags
    try:
        found = kit.corners()
        if "--step" in flags:
            worst = finer_step(cell, [found["tt"], found["ss"]], schematic=schematic)
        elif "--window" in flags:
            worst = longer_window(cell, [found["tt"], found["ss"]], schematic=schematic)
        else:
            worst = between_points(cell, [found["tt"], found["ss"]], schematic=schematic)
    except ThruvoError as error:
        print(f"thruvo.study: {error}", file=sys.stderr)
        return 1
    return 0 if worst <= 1 else 1


if __name__ == "__main__":
    sys.exit(main())
