import ast
import json
import math
import resource
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from thruvo import configs, kit, liberty, specify, timing
from thruvo.cells import CELLS, expand, is_built
from thruvo.configs import config_of
from thruvo.errors import ThruvoError
from thruvo.kit import ROOT, kit_path
from thruvo.logic import arcs_of, evaluate, inputs_of, names as names_in, parse
from thruvo.measure import read_wrdata, supply
from thruvo.sim import (CONVERGENCE, ERROR, EXTRACTED, cells_used, parse_figures, relative, run_deck,
                        subckt_ports)
from thruvo.tools import read_text, workers

CHARACTERISED = ROOT / "build" / "characterise"
AGAINST = ROOT / "build" / "against"
KIT_LEF = ("libs.ref", "sg13g2_stdcell", "lef", "sg13g2_stdcell.lef")

# Output functions in Liberty syntax, by cell and output pin
FUNCTIONS = {
    "inv_ref": {"Y": "!A"},
    "cmos2cml_x1": {"Y": "A", "Y_N": "!A"},
    "cml2cmos_x1": {"Y": "A"},
    "cmlbuf_x1": {"Y": "A", "Y_N": "!A"},
    "cmlpair_x1": {"Y": "A"},
    "cmos2cml_x2": {"Y": "A", "Y_N": "!A"},
    "cml2cmos_x2": {"Y": "A"},
}

# Table grid: input transition in ns, output load in pF. The slew axis is dense at
# the fast end, where delay bends most against input slew.
SLEWS_NS = (0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28)
LOADS_PF = (0.0005, 0.002, 0.005, 0.01, 0.02, 0.04, 0.08, 0.16)

# CML outputs: a load resistor of about 1.9 kOhm, so delay grows linearly with load.
# Loads run from about one CML input (a cmlbuf_x1 input is 7.5 fF) past a pad driver's
# input (28 fF) to 80 fF. At ss, input edges of 0.32 ns and slower into a light load
# pull an output below VDD/2, which sign-off's arcs check times as a crossing of its
# own, and A sees under 0.1 ns in use. The slews are dense where the delay steps.
CML_SLEWS_NS = (0.01, 0.02, 0.03, 0.04, 0.06, 0.08, 0.12, 0.16)
CML_LOADS_PF = (0.005, 0.007, 0.01, 0.015, 0.02, 0.03, 0.05, 0.08)

# CML inputs into a CMOS output: the slews run from the fastest CML edge to about a
# cmos2cml_x1 output under 80 fF (0.25 ns at ss), and the loads are inv_ref's, since
# inv_ref is the output stage.
CML_INPUT_SLEWS_NS = (0.01, 0.02, 0.04, 0.08, 0.16, 0.32)
CML_INPUT_LOADS_PF = (0.0005, 0.002, 0.005, 0.01, 0.02, 0.04, 0.08, 0.16)

# cmlpair_x1: a CMOS input into cmos2cml_x1, whose A takes edges of up to 0.16 ns, since
# slower edges let AN lag A and dip the CML pair (design review, the pending case
# cmos2cml_x1_slow_input_dip); the loads are inv_ref's, its output stage
PAIR_SLEWS_NS = (0.01, 0.02, 0.04, 0.08, 0.16)
CELL_GRIDS = {"cmlpair_x1": (PAIR_SLEWS_NS, LOADS_PF)}

# Pin capacitance is taken at this grid point, slew in ns and load in pF
CAPACITANCE_POINT = (0.08, 0.01)

# Edge window: the ramp, then at least the floor, plus the settling resistance times
# the load and the output's own capacitance
SETTLE_FLOOR = 200e-12
SETTLE_OHMS = 60e3
SETTLE_SELF = 5e-15

# A CML output settles through its load resistor, 15 kOhm being about seven time
# constants at ss. Each edge kicks VBN through the tail device, and the fixture's
# mirror takes about a nanosecond to pull the tail current back, so the output's level
# creeps for that long: at 2 fF it is within 1% of its swing after 0.55 ns and 0.1%
# after 1.05 ns. The floor of 0.75 ns and a largest step of 10 ps keep the CML cells
# within the stage's budget; the window study (doc/cmlbuf_x1.rst) doubles the floor.
CML_SETTLE = (0.75e-9, 15e3, 20e-15)
CML_STEP_MOST = 10e-12

# CML inputs into a CMOS output: each edge kicks VBN through the gain stage's tail
# device, and the supply current settles about 0.5 ns later as the fixture's mirror pulls
# VBN back. The output settles through inv_ref, well within 20 kOhm times the load.
CML_INPUT_SETTLE = (0.5e-9, 20e3, 5e-15)

# cmlpair_x1's output is inv_ref, settling within 20 kOhm times the load as cml2cmos_x1's
# does, but each edge kicks VBN through both tails behind the pair's own delay of up to
# 0.25 ns at ss, so the floor is the CML outputs' 0.75 ns
CELL_SETTLES = {"cmlpair_x1": (0.75e-9, 20e3, SETTLE_SELF)}

# The x2 converters' outputs settle through half the resistance of their x1 cells' (load
# resistors of about 0.9 kOhm, and an output inverter of about twice inv_ref's drive), so
# half the resistance holds as many time constants. cmos2cml_x2's tables moved by at most
# 0.032 of the arcs band against 15 kOhm (run X8 of doc/cmos2cml_x2.rst), and cml2cmos_x2's
# by at most 0.122 with its step below (run X3 of doc/cml2cmos_x2.rst).
CELL_SETTLES.update({"cmos2cml_x2": (0.75e-9, 7.5e3, 20e-15), "cml2cmos_x2": (0.5e-9, 10e3, SETTLE_SELF)})

# Largest time step: a share of the slower of ramp and output time constant
STEP_SHARE = 1 / 50
STEP_MOST = 2e-12
STEP_OHMS = 3e3

# Cells whose tables hold at a coarser share: cmlbuf_x1's moved by 0.046 of the arcs band
# from 1/50 to 1/25, which saves a third of its runs' time (doc/cmlbuf_x1.rst). At 1/25
# cmos2cml_x1's moved by 0.44 of the band, at the shelf of its two-step edge.
CELL_STEP_SHARES = {"cmlbuf_x1": 1 / 25, "cml2cmos_x1": 1 / 10, "cmlpair_x1": 1 / 10, "cml2cmos_x2": 1 / 10}

# Cells whose output stage is an inverter behind a gain stage, which sharpens the edge:
# the share of STEP_OHMS times the load alone sets the largest step, whatever the input
# ramp, up to the time given here (run P3 of doc/cmlpair_x1.rst, run X3 of
# doc/cml2cmos_x2.rst)
OUTPUT_STEP_MOST = {"cml2cmos_x1": 5e-12, "cmlpair_x1": 5e-12, "cml2cmos_x2": 5e-12}

# Budget of the characterisation stage, architecture CI and budgets table
BUDGET_CPU_MINUTES = 14
BUDGET_WALL_MINUTES = 7

ARC_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")

WAVE = "wave.txt"
WAVE_SETTINGS = ("set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set numdgt=12")

# Grid points that share one ngspice session: the loads of one slew at one corner, at
# most SESSION_POINTS of them, in sessions enough for SESSIONS_PER_WORKER on each worker
SESSION_POINTS = 8
SESSIONS_PER_WORKER = 4
SESSION_MARK = "thruvo point"

# A wave file ends at its tran's stop time within this share of it. The tran line gives the
# stop to seven digits, and one step is over 1e-5 of it on every grid.
STOP_TOLERANCE = 1e-6

SUPPLIES = ("VDD", "VSS")

# Keys of a [[cell]] entry: read here, not built yet, or sign-off's alone
ENTRY_KEYS = ("name", "bias", "fixture", "levels", "legal")
NOT_BUILT = ("precharge", "vectors", "start", "bench", "reason")
VIEW_KEYS = ("layout", "schematic", "lef", "verilog", "row", "parasitics", "netlist", "extracted", "step_ns")

# A CMOS output at rest lies within this share of VDD of its rail, as in sign-off's logic check
CMOS_LEVEL = 0.1


@dataclass(frozen=True)
class Setup:
    """What the characteriser needs of one cell: its function, arcs and [[cell]] entry."""

    cell: str
    pin: str
    functions: dict
    arcs: dict
    bias: dict = field(default_factory=dict)
    fixture: str = ""
    levels: dict = field(default_factory=dict)
    partner: str = ""
    legal: str = ""

    @property
    def outputs(self):
        return list(self.functions)

    @property
    def inputs(self):
        """The input and, for a CML pair, its complement, which legal pairs it with."""
        return [self.pin, self.partner] if self.partner else [self.pin]

    @property
    def cml(self):
        """The outputs with stated levels, which swing below VDD only."""
        return [output for output in self.outputs if output in self.levels]

    @property
    def cml_inputs(self):
        """The inputs with stated levels, which sign-off drives between them."""
        return [pin for pin in self.inputs if pin in self.levels]

    def bounds(self, output, vdd):
        """(the most that the output's 0 may be, the least that its 1 may be) in V."""
        if output in self.levels:
            return tuple(volts(text, vdd, f"levels.{output}") for text in self.levels[output])
        return CMOS_LEVEL * vdd, (1 - CMOS_LEVEL) * vdd

    def drive(self, pin, vdd):
        """(low, high) in V that an input is driven between: its levels, or the rails."""
        if pin not in self.levels:
            return 0.0, vdd
        low, high = (volts(text, vdd, f"levels.{pin}") for text in self.levels[pin])
        if not 0 <= low < high <= vdd:
            raise ThruvoError(f"levels.{pin} of {self.cell} drive {pin} from {low:.6g} to {high:.6g} V at VDD = "
                              f"{vdd:g} V; an input's levels lie within the supply, low under high")
        return low, high

    def vector(self, level):
        """Each input's logic level when the input pin is at level ('low' or 'high'), checked against legal."""
        values = {self.pin: level == "high"}
        if self.partner:
            values[self.partner] = level != "high"
        check_legal(self, values)
        return values

    def drive_text(self, pin, level):
        """An input's level for ngspice: a number or an expression in braces, which may use vdd."""
        if pin not in self.levels:
            return "{vdd}" if level else "0"
        text = self.levels[pin][1 if level else 0]
        return f"{{{text}}}" if isinstance(text, str) else f"{float(text):g}"


def check_legal(setup, values):
    """Fail unless the inputs' values meet the cell's legal expression."""
    if setup.legal and not evaluate(parse(setup.legal), values):
        vector = " ".join(f"{pin}={int(value)}" for pin, value in values.items())
        raise ThruvoError(f"{setup.cell}: {vector} is not legal (legal = {setup.legal!r}); a pair switches together")


def volts(text, vdd, what):
    """A voltage of the configuration: a number, or sums and products of numbers and vdd."""
    def value(node):
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)) and not isinstance(node.value, bool):
            return float(node.value)
        if isinstance(node, ast.Name) and node.id.lower() == "vdd":
            return vdd
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.UAdd, ast.USub)):
            inner = value(node.operand)
            return -inner if isinstance(node.op, ast.USub) else inner
        if isinstance(node, ast.BinOp) and isinstance(node.op, (ast.Add, ast.Sub, ast.Mult, ast.Div)):
            left, right = value(node.left), value(node.right)
            if isinstance(node.op, ast.Div):
                if right == 0:
                    raise ValueError
                return left / right
            return {ast.Add: left + right, ast.Sub: left - right, ast.Mult: left * right}[type(node.op)]
        raise ValueError

    if isinstance(text, (int, float)) and not isinstance(text, bool):
        return float(text)
    try:
        return value(ast.parse(str(text), mode="eval").body)
    except (SyntaxError, ValueError):
        raise ThruvoError(f"{what} is {text!r}, not a voltage; give a number or arithmetic on vdd") from None


def read_entry(cell, config=None):
    """The cell's [[cell]] entry of the sign-off configuration, checked; {} where it has none.

    The configuration is the one whose library holds the cell, unless config names one.
    """
    config = config or config_of(cell)
    where = relative(config)
    data = configs.read_config(config)
    entries = data.get("cell", [])
    if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
        raise ThruvoError(f"{where}: cell is not a list of [[cell]] tables")
    if any("name" not in entry for entry in entries):
        raise ThruvoError(f"{where}: a [[cell]] has no name")
    found = [entry for entry in entries if entry["name"] == cell]
    if len(found) > 1:
        raise ThruvoError(f"{where} has {len(found)} [[cell]] entries for {cell}, not 1")
    if not found:
        return {}
    entry = found[0]
    for key in entry:
        if key in NOT_BUILT:
            raise ThruvoError(f"{where}: [[cell]] {cell} sets {key}, which the characteriser does not take yet")
        if key not in ENTRY_KEYS + VIEW_KEYS:
            raise ThruvoError(f"{where}: [[cell]] {cell} has the unknown key {key}")

    bias = entry.get("bias", {})
    if not isinstance(bias, dict) or not all(isinstance(value, (str, int, float)) for value in bias.values()):
        raise ThruvoError(f"{where}: bias of {cell} is not a table of ports to \"open\" or voltages")
    fixture = entry.get("fixture", "")
    if not isinstance(fixture, str):
        raise ThruvoError(f"{where}: fixture of {cell} is not a string of SPICE lines")
    legal = entry.get("legal", "")
    if "legal" in entry and (not isinstance(legal, str) or not legal.strip()):
        raise ThruvoError(f"{where}: legal of {cell} is not an expression of its inputs, such as \"A ^ A_N\"")
    if legal:
        try:
            parse(legal)
        except ThruvoError as error:
            raise ThruvoError(f"{where}: legal of {cell}: {error}") from None
    levels = entry.get("levels", {})
    if not isinstance(levels, dict):
        raise ThruvoError(f"{where}: levels of {cell} is not a table of pins")
    for pin, pair in levels.items():
        if not isinstance(pair, list) or len(pair) != 2 or not all(isinstance(item, (str, int, float))
                                                                       for item in pair):
            raise ThruvoError(f"{where}: levels.{pin} of {cell} is not [low, high]")
    return {"bias": dict(bias), "fixture": fixture, "levels": {pin: tuple(pair) for pin, pair in levels.items()},
            "legal": legal}


def cell_setup(cell, config=None):
    """The cell's function, arcs and entry, with the checks that need no simulation."""
    if cell not in FUNCTIONS:
        raise ThruvoError(f"no function for {cell}; characterised cells: {', '.join(FUNCTIONS)}")
    functions = FUNCTIONS[cell]
    inputs = inputs_of(functions)
    if len(inputs) != 1:
        raise ThruvoError(f"{cell}: the characteriser takes one input so far")
    pin = inputs[0]
    config = config or config_of(cell)
    entry = read_entry(cell, config)
    where = relative(config)
    partner = pair_of(cell, pin, functions, entry.get("legal", ""), where)

    levels = entry.get("levels", {})
    if pin in levels and not partner:
        raise ThruvoError(f"{where}: levels.{pin} makes {pin} a CML input of {cell}, and a CML input needs legal "
                          f"to pair it with its complement, such as \"{pin} ^ {pin}_N\"")
    for name, pair in levels.items():
        if name not in functions and name not in (pin, partner):
            raise ThruvoError(f"{where}: levels names {name}, which is no pin of {cell}")
        low, high = (volts(text, 1.0, f"levels.{name}") for text in pair)
        if not low < high:
            raise ThruvoError(f"{where}: levels.{name} of {cell} is [low, high], with high above low")
    if partner and not (pin in levels and partner in levels):
        missing = " and ".join(name for name in (pin, partner) if name not in levels)
        raise ThruvoError(f"{where}: legal pairs {pin} with {partner}, a CML input pair, and levels has no {missing}")
    outputs = [name for name in levels if name in functions]
    if outputs and len(outputs) != len(functions):
        raise ThruvoError(f"{cell} has CML and CMOS outputs together, which the characteriser does not take yet")
    for port, value in entry.get("bias", {}).items():
        if port in functions or port in (pin, partner) or port in SUPPLIES:
            raise ThruvoError(f"{where}: bias names {port}, which is a signal or supply of {cell}")
        if value != "open":
            volts(value, 1.0, f"bias.{port}")

    # a differential output pair switches in opposite senses
    for output in functions:
        other = f"{output}_N"
        if other in functions:
            tree, inverse = parse(functions[output]), parse(functions[other])
            if any(evaluate(tree, {pin: level}) == evaluate(inverse, {pin: level}) for level in (0, 1)):
                raise ThruvoError(f"{cell}: {output} = {functions[output]} and {other} = {functions[other]} "
                                  "are a pair and must be each other's inverse")

    arcs = {output: arcs_of(function, pin) for output, function in functions.items()}
    return Setup(cell, pin, dict(functions), arcs, entry.get("bias", {}), entry.get("fixture", ""), levels,
                 partner, entry.get("legal", ""))


def pair_of(cell, pin, functions, legal, where):
    """The complement that legal pairs the input with, or "" without legal.

    The characteriser takes one pair that switches together, in opposite senses: legal
    must allow exactly the two vectors where the pin and its complement differ.
    """
    if not legal:
        return ""
    found = names_in(parse(legal))
    others = [name for name in found if name != pin]
    if pin not in found or len(others) != 1:
        raise ThruvoError(f"{where}: legal of {cell} is {legal!r}; the characteriser takes one pair, "
                          f"{pin} and its complement, such as \"{pin} ^ {pin}_N\"")
    partner = others[0]
    if partner in functions or partner in SUPPLIES:
        raise ThruvoError(f"{where}: legal of {cell} pairs {pin} with {partner}, which is no input")
    allowed = [(a, b) for a in (0, 1) for b in (0, 1) if evaluate(parse(legal), {pin: a, partner: b})]
    if allowed != [(0, 1), (1, 0)]:
        shown = ", ".join(f"{pin}={a} {partner}={b}" for a, b in allowed) or "no vector"
        raise ThruvoError(f"{where}: legal of {cell} is {legal!r}, which allows {shown}; a pair switches "
                          f"together, so {pin} ^ {partner} is the one form taken")
    return partner


def grid_of(setup):
    """The slew and load axes of the cell's tables."""
    if setup.cell in CELL_GRIDS:
        return CELL_GRIDS[setup.cell]
    if setup.cml:
        return CML_SLEWS_NS, CML_LOADS_PF
    if setup.cml_inputs:
        return CML_INPUT_SLEWS_NS, CML_INPUT_LOADS_PF
    return SLEWS_NS, LOADS_PF


def schematic_cells(names):
    """Cell names for a run on the schematic, which needs no layout; core is every drawn cell."""
    picked = []
    for name in names:
        if name == "core":
            picked += expand([name])
        elif name not in CELLS:
            raise ThruvoError(f"unknown cell {name!r}; cells: {', '.join(CELLS)}")
        else:
            picked.append(name)
    return picked


def netlist_of(cell, kit_cell=None, schematic=False):
    """The netlist that signoff extract wrote for the cell or the kit cell, or the cell's CDL."""
    if schematic:
        if kit_cell:
            raise ThruvoError("--against characterises the kit cell's extracted layout, not a schematic")
        path = ROOT / "cells" / cell / f"{cell}.cdl"
        if not path.is_file():
            raise ThruvoError(f"{relative(path)} not found")
        return path
    name = kit_cell or cell
    path = EXTRACTED / f"{name}.spice"
    if not path.is_file():
        raise ThruvoError(f"{relative(path)} not found; `signoff extract signoff/central.toml {name}` makes it")
    return path


def included(netlist, schematic, fixture=""):
    """The netlists a deck includes: the cell's, on a schematic the CDL of each cell of ours
    that it calls, since the netlist of signoff extract is flat and a CDL is not, and the
    netlist of the same kind of each cell of ours that the fixture places."""
    found = [netlist]
    if schematic:
        for other in cells_used(Path(netlist).read_text(errors="replace")):
            path = ROOT / "cells" / other / f"{other}.cdl"
            if not path.is_file():
                raise ThruvoError(f"{relative(netlist)} calls {other}, and {relative(path)} is not found")
            found.append(path)

    # the fixture's cells, cmlbias among them
    for other in cells_used(fixture):
        path = netlist_of(other, schematic=schematic)
        if path not in found:
            found.append(path)
    return found


def instance(cell, netlist, nodes):
    """The instance line of the cell, its ports taken by name from the netlist."""
    ports = subckt_ports(netlist, cell)
    missing = [port for port in ports if port not in nodes]
    if missing:
        raise ThruvoError(f"{cell} in {relative(netlist)} has ports {' '.join(missing)} that the bench does not drive; "
                          "a port that is no signal needs a bias in the cell's [[cell]] entry")
    return f"xdut {' '.join(nodes[port] for port in ports)} {cell}"


def edge_times(slew, load, step_share=STEP_SHARE, settle=(SETTLE_FLOOR, SETTLE_OHMS, SETTLE_SELF),
               most=STEP_MOST):
    """Start of the first ramp, the ramp time, the window length and the largest step."""
    ramp = timing.ramp_time(slew)
    floor, ohms, own = settle
    length = ramp + floor + ohms * (load + own)
    step = max(ramp, STEP_OHMS * (load + SETTLE_SELF)) * step_share
    step = min(most, step)
    return SETTLE_FLOOR / 4, ramp, length, step


def supply_node(setup):
    """The node of the cell's VDD. With a fixture it is the cell's own, so that its current
    is the cell's alone, and the fixture's VDD has a source of its own."""
    return "vdd_cell" if setup.fixture else "vdd"


def wave_columns(setup):
    """The columns of a timing run's wave file; a CML pair's complement comes last."""
    pin = setup.pin.lower()
    outputs = [f"v({output.lower()})" for output in setup.outputs]
    columns = ["time", f"v({pin})", *outputs, f"v({supply_node(setup)})", "i(vvdd)", f"i(v{pin})"]
    if setup.partner:
        columns += [f"v({setup.partner.lower()})", f"i(v{setup.partner.lower()})"]
    return columns


def fixture(setup, netlist, drive, name=None, partner_drive=None):
    """The cell on its supplies and bias with its input on a source whose value is drive,
    its complement (of a CML pair) on one whose value is partner_drive, and the entry's
    fixture around it."""
    vdd = supply_node(setup)
    nodes = {setup.pin: setup.pin.lower(), "VDD": vdd, "VSS": "vss"}
    nodes.update({output: output.lower() for output in setup.outputs})
    nodes.update({port: port.lower() for port in setup.bias})
    if setup.partner:
        nodes[setup.partner] = setup.partner.lower()
    lines = [instance(name or setup.cell, netlist, nodes), f"vvdd {vdd} 0 {{vdd}}", "vvss vss 0 0",
             f"v{setup.pin.lower()} {setup.pin.lower()} 0 {drive}"]
    if setup.partner:
        if partner_drive is None:
            raise ThruvoError(f"{setup.cell}: {setup.partner} pairs with {setup.pin} and has no drive")
        lines.append(f"v{setup.partner.lower()} {setup.partner.lower()} 0 {partner_drive}")
    # a bias voltage may be arithmetic on vdd, which ngspice evaluates
    for port, value in setup.bias.items():
        if value != "open":
            lines.append(f"v{port.lower()} {port.lower()} 0 {{{value}}}")
    if setup.fixture:
        lines += ["vfixture vdd 0 {vdd}", *setup.fixture.splitlines()]
    return lines


def ramps(setup, pin, rising_first, first, second, ramp):
    """The PWL source of an input that switches at first and back at second, each a
    straight ramp over ramp between its drive levels, as sign-off drives an input."""
    low, high = setup.drive_text(pin, False), setup.drive_text(pin, True)
    return f"pwl({breakpoints(rising_first, first, second, ramp, low, high)})"


def ramp_values(setup, pin, rising_first, first, second, ramp, vdd):
    """The breakpoints of ramps() with the levels as numbers at vdd, for alter."""
    low, high = setup.drive(pin, vdd)
    return breakpoints(rising_first, first, second, ramp, repr(low), repr(high))


def breakpoints(rising_first, first, second, ramp, low, high):
    start, other = (low, high) if rising_first else (high, low)
    return (f"0 {start} {first:.6e} {start} {first + ramp:.6e} {other} "
            f"{second:.6e} {other} {second + ramp:.6e} {start}")


def settle_of(setup):
    """The floor, resistance and own capacitance of each edge's window."""
    if setup.cell in CELL_SETTLES:
        return CELL_SETTLES[setup.cell]
    if setup.cml:
        return CML_SETTLE
    if setup.cml_inputs:
        return CML_INPUT_SETTLE
    return SETTLE_FLOOR, SETTLE_OHMS, SETTLE_SELF


def point_times(setup, slew, load, step_share=STEP_SHARE, window=1.0):
    """First edge, ramp, second edge, stop and largest step of one grid point, in s."""
    floor, ohms, own = settle_of(setup)
    most = CML_STEP_MOST if setup.cml else STEP_MOST
    first, ramp, length, step = edge_times(slew, load, step_share, (floor * window, ohms, own), most)
    if setup.cell in OUTPUT_STEP_MOST:
        step = min(OUTPUT_STEP_MOST[setup.cell], step_share * STEP_OHMS * (load + SETTLE_SELF))
    step = float(f"{step:.4e}")
    second = first + length

    # Stop on a whole number of largest steps, as tran_line prints them: ngspice can fail
    # with a timestep too small on the last step of a run that stops a sliver past one.
    stop = math.ceil((second + length) / step - 1e-6) * step
    return first, ramp, second, stop, step


def tran_line(step, stop):
    return f"tran {step:.4e} {stop:.10e} 0 {step:.4e}"


def wrdata_line(setup, wave=WAVE):
    return f"wrdata {wave} " + " ".join(wave_columns(setup)[1:])


def timing_circuit(setup, netlist, slew, load, step_share=STEP_SHARE, name=None, window=1.0):
    """The circuit lines of one grid point, its windows (first, second, stop) and its largest step."""
    first, ramp, second, stop, step = point_times(setup, slew, load, step_share, window)

    # both states legal, the complement switching the other way
    setup.vector("low")
    setup.vector("high")
    drive = ramps(setup, setup.pin, True, first, second, ramp)
    partner = ramps(setup, setup.partner, False, first, second, ramp) if setup.partner else None
    loads = [f"cload_{output.lower()} {output.lower()} 0 {load:.6e}" for output in setup.outputs]
    return fixture(setup, netlist, drive, name, partner) + loads, (first, second, stop), step


def timing_body(setup, netlist, slew, load, step_share=STEP_SHARE, name=None, window=1.0):
    """A deck body: the input rises and falls back, each output loaded by load.

    A CML pair's complement falls and rises back at the same times. slew and load are
    in s and F. window multiplies the floor of each edge's window, for the window study.
    """
    lines, windows, step = timing_circuit(setup, netlist, slew, load, step_share, name, window)
    return "\n".join(lines + [".control", *WAVE_SETTINGS, tran_line(step, windows[2]), wrdata_line(setup),
                              ".endc", ".end"]) + "\n", windows


def session_body(setup, netlist, points, vdd, step_share=STEP_SHARE, name=None, window=1.0):
    """A deck body that runs several grid points in one ngspice session, and their windows.

    points are (slew in s, load in F, wave file). The first point's circuit is the deck's.
    Each further point alters the input sources and loads to its own before its tran, so
    the models and netlists load once. The drive levels go to alter as numbers, since
    alter takes no expression of vdd. Each point starts with a marker line in the log,
    and destroy all drops its vectors once written, so a session holds one point's at a time.
    """
    (slew, load, _), *_ = points
    lines, _, _ = timing_circuit(setup, netlist, slew, load, step_share, name, window)
    control = [".control", *WAVE_SETTINGS]
    windows = []
    for index, (slew, load, wave) in enumerate(points):
        first, ramp, second, stop, step = point_times(setup, slew, load, step_share, window)
        control.append(f"echo {SESSION_MARK} {index}")
        if index:
            control.append(f"alter @v{setup.pin.lower()}[pwl] = "
                           f"[ {ramp_values(setup, setup.pin, True, first, second, ramp, vdd)} ]")
            if setup.partner:
                control.append(f"alter @v{setup.partner.lower()}[pwl] = "
                               f"[ {ramp_values(setup, setup.partner, False, first, second, ramp, vdd)} ]")
            control += [f"alter cload_{output.lower()} = {load:.6e}" for output in setup.outputs]
        control += [tran_line(step, stop), wrdata_line(setup, wave), "destroy all"]
        windows.append((first, second, stop))
    return "\n".join(lines + control + [".endc", ".end"]) + "\n", windows


def leakage_body(setup, netlist, high, name=None):
    """A DC deck: the supply current of the cell alone and each output's level."""
    levels = []
    for output in setup.outputs:
        levels += [f"let level_{output.lower()} = v({output.lower()})", f"print level_{output.lower()}"]
    vector = setup.vector("high" if high else "low")
    drives = [setup.drive_text(pin, vector[pin]) for pin in setup.inputs]
    return "\n".join(fixture(setup, netlist, drives[0], name, drives[1] if setup.partner else None) + [
        ".control",
        "set num_threads=1",
        "op",
        "let supply_current = i(vvdd)",
        "print supply_current",
        *levels,
        ".endc",
        ".end",
    ]) + "\n"


def check_levels(setup, rests, vdd):
    """Fail unless each output rests at the level of its function in each input state.

    rests maps the input's level ('low', 'high') to each output's volts.
    """
    for state, outputs in rests.items():
        for output in setup.outputs:
            expected = evaluate(parse(setup.functions[output]), {setup.pin: state == "high"})
            low, high = setup.bounds(output, vdd)
            found = outputs[output]
            if (found > low) if not expected else (found < high):
                kind = "CML" if output in setup.levels else "CMOS"
                bound = f"at most {low:.6g}" if not expected else f"at least {high:.6g}"
                raise ThruvoError(f"{setup.cell}: with {setup.pin} {state}, {output} rests at {found:.6g} V, where a "
                                  f"{kind} {int(expected)} is {bound} V")


def drop_repeated_end(path):
    """Drop the last row of a wave file when it repeats the time of the row before.

    ngspice can write its last time point twice when a step lands on the stop time. A
    repeated time anywhere else is left for the reader to refuse.
    """
    path = Path(path)
    if not path.is_file():
        return
    text = path.read_text(errors="replace")
    lines = text.splitlines()
    if len(lines) > 3 and text.endswith("\n"):
        last, before = lines[-1].split(), lines[-2].split()
        if last and before and last[0] == before[0]:
            path.write_text("\n".join(lines[:-1]) + "\n")


def measure_outputs(folder, windows, load, setup, input_first, leakage, rests=None, wave=WAVE):
    """Delays, transitions, internal energies and pin charge of both edges of one run, by output.

    leakage maps the input's level ('low', 'high') to the cell's static power in W. rests,
    the outputs' DC levels by input level, is needed for CML outputs: their thresholds lie
    on the swing between the levels each edge starts and ends at, as sign-off takes them,
    and each edge must end settled at its DC level. Each edge's supply energy is shared
    equally among the outputs, which all switch on every edge of a one-input cell. A CML
    input pair's delays run from the time both inputs cross their thresholds, each at the
    middle of its own levels, and each input's charge is over its own swing.
    """
    columns = wave_columns(setup)
    data = read_wrdata(Path(folder) / wave, columns)
    supply_column = f"v({supply_node(setup)})"
    vdd = supply(data[supply_column], supply_column)
    time_axis = data["time"]
    pin, partner = setup.pin, setup.partner
    drive = setup.drive(pin, vdd)
    other = setup.drive(partner, vdd) if partner else None
    first, second, stop = windows

    # a tran that failed in a session leaves a wave cut short
    if abs(time_axis[-1] - stop) > STOP_TOLERANCE * stop:
        raise ThruvoError(f"{wave} ends at {time_axis[-1]:.6g} s, not at the stop time {stop:.6g} s; "
                          "the run stopped early")
    flip = {"rise": "fall", "fall": "rise"}
    found = {output: {} for output in setup.outputs}

    # each input at its levels: before the first edge, and at the end of each window
    inputs = [(pin, drive, input_first)] + ([(partner, other, flip[input_first])] if partner else [])
    for name, levels, sense in inputs:
        column = data[f"v({name.lower()})"]
        timing.driven(column[0], levels[sense == "fall"], levels, name, " at the start")
        for end, after in ((second, sense), (stop, flip[sense])):
            _, values = timing.window(time_axis, column, first, end)
            timing.driven(values[-1], levels[after == "rise"], levels, name, f" at {end * 1e12:.6g} ps")

    for start, end, input_sense in ((first, second, input_first), (second, stop, flip[input_first])):
        t, vin = timing.window(time_axis, data[f"v({pin.lower()})"], start, end)
        _, isupply = timing.window(time_axis, data["i(vvdd)"], start, end)
        _, idriver = timing.window(time_axis, data[f"i(v{pin.lower()})"], start, end)
        if partner:
            _, vpartner = timing.window(time_axis, data[f"v({partner.lower()})"], start, end)
            _, ipartner = timing.window(time_axis, data[f"i(v{partner.lower()})"], start, end)
            timing.pair_crossing(t, vin, drive, input_sense, vpartner, other, pin, partner)
        before, after = ("low", "high") if input_sense == "rise" else ("high", "low")
        for output in setup.outputs:
            arc = setup.arcs[output]
            output_sense = arc["on_rise"] if input_sense == "rise" else flip[arc["on_rise"]]
            _, vout = timing.window(time_axis, data[f"v({output.lower()})"], start, end)
            what = output if len(setup.outputs) > 1 else "the output"
            if output in setup.levels:
                if rests is None:
                    raise ThruvoError(f"the CML output {output} is measured against its DC levels, and none were given")
                rails = timing.cml_rails(vout[0], vout[-1], setup.bounds(output, vdd), output_sense, what)
                delay, transition, t_switch = timing.edge_timing(t, vin, vout, vdd, input_sense, output_sense,
                                                                 rails, what, drive)
                timing.settled_at(vout, rests[after][output], rails, output_sense, what)
            else:
                delay, transition, t_switch = timing.edge_timing(t, vin, vout, vdd, input_sense, output_sense,
                                                                 drive=drive)
                timing.settled(vout, vdd, output_sense)
            energy = timing.internal_energy(
                t, isupply, vdd, load * 1e-12, output_sense, leakage[before], leakage[after], t_switch,
                share=len(setup.outputs),
            )
            swing = drive[1] - drive[0]
            found[output][output_sense] = {
                "delay_ns": delay * 1e9,
                "transition_ns": transition * 1e9,
                "energy_pj": energy * 1e12,
                f"{input_sense}_capacitance_pf": timing.pin_capacitance(t, idriver, swing, input_sense) * 1e12,
            }
            if partner:
                found[output][output_sense]["partner_capacitance_pf"] = timing.pin_capacitance(
                    t, ipartner, other[1] - other[0], flip[input_sense]) * 1e12
    return found


def measure_point(folder, windows, load, input_first, output_first, leakage):
    """Delays, transitions, internal energies and pin charge of both edges of one run.

    leakage maps the input's level ('low', 'high') to the cell's static power in W.
    """
    function = "A" if input_first == output_first else "!A"
    setup = Setup("cell", "A", {"Y": function}, {"Y": arcs_of(function, "A")})
    return measure_outputs(folder, windows, load, setup, input_first, leakage)["Y"]


def point_steps(setup, slew, load, step_share=STEP_SHARE, window=1.0):
    """The least number of time steps of one grid point's tran: its stop over its largest step."""
    _, _, _, stop, step = point_times(setup, slew, load, step_share, window)
    return stop / step


def sessions(points, cost, count=None):
    """Grid points (corner, slew index, load index) in sessions, the costliest first.

    A session holds consecutive loads of one slew at one corner, at most SESSION_POINTS of
    them, and fewer where the grid would give under SESSIONS_PER_WORKER sessions to each
    of count workers (nproc by default). Costliest first, so that the last to finish is short.
    """
    count = count or workers()
    size = max(1, min(SESSION_POINTS, len(points) // (SESSIONS_PER_WORKER * count)))
    groups = {}
    for point in points:
        groups.setdefault(point[:2], []).append(point)
    found = []
    for group in groups.values():
        parts = -(-len(group) // size)
        cuts = [round(part * len(group) / parts) for part in range(parts + 1)]
        found += [group[low:high] for low, high in zip(cuts, cuts[1:])]
    return sorted(found, key=lambda session: sum(cost(point) for point in session), reverse=True)


def failed_point(folder, runs):
    """The grid point that a failed session names: the one whose part of the log holds an
    error, else the first without its wave file (a crash), else the whole session."""
    log = Path(folder) / "ngspice.log"
    text = log.read_text(errors="replace") if log.is_file() else ""
    index = None
    for line in text.splitlines():
        fields = line.split()
        if line.startswith(SESSION_MARK) and fields[-1].isdigit():
            index = int(fields[-1])
        elif index is not None and index < len(runs) and (CONVERGENCE.search(line) or ERROR.search(line)):
            return point_name(runs[index])
    for run in runs:
        if not (Path(folder) / run[2]).is_file():
            return point_name(run)
    return f"slew {runs[0][0]} ns, loads {runs[0][1]} to {runs[-1][1]} pF"


def point_name(run):
    slew, load, wave = run[:3]
    return f"{wave}, slew {slew} ns, load {load} pF"


def measure_session(folder, runs, setup, leakage, rests):
    """Each grid point of one session measured from its own wave file, in order.

    runs are (slew in ns, load in pF, wave file, windows). A missing, garbled or short
    wave file fails with the point named.
    """
    found = []
    for slew, load, wave, windows in runs:
        drop_repeated_end(Path(folder) / wave)
        try:
            found.append(measure_outputs(folder, windows, load, setup, "rise", leakage, rests, wave))
        except ThruvoError as error:
            raise ThruvoError(f"{relative(folder)}, {point_name((slew, load, wave))}: {error}") from None
    return found


def step_share_of(cell):
    """The share of the slower of ramp and time constant that bounds the cell's time step."""
    return CELL_STEP_SHARES.get(cell, STEP_SHARE)


def characterise(cell, corners, kit_cell=None, out=None, slews=None, loads=None, step_share=None,
                 schematic=False, window=1.0):
    """Tables, pin capacitance and leakage of each arc at each corner; JSON per corner.

    With kit_cell, the kit's standard cell of the same function is characterised on our
    benches in place of ours, from its layout as signoff extract wrote it. With schematic,
    the cell's CDL stands in for its extracted netlist.
    """
    setup = cell_setup(cell)
    pin = setup.pin
    if step_share is None:
        step_share = STEP_SHARE if kit_cell else step_share_of(cell)
    grid_slews, grid_loads = grid_of(setup)
    slews = grid_slews if slews is None else slews
    loads = grid_loads if loads is None else loads
    if CAPACITANCE_POINT[0] not in slews or CAPACITANCE_POINT[1] not in loads:
        raise ThruvoError(f"the grid lacks the capacitance point, slew {CAPACITANCE_POINT[0]} ns and load "
                          f"{CAPACITANCE_POINT[1]} pF")
    name = kit_cell or cell
    netlist = netlist_of(cell, kit_cell, schematic)
    netlists = included(netlist, schematic, setup.fixture)
    top = Path(out or CHARACTERISED) / name
    started = time.monotonic()
    cpu_before = children_cpu()
    label = "_".join(setup.outputs)

    # leakage first, since the edge energies take it off
    leakage_jobs = [(corner, level) for corner in corners for level in ("low", "high")]

    def leak(job):
        corner, level = job
        folder = top / corner.name / f"leakage_{pin}_{level}"
        log = run_deck(folder, f"{name} leakage, {pin} {level}, at {corner.name}; written by thruvo characterise",
                       corner, netlists, leakage_body(setup, netlist, level == "high", name))
        figures = dict(parse_figures(log, relative(folder / "ngspice.log")))
        wanted = ["supply_current"] + [f"level_{output.lower()}" for output in setup.outputs]
        for key in wanted:
            if key not in figures:
                raise ThruvoError(f"no {key} in {relative(folder / 'ngspice.log')}")
        rest = {output: figures[f"level_{output.lower()}"] for output in setup.outputs}
        return timing.leakage_power(figures["supply_current"], corner.vdd), rest

    found = dict(zip(leakage_jobs, run_all(leak, leakage_jobs)))
    leakages = {job: power for job, (power, _) in found.items()}
    rests = {}
    for corner in corners:
        rests[corner] = {level: found[(corner, level)][1] for level in ("low", "high")}
        check_levels(setup, rests[corner], corner.vdd)

    # grid points in sessions, each grid point's input rising and falling back
    points = [(corner, i, j) for corner in corners for i in range(len(slews)) for j in range(len(loads))]
    jobs = sessions(points, lambda job: point_steps(setup, slews[job[1]] * 1e-9, loads[job[2]] * 1e-12,
                                                    step_share, window))

    def session(job):
        corner = job[0][0]
        i, first_load, last_load = job[0][1], job[0][2], job[-1][2]
        folder = top / corner.name / f"{pin}_{label}_{i}_{first_load}_to_{last_load}"
        runs = [(slews[i], loads[j], f"wave_{i}_{j}.txt") for _, _, j in job]
        body, windows = session_body(setup, netlist, [(slew * 1e-9, load * 1e-12, wave) for slew, load, wave in runs],
                                     corner.vdd, step_share, name, window)
        try:
            run_deck(folder, f"{name} {pin} to {' and '.join(setup.outputs)}, slew {slews[i]} ns, loads "
                     f"{loads[first_load]} to {loads[last_load]} pF, at {corner.name}; written by thruvo characterise",
                     corner, netlists, body)
        except ThruvoError as error:
            raise ThruvoError(f"{relative(folder)}, {failed_point(folder, runs)}: {error}") from None
        levels = {level: leakages[(corner, level)] for level in ("low", "high")}
        found = measure_session(folder, [run + (times,) for run, times in zip(runs, windows)], setup, levels,
                                rests[corner])
        return dict(zip(job, found))

    measured = {}
    for found in run_all(session, jobs):
        measured.update(found)
    written = []
    for corner in corners:
        arcs = []
        for output in setup.outputs:
            tables = {key: [[None] * len(loads) for _ in slews] for key in ARC_TABLES}
            for i in range(len(slews)):
                for j in range(len(loads)):
                    edges = measured[(corner, i, j)][output]
                    for sense in ("rise", "fall"):
                        tables[f"cell_{sense}"][i][j] = edges[sense]["delay_ns"]
                        tables[f"{sense}_transition"][i][j] = edges[sense]["transition_ns"]
                        tables[f"{sense}_power"][i][j] = edges[sense]["energy_pj"]
            arcs.append({"related_pin": pin, "pin": output, "timing_sense": setup.arcs[output]["sense"], **tables})

            # the complement's arc: the same edges, of the other sense
            if setup.partner:
                sense = "negative_unate" if setup.arcs[output]["sense"] == "positive_unate" else "positive_unate"
                arcs.append({"related_pin": setup.partner, "pin": output, "timing_sense": sense, **tables})
        # each input's charge on both edges; a complement moves the other way
        reference = measured[(corner, slews.index(CAPACITANCE_POINT[0]), loads.index(CAPACITANCE_POINT[1]))]
        capacitance = {input_pin: {} for input_pin in setup.inputs}
        flip = {"rise": "fall", "fall": "rise"}
        for edge in reference[setup.outputs[0]].values():
            for sense in ("rise", "fall"):
                if f"{sense}_capacitance_pf" in edge:
                    capacitance[pin][sense] = edge[f"{sense}_capacitance_pf"]
                    if setup.partner:
                        capacitance[setup.partner][flip[sense]] = edge["partner_capacitance_pf"]
        pins = {}
        for input_pin in setup.inputs:
            pins[input_pin] = {"direction": "input", "rise_capacitance_pf": capacitance[input_pin]["rise"],
                               "fall_capacitance_pf": capacitance[input_pin]["fall"]}
            if input_pin in setup.levels:
                pins[input_pin]["levels_v"] = list(setup.drive(input_pin, corner.vdd))
        for output, function in setup.functions.items():
            pins[output] = {"direction": "output", "function": function}
            if output in setup.levels:
                pins[output]["levels_v"] = list(setup.bounds(output, corner.vdd))
        for port, value in setup.bias.items():
            pins[port] = {"direction": "input", "bias": value}
        result = {
            "cell": name,
            "corner": corner.name,
            "vdd": corner.vdd,
            "temp": corner.temp,
            "netlist": str(relative(netlist)),
            "slews_ns": list(slews),
            "loads_pf": list(loads),
            "pins": pins,
            "arcs": arcs,
            "leakage_pw": [
                {"when": when(setup, level), "value": leakages[(corner, level)] * 1e12} for level in ("high", "low")
            ],
        }
        path = top / f"{corner.name}.json"
        path.write_text(json.dumps(result, indent=1) + "\n")
        written.append(path)

    wall = time.monotonic() - started
    cpu = children_cpu() - cpu_before
    runs = len(leakage_jobs) + len(jobs)
    print(f"characterise {name}: {runs} ngspice runs ({len(points)} grid points in {len(jobs)} sessions) on "
          f"{workers()} workers, "
          f"{wall / 60:.2f} wall minutes, {cpu / 60:.2f} CPU minutes")
    return written, wall, cpu


def when(setup, level):
    """The Liberty condition of the input state: A or !A, and with a pair A&!A_N or !A&A_N."""
    vector = setup.vector(level)
    return "&".join(name if value else f"!{name}" for name, value in vector.items())


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_all(work, jobs):
    """work(job) for every job on the workers, results in job order; any failure fails all."""
    def guarded(job):
        try:
            return work(job), None
        except ThruvoError as error:
            return None, str(error)

    with ThreadPoolExecutor(max_workers=max(1, min(workers(), len(jobs)))) as pool:
        results = list(pool.map(guarded, jobs))
    errors = [error for _, error in results if error]
    if errors:
        shown = "\n  ".join(errors[:5])
        more = f"\n  and {len(errors) - 5} more" if len(errors) > 5 else ""
        raise ThruvoError(f"{len(errors)} of {len(jobs)} runs failed:\n  {shown}{more}")
    return [value for value, _ in results]


def load(path):
    """A characterisation written by characterise, checked for its keys."""
    text = read_text(relative(path), "; `thruvo characterise` writes it")
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise ThruvoError(f"{relative(path)} does not parse: {error}") from None
    if not isinstance(data, dict):
        raise ThruvoError(f"{relative(path)} holds no characterisation")
    for key in ("cell", "corner", "vdd", "temp", "slews_ns", "loads_pf", "pins", "arcs", "leakage_pw"):
        if key not in data:
            raise ThruvoError(f"{relative(path)} has no {key}")
    for arc in data["arcs"]:
        for key in ("related_pin", "pin", "timing_sense", *ARC_TABLES):
            if not isinstance(arc, dict) or key not in arc:
                raise ThruvoError(f"{relative(path)} has an arc without {key}")
    return data


def over_budget(wall, cpu):
    """The stage's time against the architecture's characterisation row, in one line."""
    verdict = "within" if cpu <= BUDGET_CPU_MINUTES * 60 and wall <= BUDGET_WALL_MINUTES * 60 else "OVER"
    return (f"characterisation: {wall / 60:.2f} wall minutes, {cpu / 60:.2f} CPU minutes on {workers()} workers, "
            f"{verdict} the budget of {BUDGET_WALL_MINUTES} wall and {BUDGET_CPU_MINUTES} CPU minutes")


def library_cells(config=None):
    """Drawn cells with logic, of one configuration's library where config is given."""
    listed = configs.library_cells(config) if config else None
    return [cell for cell in FUNCTIONS if is_built(cell) and (listed is None or cell in listed)]


def library_file(corner, config):
    """The built Liberty file of a configuration at a corner."""
    return liberty.BUILT / f"{liberty.library_name(corner, configs.library_prefix(config))}.lib"


def write_libraries(corners):
    """build/lib: one Liberty file a configuration and corner from the characterisation of
    every drawn cell of its library."""
    written = []
    for config in configs.CONFIGS:
        cells = library_cells(config)
        if not cells:
            continue
        areas = {cell: liberty.area(ROOT / "build" / "lef" / f"{cell}.lef", cell) for cell in cells}
        for corner in corners:
            data = [load(CHARACTERISED / cell / f"{corner.name}.json") for cell in cells]
            for found in data:
                wanted = relative(EXTRACTED / f"{found['cell']}.spice")
                if found.get("netlist") != str(wanted):
                    raise ThruvoError(f"{found['cell']} at {corner.name} was characterised on {found.get('netlist')}, "
                                      f"not on {wanted}; build/lib takes extracted netlists only")
            written.append(liberty.write(corner, data, areas, grid=(SLEWS_NS, LOADS_PF),
                                         prefix=configs.library_prefix(config)))
    return written


def write_against(kit_cell, corners):
    """build/against: Liberty of the kit cell as our benches characterised it, for comparison only."""
    area = liberty.area(kit_path(*KIT_LEF), kit_cell)
    written = []
    for corner in corners:
        data = load(CHARACTERISED / kit_cell / f"{corner.name}.json")
        written.append(liberty.write(corner, [data], {kit_cell: area}, folder=AGAINST,
                                     generator=f"thruvo liberty --against {kit_cell} (thruvo/liberty.py)",
                                     prefix=f"against_{kit_cell}"))
    return written


def write_models(cells):
    """build/verilog: each cell's model with the specify block from its configuration's built
    typical library, and central's for the reference cells that a core cell's lacks."""
    everything = kit.corners()
    typical = [corner for corner in everything.values() if corner.process == "tt"]
    if len(typical) != 1:
        raise ThruvoError(f"{len(typical)} typical corners in the locked limits, not 1")
    central = configs.CONFIGS[0]
    written = []
    for cell in cells:
        config = configs.config_of(cell)
        libraries = [library_file(corner, config) for corner in everything.values()]
        reference = library_file(typical[0], central)
        for path in libraries + [reference]:
            if not path.is_file():
                raise ThruvoError(f"{relative(path)} not found; `thruvo liberty` writes it")
        setup = cell_setup(cell)
        written.append(specify.write(cell, library_file(typical[0], config), libraries, cml=setup.cml,
                                     cml_inputs=setup.inputs if setup.cml_inputs else (),
                                     reference=None if config == central else reference))
    return written
