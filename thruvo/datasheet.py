import csv
import json
import math
import re
import textwrap
import tomllib
from dataclasses import dataclass
from pathlib import Path

from thruvo import configs, liberty, specify, tables
from thruvo.characterise import KIT_LEF
from thruvo.errors import ThruvoError
from thruvo.kit import ROOT, Corner, kit_path
from thruvo.sim import parse_figures
from thruvo.tools import read_text

# Prefixes of Liberty units, as shares of the SI unit
PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}

SENSES = {"negative_unate": True, "positive_unate": False}


def unit(text, base, what):
    """The SI value of a Liberty unit such as 1ns or 100ps, whose base letter is base."""
    found = re.fullmatch(rf"\s*(1|10|100)?\s*([fpnum]?){base}\s*", text or "")
    if not found:
        raise ThruvoError(f"{what} is {text!r}, not a unit of {base}")
    return int(found.group(1) or 1) * PREFIXES[found.group(2)]


def units(library):
    """Time, capacitance, leakage and energy units of a parsed library, in s, F, W and J."""
    time = unit(library.attribute("time_unit"), "s", "time_unit")
    voltage = unit(library.attribute("voltage_unit"), "V", "voltage_unit")
    leakage = unit(library.attribute("leakage_power_unit"), "W", "leakage_power_unit")
    if "capacitive_load_unit" not in library.complex:
        raise ThruvoError("the library has no capacitive_load_unit")
    parts = library.complex["capacitive_load_unit"]
    if len(parts) != 2:
        raise ThruvoError(f"capacitive_load_unit is {parts}, not a number and a unit")
    capacitance = number(parts[0], "capacitive_load_unit") * unit(parts[1].lower(), "f", "capacitive_load_unit")

    # internal power tables hold energy, in voltage times capacitance units
    return {"time": time, "capacitance": capacitance, "leakage": leakage, "energy": voltage * capacitance}


def number(text, what):
    try:
        return float(text)
    except ValueError:
        raise ThruvoError(f"{what} is {text!r}, not a number") from None


def power_tables(library, cell, pin, related):
    """rise_power and fall_power of the output pin's internal power for the related input."""
    output = cell.one("pin", pin)
    groups = [group for group in output.find("internal_power") if group.attributes.get("related_pin") == related]
    if len(groups) != 1:
        raise ThruvoError(f"{cell.names[0]} has {len(groups)} internal_power groups from {related} to {pin}, not 1")
    found = {}
    for kind in ("rise_power", "fall_power"):
        group = groups[0].one(kind)
        tables.check_template(library, group, "power_lut_template", tables.POWER_VARIABLES)
        found[kind] = tables.from_group(group, f"{cell.names[0]} {related} to {pin} {kind}")
    return found


def single_arc(cell, where):
    """Input pin, output pin and whether the arc between them inverts."""
    pins = {}
    for pin in cell.find("pin"):
        pins.setdefault(pin.attributes.get("direction"), []).append(pin.names[0])
    inputs, outputs = pins.get("input", []), pins.get("output", [])
    if len(inputs) != 1 or len(outputs) != 1:
        raise ThruvoError(f"{cell.names[0]} in {where} has {len(inputs)} inputs and {len(outputs)} outputs, "
                          "not one of each")
    (pin,), (output,) = inputs, outputs
    arcs = [arc for arc in cell.one("pin", output).find("timing") if arc.attributes.get("related_pin") == pin]
    if len(arcs) != 1:
        raise ThruvoError(f"{cell.names[0]} has {len(arcs)} arcs from {pin} to {output}, not 1")
    sense = arcs[0].attribute("timing_sense")
    if sense not in SENSES:
        raise ThruvoError(f"{cell.names[0]} {pin} to {output} is {sense}, neither inverting nor non-inverting")
    return pin, output, SENSES[sense]


def figures(lib_path, cell, lef=None):
    """Datasheet figures of a single-input cell from one Liberty file, by name, in the units of the name."""
    where = Path(lib_path)
    library = liberty.read(where)
    found = library.find("cell", cell)
    if len(found) != 1:
        raise ThruvoError(f"{where} has {len(found)} cells named {cell}, not 1")
    group = found[0]
    scale = units(library)
    pin, output, inverting = single_arc(group, where)

    # area
    if lef:
        if not Path(lef).is_file():
            raise ThruvoError(f"{lef} not found")
        area = liberty.area(lef, cell)
    else:
        area = number(group.attribute("area"), f"{cell} area")

    # FO4 point, loaded by four of its own inputs
    capacitance = number(group.one("pin", pin).attribute("capacitance"), f"{cell} {pin} capacitance")
    delays = tables.arc_tables(library, group, output, pin)
    point = tables.fo4(delays["cell_rise"], delays["cell_fall"], delays["rise_transition"],
                       delays["fall_transition"], capacitance, inverting=inverting)

    # energy of one output rise and one output fall at the FO4 slews
    powers = power_tables(library, group, output, pin)
    into_rise, into_fall = point["fall_transition"], point["rise_transition"]
    if not inverting:
        into_rise, into_fall = into_fall, into_rise
    energy = powers["rise_power"].at(into_rise, point["load"]) + powers["fall_power"].at(into_fall, point["load"])

    leakage = number(group.attribute("cell_leakage_power"), f"{cell} cell_leakage_power")
    ps = scale["time"] / 1e-12
    ff = scale["capacitance"] / 1e-15
    return {
        "area_um2": area,
        "input_capacitance_ff": capacitance * ff,
        "fo4_load_ff": point["load"] * ff,
        "fo4_rise_delay_ps": point["rise_delay"] * ps,
        "fo4_fall_delay_ps": point["fall_delay"] * ps,
        "fo4_delay_ps": (point["rise_delay"] + point["fall_delay"]) / 2 * ps,
        "fo4_rise_transition_ps": point["rise_transition"] * ps,
        "fo4_fall_transition_ps": point["fall_transition"] * ps,
        "leakage_pw": leakage * scale["leakage"] / 1e-12,
        "energy_fj": energy * scale["energy"] / 1e-15,
    }


def print_figures(found):
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


# The datasheet of the library: a part for each sign-off configuration, from its last run and our Liberty
CONFIG = configs.CONFIGS[0]
RUNS = ROOT / "build" / "signoff"
RUN = RUNS / "central"
GENERATOR = "thruvo datasheet --doc (thruvo/datasheet.py)"
TITLE = "Library datasheet"
NEED_RUN = "; run make signoff first"

# make signoff runs central alone; CI runs the other configurations with signoff run
NEED_RUNS = {"central": NEED_RUN}

# Sign-off's verdicts that a datasheet reads: OPEN has every failed item on the pending list
VERDICTS = ("PASS", "OPEN")
SPEC_CHECK = "spec"

# Sign-off's values file, as signoff help spec describes it
HEADER = ["row", "where", "value", "unit", "netlist"]
EXTRACTED = "layout"

# Decimal places of each unit for reading; rates stay as the rate benches list them
PLACES = {"mV": 1, "ps": 1, "fF": 1, "uA": 1, "V/V": 1, "of VDD": 3, "um2": 2, "Gb/s": None}

# Row keys that change what a value means, which the datasheet does not read yet
UNREAD_KEYS = ("at", "corners", "samples", "statistic")

PARASITICS = {"rc": "wiring resistance and capacitance (RC)", "c": "wiring capacitance alone (C)"}
PROCESSES = {"tt": "typical", "ss": "slow", "ff": "fast"}
WIDTH = 88

# Figures whose least and greatest over corners, edges and outputs the datasheet picks
RATE = "max_rate_gbps"
SWING = "swing_mv"
PICKED = {RATE: "maximum rate", SWING: "swing"}

# Words for the core rows whose locked about gives only the load, or nothing
ABOUT = {
    "cmos2cml_x2_rate": "highest listed PRBS7 rate passing with every lower one, two cmlbuf_x1 as load",
    "cml2cmos_x2_gain_low": "low level at MID, the input of the CMOS output stage",
    "cml2cmos_x2_gain_high": "high level at MID, the input of the CMOS output stage",
    "cml2cmos_x2_rate": "highest listed PRBS7 rate passing with every lower one, 20 fF load",
}

# Drive of each rate bench, under which its rows hold. Beside each stand the cases known
# to fail at ss beyond it, which no bench runs; Sheet.drive_paragraph words them.
SLOWER_EDGES = "slower edges"
INVERTER_AHEAD = "inverter ahead"
LEAST_SWING = "least swing"


@dataclass(frozen=True)
class Drive:
    inputs: str
    source: str
    cells: tuple
    failures: tuple = ()


RATE_DRIVES = {
    "cmos2cml_x1_rate": Drive("A", "an inv_ref fed by ideal 20 ps edges", ("inv_ref",), (SLOWER_EDGES,)),
    "cml2cmos_x1_rate": Drive("A and A_N", "a cmos2cml_x1, a library CML output, behind an inv_ref fed by "
                              "ideal 20 ps edges", ("inv_ref", "cmos2cml_x1"), (LEAST_SWING,)),
    "cmlbuf_x1_rate": Drive("A and A_N", "a cmos2cml_x1 driven straight by ideal 20 ps edges", ("cmos2cml_x1",)),
    "cmlpair_x1_rate": Drive("A", "an inv_ref fed by ideal 20 ps edges", ("inv_ref",), (SLOWER_EDGES,)),
    "cmos2cml_x2_rate": Drive("A", "the kit's sg13g2_inv_4 fed by ideal 20 ps edges", ("sg13g2_inv_4",),
                              (SLOWER_EDGES, INVERTER_AHEAD)),
    "cml2cmos_x2_rate": Drive("A and A_N", "a cmlbuf_x1 behind a cmos2cml_x1 driven straight by ideal 20 ps "
                              "edges", ("cmos2cml_x1", "cmlbuf_x1")),
}

# Two outputs, each on two edges, as measure.SWINGS_PER_CORNER
SWINGS = 4

# Delay arcs read from our Liberty, by cell, at a point of the CMOS grid
# (characterise.SLEWS_NS and LOADS_PF), so that the figure is a simulated one
DELAY_ARCS = {"cmlpair_x1": ("A", "Y")}
DELAY_SLEW_NS = 0.08
DELAY_LOAD_PF = 0.01

# The core converters' delays are read off the grid, where their benches use them.
# cmos2cml_x2's A takes inv_ref's edges at fanout of four and each output drives two
# cmlbuf_x1 inputs. cml2cmos_x2's pair takes the edges of cmos2cml_x1's outputs at the
# point of its Verilog specify block and Y drives 20 fF. The reference cells come from
# the first part's Liberty at the same corner, as a core library lacks them.
REFERENCE_EDGE_CELLS = {"cmos2cml_x2": 2}
DRIVER_EDGE_CELLS = {"cml2cmos_x2": 0.02}

# The pair's inputs and the CML driver's outputs that drive them
CML_PAIR = {"A": specify.CML_DRIVER_OUTPUTS[0], "A_N": specify.CML_DRIVER_OUTPUTS[1]}

# inv_ref beside the kit's inverter, area from the kit's LEF and FO4 from its Liberty
REFERENCE = "inv_ref"
KIT_INVERTER = "sg13g2_inv_1"
KIT_LIBRARY = "sg13g2_stdcell"

# cmlbias's replica drop, VDD - SWREF, which no row judges
SWREF_CELL = "cmlbias"
SWREF_BENCH = "cmlbias_dc"
SWREF_FIGURE = "swref_mv"


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    cell: str
    unit: str
    about: str
    minimum: float | None
    maximum: float | None
    stretch: bool

    @property
    def bench(self):
        return self.figure.split(".", 1)[0]

    @property
    def measured(self):
        return self.figure.split(".", 1)[1]


@dataclass
class Library:
    name: str
    cells: list
    rows: dict
    corners: list
    libs: dict
    parasitics: dict


def relative(path):
    """A path as the project names it, from its root when it lies inside."""
    path = Path(path).resolve()
    try:
        return path.relative_to(ROOT).as_posix()
    except ValueError:
        return path.as_posix()


def read_toml(path):
    try:
        return tomllib.loads(read_text(path))
    except tomllib.TOMLDecodeError as error:
        raise ThruvoError(f"{path} does not parse: {error}") from None


def finite(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ThruvoError(f"{what} is {value!r}, not a finite number")
    return float(value)


def read_row(entry, where):
    name = entry.get("name")
    if not name:
        raise ThruvoError(f"{where} has a [[spec]] row without a name")
    for key in ("figure", "cell"):
        if not isinstance(entry.get(key), str) or not entry[key]:
            raise ThruvoError(f"row {name} in {where} names no {key}")
    if "." not in entry["figure"]:
        raise ThruvoError(f"row {name} in {where} has figure {entry['figure']!r}, not BENCH.FIGURE")
    unread = [key for key in UNREAD_KEYS if key in entry]
    if unread:
        raise ThruvoError(f"row {name} in {where} has {', '.join(unread)}, which the datasheet does not read")
    limits = {}
    for key in ("min", "max"):
        limits[key] = finite(entry[key], f"row {name} {key}") if key in entry else None
    if limits["min"] is None and limits["max"] is None:
        raise ThruvoError(f"row {name} in {where} has neither min nor max")
    return Row(name=name, figure=entry["figure"], cell=entry["cell"], unit=entry.get("unit", ""),
               about=entry.get("about", ""), minimum=limits["min"], maximum=limits["max"],
               stretch=bool(entry.get("stretch", False)))


def read_library(config=CONFIG):
    """Cells, rows, corners, Liberty files and parasitics of a sign-off configuration and its includes."""
    config = Path(config)
    data = read_toml(config)
    included = data.get("include", [])
    included = [included] if isinstance(included, str) else included
    parts = [(config, data)] + [(ROOT / path, read_toml(ROOT / path)) for path in included]

    # rows of every file, names unique
    rows = {}
    for where, part in parts:
        for entry in part.get("spec", []):
            row = read_row(entry, relative(where))
            if row.name in rows:
                raise ThruvoError(f"row {row.name} stands twice in {relative(config)} and its includes")
            rows[row.name] = row

    # corners: conditions from the locked limits, Liberty from the configuration
    conditions, libs = {}, {}
    for where, part in parts:
        for entry in part.get("corner", []):
            name = entry.get("name")
            if "process" in entry:
                conditions[name] = Corner(name=name, process=entry["process"], vdd=float(entry["vdd"]),
                                          temp=float(entry["temp"]), res=entry.get("res", "typ"),
                                          cap=entry.get("cap", "typ"))
            if "lib" in entry:
                libs[name] = [ROOT / path for path in entry["lib"]]
    if not conditions:
        raise ThruvoError(f"{relative(config)} and its includes hold no corner conditions")
    unknown = [name for name in libs if name not in conditions]
    if unknown:
        raise ThruvoError(f"{relative(config)} names Liberty for corner {', '.join(unknown)}, which the limits lack")

    # cells, each with its parasitics
    library = data.get("library", {})
    cells = library.get("cells")
    if not cells:
        raise ThruvoError(f"{relative(config)} has no [library] cells")
    parasitics = {cell: library.get("parasitics", "rc") for cell in cells}
    for entry in data.get("cell", []):
        if entry.get("name") in parasitics and "parasitics" in entry:
            parasitics[entry["name"]] = entry["parasitics"]
    for cell, word in parasitics.items():
        if word not in PARASITICS:
            raise ThruvoError(f"{cell} has parasitics {word!r}, which the datasheet cannot name")

    return Library(name=data.get("name", config.stem), cells=list(cells), rows=rows,
                   corners=list(conditions.values()), libs=libs, parasitics=parasitics)


def read_values(path, rows, corners, hint=NEED_RUN):
    """{row: [(corner, value)]} of sign-off's values file, each line checked against its row."""
    path = Path(path)
    text = read_text(path, hint)
    lines = list(csv.reader(text.splitlines()))
    if not lines or lines[0] != HEADER:
        seen = ",".join(lines[0]) if lines else "nothing"
        raise ThruvoError(f"{path} starts with {seen!r}, not {','.join(HEADER)}")
    names = [corner.name for corner in corners]
    found = {}
    for number, fields in enumerate(lines[1:], start=2):
        where = f"{path} line {number}"
        if len(fields) != len(HEADER):
            raise ThruvoError(f"{where} has {len(fields)} fields, not {len(HEADER)}")
        name, corner, word, unit, netlist = fields
        if name not in rows:
            raise ThruvoError(f"{where}: row {name!r} stands in no limits file")
        if corner not in names:
            raise ThruvoError(f"{where}: corner {corner!r} is not one of {', '.join(names)}")
        try:
            value = float(word)
        except ValueError:
            raise ThruvoError(f"{where}: value {word!r} is not a number") from None
        if not math.isfinite(value):
            raise ThruvoError(f"{where}: value {word!r} is not finite")
        if unit != rows[name].unit:
            raise ThruvoError(f"{where}: unit {unit!r}, but row {name} is in {rows[name].unit!r}")
        if netlist != EXTRACTED:
            raise ThruvoError(f"{where}: netlist {netlist!r}, not the extracted one ({EXTRACTED})")
        found.setdefault(name, []).append((corner, value))
    return found


def read_report(run, hint=NEED_RUN):
    path = Path(run) / "report.json"
    try:
        report = json.loads(read_text(path, hint))
    except json.JSONDecodeError as error:
        raise ThruvoError(f"{path} does not parse: {error}") from None
    if not isinstance(report, dict):
        raise ThruvoError(f"{path} holds no report")
    for key in ("name", "verdict", "figures", "checks"):
        if key not in report:
            raise ThruvoError(f"{path} has no {key}")
    if report["verdict"] not in VERDICTS:
        raise ThruvoError(f"{path} is of a SIGNOFF {report['verdict']} run; the datasheet reads "
                          f"{' and '.join(f'SIGNOFF {verdict}' for verdict in VERDICTS)} runs only")
    return report


def open_items(report, run):
    """[(check, item, reason)] of the items that failed and stand on the pending list,
    checked against the report's verdict."""
    path = Path(run) / "report.json"
    if not isinstance(report["checks"], dict):
        raise ThruvoError(f"{path}: checks is not a table of checks")
    found = []
    for check, result in report["checks"].items():
        items = result.get("items") if isinstance(result, dict) else None
        if not isinstance(items, list):
            raise ThruvoError(f"{path}: check {check} has no list of items")
        for item in items:
            if not isinstance(item, dict) or not isinstance(item.get("name"), str):
                raise ThruvoError(f"{path}: check {check} holds an item without a name")
            name = item["name"]
            if "pending" not in item:
                if item.get("status") != "pass":
                    raise ThruvoError(f"{path}: item {check} {name} is {item.get('status')!r}, neither passed "
                                      f"nor open, in a SIGNOFF {report['verdict']} run")
                continue
            if item.get("status") == "pass" or not isinstance(item["pending"], str) or not item["pending"]:
                raise ThruvoError(f"{path}: item {check} {name} stands open without failing or without a reason")
            found.append((check, name, item["pending"]))
    if report["verdict"] == "OPEN" and not found:
        raise ThruvoError(f"{path} is of a SIGNOFF OPEN run, but holds no open item")
    if report["verdict"] == "PASS" and found:
        raise ThruvoError(f"{path} is of a SIGNOFF PASS run, but holds {len(found)} open items")
    return found


def area(report, cell, run):
    name = f"{cell}.area_um2"
    if name not in report["figures"]:
        raise ThruvoError(f"{Path(run) / 'report.json'} has no figure {name}")
    return finite(report["figures"][name], f"figure {name}")


def post_figures(run, bench, corner, figure, count=None, hint=NEED_RUN):
    """Values of figure in a bench's post.log at a corner, count of them when given."""
    path = Path(run) / "spec" / bench / corner / "post.log"
    values = [value for name, value in parse_figures(read_text(path, hint), str(path)) if name == figure]
    if not values:
        raise ThruvoError(f"{path} has no {figure}")
    if count is not None and len(values) != count:
        raise ThruvoError(f"{path} has {len(values)} {figure} values, not {count}")
    return values


# Picks over corners, edges and outputs

def least(values):
    """The (corner, value) of the least value; the first of equal values stands."""
    if not values:
        raise ThruvoError("no values to pick from")
    return min(values, key=lambda item: item[1])


def greatest(values):
    """The (corner, value) of the greatest value; the first of equal values stands."""
    if not values:
        raise ThruvoError("no values to pick from")
    return max(values, key=lambda item: item[1])


def corner_values(values, corners, figure, count=None):
    """(corner, value) pairs checked: known corners, finite values, every corner given, count at each when given."""
    names = [corner.name if isinstance(corner, Corner) else corner for corner in corners]
    if not names:
        raise ThruvoError("no corners to pick over")
    checked = []
    for item in values:
        if not isinstance(item, tuple) or len(item) != 2:
            raise ThruvoError(f"{figure} value {item!r} is not a (corner, value) pair")
        corner, value = item
        if corner not in names:
            raise ThruvoError(f"{figure} of corner {corner!r}, which is not one of {', '.join(names)}")
        checked.append((corner, finite(value, f"{figure} at {corner}")))
    for name in names:
        given = sum(1 for corner, _ in checked if corner == name)
        if given == 0:
            raise ThruvoError(f"no {figure} at {name}")
        if count is not None and given != count:
            raise ThruvoError(f"{given} {figure} values at {name}, not {count}")
    return checked


def least_rate(values, corners):
    """The least max_rate_gbps over corners, one a corner: the rate that every corner reaches."""
    return least(corner_values(values, corners, RATE, count=1))


def greatest_rate(values, corners):
    """The greatest max_rate_gbps over corners, one a corner."""
    return greatest(corner_values(values, corners, RATE, count=1))


def least_swing(values, corners):
    """The least swing_mv over corners, edges and outputs, the worst against the band's floor."""
    return least(corner_values(values, corners, SWING, count=SWINGS))


def greatest_swing(values, corners):
    """The greatest swing_mv over corners, edges and outputs, the worst against the band's ceiling."""
    return greatest(corner_values(values, corners, SWING, count=SWINGS))


PICKS = {RATE: (least_rate, greatest_rate), SWING: (least_swing, greatest_swing)}


def picks(measured, values, corners):
    """Least and greatest (corner, value) of a figure, by its own picks where it has them."""
    if measured in PICKS:
        pick_least, pick_greatest = PICKS[measured]
        return pick_least(values, corners), pick_greatest(values, corners)
    checked = corner_values(values, corners, measured)
    return least(checked), greatest(checked)


def met(row, low, high):
    """Whether the least value meets the row's floor and the greatest its ceiling."""
    return (row.minimum is None or low >= row.minimum) and (row.maximum is None or high <= row.maximum)


# Text

def rounded(value, unit):
    if unit not in PLACES:
        raise ThruvoError(f"unit {unit!r} has no rounding for the datasheet")
    places = PLACES[unit]
    return f"{value:g}" if places is None else f"{value:.{places}f}"


def span(values, unit):
    """One value, or the least and the greatest where they differ as read."""
    low, high = rounded(min(values), unit), rounded(max(values), unit)
    return low if low == high else f"{low} to {high}"


def limit_text(row):
    if row.minimum is not None and row.maximum is not None:
        return f"{row.minimum:g} to {row.maximum:g}"
    if row.minimum is not None:
        return f"at least {row.minimum:g}"
    return f"at most {row.maximum:g}"


def judged(rows, low, high, held_open=()):
    """Each row's limit with whether the worst value meets it, and whether the run holds it open."""
    parts = []
    for row in rows:
        status = "met" if met(row, low, high) else "missed"
        if row.name in held_open:
            status += ", open"
        parts.append(f"{limit_text(row)} ({'stretch, ' if row.stretch else ''}{status})")
    return ", ".join(parts)


def rate_floor(rows):
    """The one floor that gates among a rate figure's rows."""
    floors = [row.minimum for row in rows if not row.stretch and row.minimum is not None]
    if len(floors) != 1:
        raise ThruvoError(f"rate figure {rows[0].figure} has {len(floors)} floors that gate, not 1")
    return floors[0]


def swing_floor(library):
    """The floor of a library's swing rows, which must be one band."""
    floors = sorted({row.minimum for row in library.rows.values() if row.measured == SWING},
                    key=lambda value: -math.inf if value is None else value)
    if len(floors) != 1 or floors[0] is None:
        shown = ", ".join("none" if value is None else f"{value:g}" for value in floors) or "none"
        raise ThruvoError(f"the swing rows of {library.name} have floors {shown}, not one")
    return floors[0]


def paragraph(text):
    return textwrap.fill(text, width=WIDTH, break_long_words=False, break_on_hyphens=False).splitlines() + [""]


def heading(text, mark):
    return [text, mark * len(text), ""]


def table(header, lines):
    text = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [header] + lines:
        for index, cell in enumerate(cells):
            text.append(f"   {'* -' if index == 0 else '  -'} {cell}")
    return text + [""]


def at_corner(corner, value):
    return f"{value} at {corner}"


# Liberty

class Libraries:
    """Liberty files read once each, checked against their corner's conditions."""

    def __init__(self):
        self.read = {}

    def library(self, path, corner):
        if path not in self.read:
            if not path.is_file():
                raise ThruvoError(f"Liberty {relative(path)} of corner {corner.name} not found")
            library = liberty.read(path)
            voltage = library.number("nom_voltage")
            temperature = library.number("nom_temperature")
            if abs(voltage - corner.vdd) > 1e-6 or abs(temperature - corner.temp) > 1e-6:
                raise ThruvoError(f"Liberty {relative(path)} is at {voltage:g} V and {temperature:g} C, "
                                  f"not at {corner.name}'s {corner.vdd:g} V and {corner.temp:g} C")
            self.read[path] = library
        return self.read[path]

    def cell(self, paths, corner, cell):
        """(path, library, cell group) of the one Liberty file of the corner that holds the cell."""
        if not paths:
            raise ThruvoError(f"the configuration names no Liberty for corner {corner.name}")
        found = []
        for path in paths:
            library = self.library(path, corner)
            found += [(path, library, group) for group in library.find("cell", cell)]
        if len(found) != 1:
            names = ", ".join(relative(path) for path in paths)
            raise ThruvoError(f"{len(found)} cells named {cell} in the Liberty of {corner.name} ({names}), not 1")
        return found[0]


def on_axis(value, axis, what):
    if not any(abs(value - point) <= 1e-9 * max(abs(point), 1e-30) for point in axis):
        raise ThruvoError(f"{what} is not a grid point of the table")


def arc_delays(libraries, paths, corner, cell, pin, output):
    """Rise and fall delay in ps of the arc pin to output at DELAY_SLEW_NS and DELAY_LOAD_PF."""
    _, library, group = libraries.cell(paths, corner, cell)
    scale = units(library)
    slew = DELAY_SLEW_NS * 1e-9 / scale["time"]
    load = DELAY_LOAD_PF * 1e-12 / scale["capacitance"]
    delays = tables.arc_tables(library, group, output, pin)
    found = {}
    for edge, kind in (("rise", "cell_rise"), ("fall", "cell_fall")):
        on_axis(slew, delays[kind].index_1, f"{cell} {pin} to {output} {kind} slew {DELAY_SLEW_NS:g} ns")
        on_axis(load, delays[kind].index_2, f"{cell} {pin} to {output} {kind} load {DELAY_LOAD_PF:g} pF")
        found[edge] = delays[kind].at(slew, load) * scale["time"] / 1e-12
    return found


def point_delays(libraries, paths, reference_paths, corner, cell):
    """Rise and fall delay in ps of each arc of a core converter at its point, with the point:
    {"arcs": [(pin, output, {edge: ps})], "edges": {pin: {edge: ps}}, "load_ff": fF}."""
    _, library, group = libraries.cell(paths, corner, cell)
    _, reference, _ = libraries.cell(reference_paths, corner, specify.REFERENCE)
    scale, reference_scale = units(library), units(reference)
    arcs = specify.arcs(group)
    for pin, output, sense in arcs:
        if sense not in SENSES:
            raise ThruvoError(f"{cell} {pin} to {output} is {sense}, neither inverting nor non-inverting")

    # input edges and load, in s and F
    if cell in REFERENCE_EDGE_CELLS:
        rising, falling = specify.reference_slews(reference)
        edges = {pin: {"rise": rising, "fall": falling} for pin, _, _ in arcs}
        load_cell = reference.one("cell", specify.CML_LOAD_CELL)
        load = REFERENCE_EDGE_CELLS[cell] * load_cell.one("pin", specify.CML_LOAD_PIN).number("capacitance")
        load *= reference_scale["capacitance"]
    elif cell in DRIVER_EDGE_CELLS:
        driven = specify.driver_edges(reference)
        unknown = sorted({pin for pin, _, _ in arcs} - set(CML_PAIR))
        if unknown:
            raise ThruvoError(f"{cell} has arcs from {', '.join(unknown)}, not from the pair {' and '.join(CML_PAIR)}")
        edges = {pin: driven[CML_PAIR[pin]] for pin in CML_PAIR}
        load = DRIVER_EDGE_CELLS[cell] * 1e-12
    else:
        raise ThruvoError(f"{cell} has no delay point in the datasheet")
    edges = {pin: {edge: value * reference_scale["time"] for edge, value in both.items()}
             for pin, both in edges.items()}

    # each arc's delays, an inverting arc's output rise from its input's fall
    found = []
    for pin, output, sense in arcs:
        delays = tables.arc_tables(library, group, output, pin)
        flip = {"rise": "fall", "fall": "rise"} if SENSES[sense] else {"rise": "rise", "fall": "fall"}
        found.append((pin, output, {}))
        for edge in ("rise", "fall"):
            slew = edges[pin][flip[edge]] / scale["time"]
            found[-1][2][edge] = delays[f"cell_{edge}"].at(slew, load / scale["capacitance"]) * scale["time"] / 1e-12
    return {"arcs": found, "load_ff": load / 1e-15,
            "edges": {pin: {edge: value / 1e-12 for edge, value in both.items()} for pin, both in edges.items()}}


def kit_liberty(corner):
    return kit_path("libs.ref", KIT_LIBRARY, "lib", f"{liberty.library_name(corner, KIT_LIBRARY)}.lib")


def kit_figures(corner):
    """The kit inverter's figures at a corner, its area from the kit's LEF."""
    return figures(kit_liberty(corner), KIT_INVERTER, kit_path(*KIT_LEF))


# The document

def need_run(name):
    return NEED_RUNS.get(name, f"; run signoff run signoff/{name}.toml first")


class Sheet:
    """One configuration's part; reference is the library whose Liberty holds the reference cells."""

    def __init__(self, config, run, reference=None):
        self.config = Path(config)
        self.run = Path(run)
        self.library = read_library(config)
        self.reference = reference or self.library
        hint = need_run(self.library.name)
        if not self.run.is_dir():
            raise ThruvoError(f"{relative(self.run)} not found{hint}")
        self.corners = self.library.corners
        self.report = read_report(self.run, hint)
        if self.report["name"] != self.library.name:
            raise ThruvoError(f"{relative(self.run / 'report.json')} is a run of {self.report['name']}, "
                              f"not of {self.library.name}")
        self.open = open_items(self.report, self.run)
        self.held_open = {item for check, item, _ in self.open if check == SPEC_CHECK}
        self.values = read_values(self.run / "spec" / "values.csv", self.library.rows, self.corners, hint)
        self.libraries = Libraries()
        self.signoff = f"signoff {self.report['name']}"
        self.title = f"{self.library.name.capitalize()} cells"

    def figure_groups(self, cell):
        """[(figure, rows)] of a cell, in the order of the rows, every corner given."""
        groups = {}
        for row in self.library.rows.values():
            if row.cell == cell:
                groups.setdefault(row.figure, []).append(row)
        for figure, rows in groups.items():
            for row in rows:
                given = {corner for corner, _ in self.values.get(row.name, [])}
                missing = [corner.name for corner in self.corners if corner.name not in given]
                if missing:
                    raise ThruvoError(f"row {row.name} of {cell} has no value at {', '.join(missing)} in "
                                      f"{relative(self.run / 'spec' / 'values.csv')}")
                if sorted(self.values[row.name]) != sorted(self.values[rows[0].name]):
                    raise ThruvoError(f"rows {rows[0].name} and {row.name} of figure {figure} hold different values")
        return list(groups.items())

    def at(self, row, corner):
        return [value for where, value in self.values[row.name] if where == corner.name]

    def picked(self, row):
        """(corner, value) pairs that a row's picks take. values.csv holds each distinct value of
        a corner once, so the swings, one for each output and edge, come from the bench's log."""
        if row.measured != SWING:
            return self.values[row.name]
        return [(corner.name, value) for corner in self.corners
                for value in post_figures(self.run, row.bench, corner.name, SWING, count=SWINGS)]

    def judged(self, rows, low, high):
        """The rows' limits, each missed row that gates held open by the run and each open row missed."""
        for row in rows:
            missed = not met(row, low, high)
            if missed and not row.stretch and row.name not in self.held_open:
                raise ThruvoError(f"row {row.name} misses its limit in {relative(self.run / 'spec' / 'values.csv')}, "
                                  f"but {relative(self.run / 'report.json')} does not hold it open")
            if not missed and row.name in self.held_open:
                raise ThruvoError(f"row {row.name} stands open in {relative(self.run / 'report.json')}, but its "
                                  f"values in {relative(self.run / 'spec' / 'values.csv')} meet its limit")
        return judged(rows, low, high, self.held_open)

    def liberty_paths(self, corner):
        return self.library.libs.get(corner.name, [])

    def part(self):
        lines = heading(self.title, "=")
        lines += self.introduction()
        lines += self.open_table()
        lines += self.corner_table()
        lines += self.cell_table()
        lines += self.pick_table()
        for cell in self.library.cells:
            lines += self.cell_section(cell)
        return lines

    def liberty_folders(self):
        folders = {relative(path.parent) + "/" for paths in self.library.libs.values() for path in paths}
        if not folders:
            raise ThruvoError(f"{relative(self.config)} names no Liberty files")
        return folders

    def verdict(self):
        if not self.open:
            return f"SIGNOFF {self.report['verdict']}"
        return f"SIGNOFF {self.report['verdict']} with {count(len(self.open), 'item')} open"

    def introduction(self):
        cells = self.library.cells
        counts = {}
        for word in self.library.parasitics.values():
            counts[word] = counts.get(word, 0) + 1
        usual = max(counts, key=counts.get)
        others = [cell for cell in cells if self.library.parasitics[cell] != usual]
        wiring = f"with {PARASITICS[usual]}"
        if others:
            wiring += ", except " + " and ".join(f"{cell}, with {PARASITICS[self.library.parasitics[cell]]}"
                                                for cell in others)
        names = " and ".join(corner.name for corner in self.corners)
        verdict = self.verdict() + (f" (see {self.open_title()})" if self.open else "")
        return paragraph(
            f"This datasheet gives the figures of the {self.report['name']} cells from the last sign-off run, "
            f"whose verdict was {verdict}, and from our characterisation. Every bench of "
            f"sign-off ran on the extracted netlists {wiring}. Our Liberty comes from ngspice runs on the "
            "netlists of signoff extract (thruvo characterise)."
        ) + paragraph(
            f"Each cell's table gives each figure at {names}. A figure that a bench prints several times at a "
            "corner, on each output and edge or in each state, shows its least and greatest value. Each limit "
            "says whether the worst value over the corners meets it, and a stretch limit gates nothing. The last "
            "column names the run that made the figure."
        )

    def open_title(self):
        return f"Open items of {self.signoff}"

    def open_table(self):
        if not self.open:
            return []
        lines = [[check, item, reason] for check, item, reason in self.open]
        return heading(self.open_title(), "-") + paragraph(
            f"These items failed in {self.signoff} and stand on the pending list, each with the reason that the "
            "run read from it. A row of this part's cells that stands open shows its measured values with its "
            "limit marked missed and open."
        ) + table(["Check", "Item", "Reason on the pending list"], lines)

    def corner_table(self):
        lines = []
        for corner in self.corners:
            process = PROCESSES.get(corner.process, corner.process)
            libs = ", ".join(relative(path) for path in self.liberty_paths(corner)) or "none"
            lines.append([corner.name, f"{process} ({corner.process})", f"{corner.vdd:g} V", f"{corner.temp:g} C",
                          f"res {corner.res}, cap {corner.cap}", libs])
        header = ["Corner", "Devices", "VDD", "Temperature", "Resistors and capacitors", "Liberty"]
        return heading("Corners", "-") + paragraph("The corners are those of the locked limits.") + table(header, lines)

    def cell_table(self):
        lines = []
        for cell in self.library.cells:
            lines.append([cell, rounded(area(self.report, cell, self.run), "um2"),
                          f"{self.signoff}, figure {cell}.area_um2"])
        return heading("Cells", "-") + table(["Cell", "Area (um2)", "Run"], lines)

    def pick_table(self):
        lines = []
        for cell in self.library.cells:
            for figure, rows in self.figure_groups(cell):
                measured = rows[0].measured
                if measured not in PICKED:
                    continue
                low, high = picks(measured, self.picked(rows[0]), self.corners)
                unit = rows[0].unit
                lines.append([cell, PICKED[measured], unit, at_corner(low[0], rounded(low[1], unit)),
                              at_corner(high[0], rounded(high[1], unit)), self.judged(rows, low[1], high[1])])
        if not lines:
            return []
        text = heading("Rates and swings", "-") + paragraph(
            "For each rate row we pick the least and the greatest maximum rate over the corners, and for each "
            "swing row the least and the greatest swing over the corners, both outputs and both edges, which "
            "are the worst on each side of its band."
        ) + table(["Cell", "Figure", "Unit", "Least", "Greatest", "Limit"], lines)
        groups = [(cell, rows) for cell in self.library.cells for _, rows in self.figure_groups(cell)
                  if rows[0].bench in RATE_DRIVES]
        if groups:
            stretch = [self.stretch_sentence(cell, rows, alone=True) for cell, rows in groups
                       if INVERTER_AHEAD in RATE_DRIVES[rows[0].bench].failures]
            text += paragraph(" ".join(["Each rate row holds with the drive of its bench, which the cell's "
                                        "section below names."] + [words for words in stretch if words]))
        return text

    def stretch_sentence(self, cell, rows, alone=False):
        """The stretch target met only with the bench's drive, where the run met it; naming the
        cell and drive where the sentence stands alone."""
        drive = RATE_DRIVES[rows[0].bench]
        low, high = picks(rows[0].measured, self.picked(rows[0]), self.corners)
        for row in rows:
            if row.stretch and row.minimum is not None and met(row, low[1], high[1]):
                met_with = (f"{cell} meets its stretch target of {row.minimum:g} Gb/s at ss only with its bench's "
                            f"drive, {drive.source}," if alone else
                            f"The stretch target of {row.minimum:g} Gb/s is met at ss only with that drive,")
                return f"{met_with} and with a kit inverter driving that {drive.cells[0]} it fails at ss."
        return ""

    def drive_paragraph(self, cell, rows):
        """The bench's drive and the cases known to fail at ss beyond it."""
        drive = RATE_DRIVES[rows[0].bench]
        floor = rate_floor(rows)
        verb = "come" if " and " in drive.inputs else "comes"
        sentences = [f"In bench {rows[0].bench}, {drive.inputs} {verb} from {drive.source}, and the rate row "
                     "holds with that drive."]
        if SLOWER_EDGES in drive.failures:
            sentences.append(f"Slower edges on A, still within the {self.max_transition(cell, 'A'):g} ns "
                             f"max_transition of A in our Liberty, can fail the floor of {floor:g} Gb/s at ss.")
        if INVERTER_AHEAD in drive.failures:
            sentences.append(self.stretch_sentence(cell, rows))
        if LEAST_SWING in drive.failures:
            sentences.append(f"Fed a pair at the {swing_floor(self.library):g} mV end of the specification's CML "
                             f"swing band, {cell} fails the floor of {floor:g} Gb/s at ss.")
        return paragraph(" ".join(sentence for sentence in sentences if sentence))

    def max_transition(self, cell, pin):
        """A pin's max_transition in ns, which must be the same at every corner."""
        found = set()
        for corner in self.corners:
            path, library, group = self.libraries.cell(self.liberty_paths(corner), corner, cell)
            given = group.one("pin", pin)
            if "max_transition" not in given.attributes:
                raise ThruvoError(f"{cell} {pin} has no max_transition in {relative(path)}")
            found.add(round(given.number("max_transition") * units(library)["time"] / 1e-9, 9))
        if len(found) != 1:
            shown = " and ".join(f"{value:g}" for value in sorted(found))
            raise ThruvoError(f"{cell} {pin} has max_transition {shown} ns at its corners, not one value")
        return found.pop()

    def cell_section(self, cell):
        lines = []
        for figure, rows in self.figure_groups(cell):
            first = rows[0]
            low, high = picks(first.measured, self.picked(first), self.corners)
            about = next((ABOUT.get(row.name, row.about) for row in rows if row.name in ABOUT or row.about), figure)
            lines.append([about, first.unit] + [span(self.at(first, corner), first.unit) for corner in self.corners]
                         + [self.judged(rows, low[1], high[1]), f"{self.signoff}, bench {first.bench}"])
        if cell in DELAY_ARCS:
            pin, output = DELAY_ARCS[cell]
            delays = {corner.name: arc_delays(self.libraries, self.liberty_paths(corner), corner, cell, pin, output)
                      for corner in self.corners}
            for edge in ("rise", "fall"):
                lines.append([f"delay {pin} to {output}, output {edge}, {DELAY_SLEW_NS:g} ns input slew, "
                              f"{DELAY_LOAD_PF * 1e3:g} fF load", "ps"]
                             + [rounded(delays[corner.name][edge], "ps") for corner in self.corners]
                             + ["no limit", f"thruvo characterise, Liberty {pin} to {output}"])
        points = {}
        if cell in REFERENCE_EDGE_CELLS or cell in DRIVER_EDGE_CELLS:
            points = {corner.name: point_delays(self.libraries, self.liberty_paths(corner),
                                                self.reference.libs.get(corner.name, []), corner, cell)
                      for corner in self.corners}
            first = [(pin, output) for pin, output, _ in points[self.corners[0].name]["arcs"]]
            for corner in self.corners:
                if [(pin, output) for pin, output, _ in points[corner.name]["arcs"]] != first:
                    raise ThruvoError(f"{cell} has other arcs at {corner.name} than at {self.corners[0].name}")
            for index, (pin, output) in enumerate(first):
                for edge in ("rise", "fall"):
                    lines.append([f"delay {pin} to {output}, output {edge}, at the point below", "ps"]
                                 + [rounded(points[corner.name]["arcs"][index][2][edge], "ps")
                                    for corner in self.corners]
                                 + ["no limit", f"thruvo characterise, Liberty {pin} to {output}"])
        header = ["Figure", "Unit"] + [corner.name for corner in self.corners] + ["Limit", "Run"]
        text = heading(cell, "-") + table(header, lines)
        if points:
            text += self.point_table(cell, points)
        if cell == REFERENCE:
            text += self.kit_table()
        if cell == SWREF_CELL:
            text += self.swref_table()
        for _, rows in self.figure_groups(cell):
            if rows[0].bench in RATE_DRIVES:
                text += self.drive_paragraph(cell, rows)
        return text

    def point_table(self, cell, points):
        """The input edges and load at which a core converter's delays are read, at each corner."""
        source = f"{self.reference.name}'s Liberty at the same corner"
        if cell in REFERENCE_EDGE_CELLS:
            text = (f"We read {cell}'s delays with its input driven by the edges of {specify.REFERENCE} at "
                    f"fanout of four and each output loaded by {count(REFERENCE_EDGE_CELLS[cell], 'input')} of "
                    f"{specify.CML_LOAD_CELL} at the capacitance of its pin {specify.CML_LOAD_PIN}, the load of "
                    f"its benches, all from {source}.")
        else:
            driver, outputs = specify.CML_DRIVER, " and ".join(CML_PAIR.values())
            text = (f"We read {cell}'s delays into {DRIVER_EDGE_CELLS[cell] * 1e3:g} fF with "
                    f"{' and '.join(CML_PAIR)} driven by {driver}'s {outputs}, as in the cell's Verilog specify "
                    f"block. {driver} takes the edges of {specify.REFERENCE} at fanout of four and drives four "
                    f"{specify.CML_LOAD_CELL} inputs, all from {source}.")
        text += (" The point lies between the grid points of our tables, so the delays are interpolated. The "
                 "table gives each input's rise and fall transition and the load at each corner.")
        pins = list(points[self.corners[0].name]["edges"])
        lines = []
        for corner in self.corners:
            point = points[corner.name]
            lines.append([corner.name] + [rounded(point["edges"][pin][edge], "ps") for pin in pins
                                          for edge in ("rise", "fall")] + [rounded(point["load_ff"], "fF")])
        header = (["Corner"] + [f"{pin} {edge} edge (ps)" for pin in pins for edge in ("rise", "fall")]
                  + ["Load (fF)"])
        return paragraph(text) + table(header, lines)

    def kit_table(self):
        ours = {}
        for corner in self.corners:
            path, _, _ = self.libraries.cell(self.liberty_paths(corner), corner, REFERENCE)
            ours[corner.name] = figures(path, REFERENCE)
        kit = {corner.name: kit_figures(corner) for corner in self.corners}
        first = self.corners[0].name
        lines = [["area", "um2", "all", rounded(area(self.report, REFERENCE, self.run), "um2"),
                  rounded(kit[first]["area_um2"], "um2"),
                  f"{self.signoff}, figure {REFERENCE}.area_um2, and the kit's LEF"]]
        for corner in self.corners:
            lines.append(["FO4 delay, mean of rise and fall", "ps", corner.name,
                          rounded(ours[corner.name]["fo4_delay_ps"], "ps"),
                          rounded(kit[corner.name]["fo4_delay_ps"], "ps"),
                          f"thruvo characterise, Liberty A to Y, and the kit's "
                          f"{liberty.library_name(corner, KIT_LIBRARY)}"])
        return paragraph(
            f"{REFERENCE} beside the kit's {KIT_INVERTER}. The FO4 delay is that of a chain of equal stages, "
            "each loaded by four of its own inputs, from each cell's Liberty at the corner."
        ) + table(["Figure", "Unit", "Corner", REFERENCE, KIT_INVERTER, "Run"], lines)

    def swref_table(self):
        swings = [rows for cell in self.library.cells for _, rows in self.figure_groups(cell)
                  if rows[0].measured == SWING]
        lines = []
        for corner in self.corners:
            drop = post_figures(self.run, SWREF_BENCH, corner.name, SWREF_FIGURE, count=1)[0]
            lines.append([corner.name, rounded(drop, "mV")] + [span(self.at(rows[0], corner), "mV") for rows in swings])
        header = ["Corner", "VDD - SWREF (mV)"] + [f"{rows[0].cell} swing (mV)" for rows in swings]
        names = " and ".join(rows[0].name for rows in swings)
        return paragraph(
            "On silicon we read the swing at SWREF, which sits below VDD by the drop across the replica load, "
            f"the swing of a cmlbuf_x1 output by design. The drop is the figure {SWREF_FIGURE} that bench "
            f"{SWREF_BENCH} prints beside its row, which no row judges. The table sets it beside the swing "
            f"{'rows' if len(swings) > 1 else 'row'} {names} at the same corner, all from {self.signoff}."
        ) + table(header, lines)


def count(number, word):
    names = {1: "one", 2: "two", 3: "three", 4: "four"}
    return f"{names.get(number, number)} {word}{'' if number == 1 else 's'}"


def run_folder(config, runs=RUNS):
    """Sign-off's run folder of a configuration, named as the configuration."""
    return Path(runs) / read_toml(config).get("name", Path(config).stem)


def default_parts(config_paths=configs.CONFIGS, runs=RUNS):
    return [(config, run_folder(config, runs)) for config in config_paths]


def document(sheets):
    """The datasheet: the runs it reads, then a part for each configuration."""
    folders = sorted({folder for sheet in sheets for folder in sheet.liberty_folders()})
    sources = ", ".join(relative(sheet.run) for sheet in sheets)
    lines = [f".. Generated by {GENERATOR} from {sources} and {' and '.join(folders)}; do not edit.", "",
             "=" * len(TITLE), TITLE, "=" * len(TITLE), ""]
    rows = [[sheet.title, relative(sheet.config), relative(sheet.run), sheet.verdict(),
             ", ".join(sheet.library.cells)] for sheet in sheets]
    lines += paragraph(
        "This datasheet gives the figures of the library's cells from the last sign-off run of each "
        "configuration and from our Liberty, a part for each configuration. It reads the runs below. Only a "
        "run whose verdict is SIGNOFF PASS is signed off, and in a SIGNOFF OPEN run all that failed stands on "
        "the pending list."
    ) + table(["Part", "Configuration", "Run", "Verdict", "Cells"], rows)
    for sheet in sheets:
        lines += sheet.part()
    return "\n".join(lines).rstrip("\n") + "\n"


def generate(parts=None):
    """The datasheet's text from [(configuration, run)], by default each configuration's last
    run in build/signoff. The first part's Liberty holds the reference cells of the others."""
    sheets = []
    for config, run in parts or default_parts():
        sheets.append(Sheet(config, run, reference=sheets[0].library if sheets else None))
    return document(sheets)


def write_doc(out, parts=None):
    text = generate(parts)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return out
