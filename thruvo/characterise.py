import json
import resource
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from thruvo import kit, liberty, specify, timing
from thruvo.cells import is_built
from thruvo.errors import ThruvoError
from thruvo.kit import ROOT, kit_path
from thruvo.logic import arcs_of, inputs_of
from thruvo.measure import read_wrdata, supply
from thruvo.sim import EXTRACTED, parse_figures, relative, run_deck, subckt_ports
from thruvo.tools import read_text, workers

CHARACTERISED = ROOT / "build" / "characterise"
AGAINST = ROOT / "build" / "against"
KIT_LEF = ("libs.ref", "sg13g2_stdcell", "lef", "sg13g2_stdcell.lef")

# Output functions in Liberty syntax, by cell and output pin
FUNCTIONS = {
    "inv_ref": {"Y": "!A"},
}

# Table grid: input transition in ns, output load in pF. The slew axis is dense at
# the fast end, where delay bends most against input slew.
SLEWS_NS = (0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28)
LOADS_PF = (0.0005, 0.002, 0.005, 0.01, 0.02, 0.04, 0.08, 0.16)

# Pin capacitance is taken at this grid point, slew in ns and load in pF
CAPACITANCE_POINT = (0.08, 0.01)

# Edge window: the ramp, then at least this long, plus SETTLE_OHMS times the load
SETTLE_FLOOR = 200e-12
SETTLE_OHMS = 60e3
SETTLE_SELF = 5e-15

# Largest time step: a share of the slower of ramp and output time constant
STEP_SHARE = 1 / 50
STEP_MOST = 2e-12
STEP_OHMS = 3e3

# Budget of the characterisation stage, architecture CI and budgets table
BUDGET_CPU_MINUTES = 10
BUDGET_WALL_MINUTES = 5

ARC_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")

WAVE = "wave.txt"
WAVE_COLUMNS = ["time", "v(a)", "v(y)", "v(vdd)", "i(vvdd)", "i(va)"]


def netlist_of(cell, kit_cell=None):
    """The netlist that signoff extract wrote for the cell, or for the kit cell."""
    name = kit_cell or cell
    path = EXTRACTED / f"{name}.spice"
    if not path.is_file():
        raise ThruvoError(f"{relative(path)} not found; `signoff extract signoff/central.toml {name}` makes it")
    return path


def instance(cell, netlist, nodes):
    """The instance line of the cell, its ports taken by name from the netlist."""
    ports = subckt_ports(netlist, cell)
    missing = [port for port in ports if port not in nodes]
    if missing:
        raise ThruvoError(f"{cell} in {relative(netlist)} has ports {' '.join(missing)} that the bench does not drive")
    return f"xdut {' '.join(nodes[port] for port in ports)} {cell}"


def edge_times(slew, load, step_share=STEP_SHARE):
    """Start of the first ramp, the ramp time, the window length and the largest step."""
    ramp = timing.ramp_time(slew)
    length = ramp + SETTLE_FLOOR + SETTLE_OHMS * (load + SETTLE_SELF)
    step = max(ramp, STEP_OHMS * (load + SETTLE_SELF)) * step_share
    step = min(STEP_MOST, step)
    return SETTLE_FLOOR / 4, ramp, length, step


def fixture(cell, netlist, pin, output, drive):
    """The cell on its supplies with its input on the source va, whose value is drive."""
    nodes = {pin: "a", output: "y", "VDD": "vdd", "VSS": "vss"}
    return [instance(cell, netlist, nodes), "vvdd vdd 0 {vdd}", "vvss vss 0 0", f"va a 0 {drive}"]


def timing_body(cell, netlist, pin, output, slew, load, step_share=STEP_SHARE):
    """A deck body: the input rises and falls back, the output loaded by load.

    slew and load are in s and F.
    """
    first, ramp, length, step = edge_times(slew, load, step_share)
    second = first + length
    stop = second + length
    drive = f"pwl(0 0 {first:.6e} 0 {first + ramp:.6e} {{vdd}} {second:.6e} {{vdd}} {second + ramp:.6e} 0)"
    return "\n".join(fixture(cell, netlist, pin, output, drive) + [
        f"cload y 0 {load:.6e}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=12",
        f"tran {step:.4e} {stop:.6e} 0 {step:.4e}",
        f"wrdata {WAVE} " + " ".join(WAVE_COLUMNS[1:]),
        ".endc",
        ".end",
    ]) + "\n", (first, second, stop)


def leakage_body(cell, netlist, pin, output, high):
    return "\n".join(fixture(cell, netlist, pin, output, "{vdd}" if high else "0") + [
        ".control",
        "set num_threads=1",
        "op",
        "let supply_current = i(vvdd)",
        "print supply_current",
        ".endc",
        ".end",
    ]) + "\n"


def measure_point(folder, windows, load, input_first, output_first, leakage):
    """Delays, transitions, internal energies and pin charge of both edges of one run.

    leakage maps the input's level ('low', 'high') to the cell's static power in W.
    """
    data = read_wrdata(Path(folder) / WAVE, WAVE_COLUMNS)
    vdd = supply(data["v(vdd)"], "v(vdd)")
    time_axis = data["time"]
    first, second, stop = windows
    flip = {"rise": "fall", "fall": "rise"}
    edges = [(first, second, input_first, output_first), (second, stop, flip[input_first], flip[output_first])]
    found = {}
    for start, end, input_sense, output_sense in edges:
        t, vin = timing.window(time_axis, data["v(a)"], start, end)
        _, vout = timing.window(time_axis, data["v(y)"], start, end)
        _, isupply = timing.window(time_axis, data["i(vvdd)"], start, end)
        _, idriver = timing.window(time_axis, data["i(va)"], start, end)
        delay, transition, t_switch = timing.edge_timing(t, vin, vout, vdd, input_sense, output_sense)
        timing.settled(vout, vdd, output_sense)
        before, after = ("low", "high") if input_sense == "rise" else ("high", "low")
        energy = timing.internal_energy(
            t, isupply, vdd, load * 1e-12, output_sense, leakage[before], leakage[after], t_switch
        )
        found[output_sense] = {
            "delay_ns": delay * 1e9,
            "transition_ns": transition * 1e9,
            "energy_pj": energy * 1e12,
            f"{input_sense}_capacitance_pf": timing.pin_capacitance(t, idriver, vdd, input_sense) * 1e12,
        }
    return found


def characterise(cell, corners, kit_cell=None, out=None, slews=SLEWS_NS, loads=LOADS_PF, step_share=STEP_SHARE):
    """Tables, pin capacitance and leakage of each arc at each corner; JSON per corner.

    With kit_cell, the kit's standard cell of the same function is characterised on our
    benches in place of ours, from its layout as signoff extract wrote it.
    """
    if cell not in FUNCTIONS:
        raise ThruvoError(f"no function for {cell}; characterised cells: {', '.join(FUNCTIONS)}")
    functions = FUNCTIONS[cell]
    inputs = inputs_of(functions)
    if len(inputs) != 1 or len(functions) != 1:
        raise ThruvoError(f"{cell}: the characteriser takes one input and one output so far")
    (output, function), = functions.items()
    pin = inputs[0]
    arc = arcs_of(function, pin)
    if CAPACITANCE_POINT[0] not in slews or CAPACITANCE_POINT[1] not in loads:
        raise ThruvoError(f"the grid lacks the capacitance point, slew {CAPACITANCE_POINT[0]} ns and load "
                          f"{CAPACITANCE_POINT[1]} pF")
    name = kit_cell or cell
    netlist = netlist_of(cell, kit_cell)
    top = Path(out or CHARACTERISED) / name
    started = time.monotonic()
    cpu_before = children_cpu()

    # leakage first, since the edge energies take it off
    leakage_jobs = [(corner, level) for corner in corners for level in ("low", "high")]

    def leak(job):
        corner, level = job
        folder = top / corner.name / f"leakage_{pin}_{level}"
        log = run_deck(folder, f"{name} leakage, {pin} {level}, at {corner.name}; written by thruvo characterise",
                       corner, netlist, leakage_body(name, netlist, pin, output, level == "high"))
        figures = dict(parse_figures(log, relative(folder / "ngspice.log")))
        if "supply_current" not in figures:
            raise ThruvoError(f"no supply_current in {relative(folder / 'ngspice.log')}")
        return timing.leakage_power(figures["supply_current"], corner.vdd)

    leakages = dict(zip(leakage_jobs, run_all(leak, leakage_jobs)))

    # one run a grid point: the input rises and falls back
    points = [(corner, i, j) for corner in corners for i in range(len(slews)) for j in range(len(loads))]

    def point(job):
        corner, i, j = job
        slew, load = slews[i], loads[j]
        folder = top / corner.name / f"{pin}_{output}_{i}_{j}"
        body, windows = timing_body(name, netlist, pin, output, slew * 1e-9, load * 1e-12, step_share)
        run_deck(folder, f"{name} {pin} to {output}, slew {slew} ns, load {load} pF, at {corner.name}; "
                 "written by thruvo characterise", corner, netlist, body)
        levels = {level: leakages[(corner, level)] for level in ("low", "high")}
        return measure_point(folder, windows, load, "rise", arc["on_rise"], levels)

    measured = dict(zip(points, run_all(point, points)))
    written = []
    for corner in corners:
        tables = {key: [[None] * len(loads) for _ in slews] for key in ARC_TABLES}
        for i in range(len(slews)):
            for j in range(len(loads)):
                found = measured[(corner, i, j)]
                for sense in ("rise", "fall"):
                    tables[f"cell_{sense}"][i][j] = found[sense]["delay_ns"]
                    tables[f"{sense}_transition"][i][j] = found[sense]["transition_ns"]
                    tables[f"{sense}_power"][i][j] = found[sense]["energy_pj"]
        reference = measured[(corner, slews.index(CAPACITANCE_POINT[0]), loads.index(CAPACITANCE_POINT[1]))]
        capacitance = {}
        for edge in reference.values():
            for key, value in edge.items():
                if key.endswith("_capacitance_pf"):
                    capacitance[key.split("_")[0]] = value
        result = {
            "cell": name,
            "corner": corner.name,
            "vdd": corner.vdd,
            "temp": corner.temp,
            "netlist": str(relative(netlist)),
            "slews_ns": list(slews),
            "loads_pf": list(loads),
            "pins": {pin: {"direction": "input", "rise_capacitance_pf": capacitance["rise"],
                           "fall_capacitance_pf": capacitance["fall"]},
                     output: {"direction": "output", "function": function}},
            "arcs": [{"related_pin": pin, "pin": output, "timing_sense": arc["sense"], **tables}],
            "leakage_pw": [
                {"when": pin if level == "high" else f"!{pin}", "value": leakages[(corner, level)] * 1e12}
                for level in ("high", "low")
            ],
        }
        path = top / f"{corner.name}.json"
        path.write_text(json.dumps(result, indent=1) + "\n")
        written.append(path)

    wall = time.monotonic() - started
    cpu = children_cpu() - cpu_before
    runs = len(leakage_jobs) + len(points)
    print(f"characterise {name}: {runs} ngspice runs on {workers()} workers, "
          f"{wall / 60:.2f} wall minutes, {cpu / 60:.2f} CPU minutes")
    return written, wall, cpu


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


def library_cells():
    return [cell for cell in FUNCTIONS if is_built(cell)]


def write_libraries(corners):
    """build/lib: one Liberty file a corner from the characterisation of every drawn cell."""
    areas = {cell: liberty.area(ROOT / "build" / "lef" / f"{cell}.lef", cell) for cell in library_cells()}
    written = []
    for corner in corners:
        data = [load(CHARACTERISED / cell / f"{corner.name}.json") for cell in library_cells()]
        written.append(liberty.write(corner, data, areas))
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
    """build/verilog: each cell's model with the specify block from the built typical library."""
    everything = kit.corners()
    typical = [corner for corner in everything.values() if corner.process == "tt"]
    if len(typical) != 1:
        raise ThruvoError(f"{len(typical)} typical corners in the locked limits, not 1")
    libraries = [liberty.BUILT / f"{liberty.library_name(corner)}.lib" for corner in everything.values()]
    for path in libraries:
        if not path.is_file():
            raise ThruvoError(f"{relative(path)} not found; `thruvo liberty` writes it")
    typical_library = liberty.BUILT / f"{liberty.library_name(typical[0])}.lib"
    return [specify.write(cell, typical_library, libraries) for cell in cells]
