import bisect
import math

from thruvo.errors import ThruvoError

# Fixed-point steps for the FO4 slews; they settle to 1e-9 in under 20
FO4_STEPS = 50
FO4_FANOUT = 4


class Table:
    """One NLDM table: values[i][j] at index_1[i] (input transition) and index_2[j] (load)."""

    def __init__(self, index_1, index_2, values, what="table"):
        self.what = what
        if len(index_1) < 2 or len(index_2) < 2:
            raise ThruvoError(f"{what} has fewer than 2 points on an axis")
        for name, axis in (("index_1", index_1), ("index_2", index_2)):
            if any(not b > a for a, b in zip(axis, axis[1:])):
                raise ThruvoError(f"{what} {name} does not increase")
        if len(values) != len(index_1) or any(len(row) != len(index_2) for row in values):
            raise ThruvoError(f"{what} values are not {len(index_1)} by {len(index_2)}")
        if not all(math.isfinite(value) for row in values for value in row):
            raise ThruvoError(f"{what} holds a value that is not finite")
        self.index_1, self.index_2, self.values = list(index_1), list(index_2), [list(row) for row in values]

    def least(self):
        return min(min(row) for row in self.values)

    def greatest(self):
        return max(max(row) for row in self.values)

    def at(self, slew, load):
        """Bilinear interpolation inside the grid; a point outside it fails."""
        for name, value, axis in (("slew", slew, self.index_1), ("load", load, self.index_2)):
            if not axis[0] <= value <= axis[-1]:
                raise ThruvoError(f"{self.what}: {name} {value:.6g} lies outside {axis[0]:.6g} to {axis[-1]:.6g}")
        i = min(bisect.bisect_right(self.index_1, slew) - 1, len(self.index_1) - 2)
        j = min(bisect.bisect_right(self.index_2, load) - 1, len(self.index_2) - 2)
        x0, x1 = self.index_1[i], self.index_1[i + 1]
        y0, y1 = self.index_2[j], self.index_2[j + 1]
        u = (slew - x0) / (x1 - x0)
        v = (load - y0) / (y1 - y0)
        corner = self.values
        return ((1 - u) * (1 - v) * corner[i][j] + u * (1 - v) * corner[i + 1][j]
                + (1 - u) * v * corner[i][j + 1] + u * v * corner[i + 1][j + 1])


def fo4(cell_rise, cell_fall, rise_transition, fall_transition, capacitance, fanout=FO4_FANOUT, inverting=True):
    """Delays of a stage in a chain of equal stages, each loaded by fanout of its inputs.

    A rising output feeds the next stage a rising input. In an inverting chain the input
    of a falling output thus has the rise transition and the other way round, and in a
    non-inverting chain each edge has its own. The slews are iterated to the point where
    they repeat from stage to stage. Returns rise and fall delay, load and slews.
    """
    if not capacitance > 0:
        raise ThruvoError(f"input capacitance {capacitance!r} is not positive")
    load = fanout * capacitance
    rise = fall = rise_transition.index_1[0]
    for _ in range(FO4_STEPS):
        into_rise, into_fall = (fall, rise) if inverting else (rise, fall)
        next_rise = rise_transition.at(into_rise, load)
        next_fall = fall_transition.at(into_fall, load)
        if abs(next_rise - rise) <= 1e-9 * rise and abs(next_fall - fall) <= 1e-9 * fall:
            break
        rise, fall = next_rise, next_fall
    else:
        raise ThruvoError(f"the FO4 slews do not settle in {FO4_STEPS} steps")
    into_rise, into_fall = (fall, rise) if inverting else (rise, fall)
    return {
        "rise_delay": cell_rise.at(into_rise, load),
        "fall_delay": cell_fall.at(into_fall, load),
        "load": load,
        "rise_transition": rise,
        "fall_transition": fall,
    }


def from_group(group, what):
    """A Table from a parsed Liberty table group."""
    axes = []
    for key in ("index_1", "index_2"):
        rows = group.numbers(key)
        if len(rows) != 1:
            raise ThruvoError(f"{what} {key} holds {len(rows)} lists, not 1")
        axes.append(rows[0])
    return Table(axes[0], axes[1], group.numbers("values"), what)


DELAY_VARIABLES = ("input_net_transition", "total_output_net_capacitance")
POWER_VARIABLES = ("input_transition_time", "total_output_net_capacitance")


def check_template(library, group, kind="lu_table_template", variables=DELAY_VARIABLES):
    """Fail unless the group's template puts input transition on index_1 and load on index_2."""
    if len(group.names) != 1:
        raise ThruvoError(f"{group.kind} names {len(group.names)} templates, not 1")
    template = library.one(kind, group.names[0])
    seen = (template.attribute("variable_1"), template.attribute("variable_2"))
    if seen != variables:
        raise ThruvoError(f"template {group.names[0]} has variables {seen[0]} and {seen[1]}")


def arc_tables(library, cell, pin, related):
    """The four delay and slew tables of an arc, from a parsed Liberty cell group."""
    output = cell.one("pin", pin)
    arcs = [group for group in output.find("timing") if group.attributes.get("related_pin") == related]
    if len(arcs) != 1:
        raise ThruvoError(f"{cell.names[0]} has {len(arcs)} arcs from {related} to {pin}, not 1")
    found = {}
    for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        group = arcs[0].one(kind)
        check_template(library, group)
        found[kind] = from_group(group, f"{cell.names[0]} {related} to {pin} {kind}")
    return found
