"""Gain-stage trials of cml2cmos_x2: each stage at each corner on tran.sp and rate.sp.

    taskset -c 6-7 python3 cells/cml2cmos_x2/trials/run.py [--stages g1,g2] [--corner tt,ss]
        [--netlist schematic|extracted]

A stage is a CDL in this folder, g1.cdl and on, each defining cml2cmos_x2. --netlist
extracted runs the cell's netlist of signoff extract in place of the stages. The source
cells are always their extracted netlists. --direct drops the shaping inv_ref, so that
the 20 ps edges drive the cmos2cml_x1 as in cmlbuf_x1's benches; its complement comes in
and its outputs are crossed. Runs go to build/trial/cml2cmos_x2/.
"""

import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

# this checkout's thruvo, not the one the installed command points to
sys.path.insert(0, str(Path(__file__).resolve().parents[3]))

from thruvo import measure, rate, sim
from thruvo.errors import ThruvoError
from thruvo.kit import ROOT, pick_corners
from thruvo.tools import workers

CELL = "cml2cmos_x2"
HERE = Path(__file__).resolve().parent
TOP = ROOT / "build" / "trial" / CELL
SOURCES = ("inv_ref", "cmos2cml_x1", "cmlbuf_x1", "cmlbias")
PROBES = "i(v.xdut.vup) i(v.xdut.vdown)"
COLUMNS = ["time", "v(a)", "v(a_n)", "v(xdut.mid)", "v(y)", "v(vdut)", "i(vdut)", "i(vsense)"]

# MID's edges are timed between these shares of its own settled swing
EDGE_LOW = 0.2
EDGE_HIGH = 0.8

# The cmlbuf_x1 source moves A and A_N together, but the state before an edge is read
# as long before it as a cmos2cml_x1 source needs
SETTLED = measure.CML_SOURCE_SETTLED


def joined(text):
    """Netlist lines with their + continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def probed(source, target):
    """The cell's netlist with a zero-volt source between MID and each MOS drain on it.

    PMOS drains feed vup sources and NMOS drains vdown sources, each into the MID node
    (or MID's piece in an extracted netlist) that the drain sat on. Returns the names.
    The gates on MID are left alone, so their charge counts as MID's capacitance.
    """
    lines = joined(Path(source).read_text())
    inside = False
    out, names = [], {"up": [], "down": []}
    for line in lines:
        fields = line.split()
        if len(fields) > 1 and fields[0].lower() == ".subckt":
            inside = fields[1].lower() == CELL
        elif inside and fields and fields[0].lower() == ".ends":
            inside = False
        elif inside and fields and fields[0][0] in "xX":
            # an extracted device may have its terminals on MID the other way round
            model = next((word for word in fields if re.fullmatch(r"sg13_lv_[np]mos", word)), None)
            ends = [index for index in (1, 3) if re.fullmatch(r"(?i)mid(__\w+)?", fields[index])]
            if ends and model is None:
                raise ThruvoError(f"{source}: {fields[0]} has a terminal on MID and is not a MOS")
            for index in ends:
                side = "up" if model.endswith("pmos") else "down"
                name = f"v{side}{len(names[side]) + 1}"
                names[side].append(name)
                out.append(f"{name} mid_{name} {fields[index]} 0")
                fields[index] = f"mid_{name}"
            line = " ".join(fields)
        out.append(line)
    if not names["down"]:
        raise ThruvoError(f"{source}: no MOS drain on MID")
    Path(target).write_text("\n".join(out) + "\n")
    return names


def deck(name):
    return (HERE / name).read_text().split("\n", 1)[1]


def netlists(dut):
    return [dut] + [sim.cell_netlist(cell, schematic=False) for cell in SOURCES]


def mean(time, values, start, end):
    inside = [(t, v) for t, v in zip(time, values) if start <= t <= end]
    if len(inside) < 2:
        raise ThruvoError(f"fewer than 2 samples between {start * 1e12:.1f} and {end * 1e12:.1f} ps")
    xs, ys = zip(*inside)
    return measure.integral(xs, ys) / (xs[-1] - xs[0])


def edge_window(time, mid, low, high, sense, after):
    """Start and end of MID's first edge of sense after time after, between its shares."""
    bottom = low + EDGE_LOW * (high - low)
    top = low + EDGE_HIGH * (high - low)
    first = [t for t, s in measure.crossings(time, mid, top if sense == "fall" else bottom) if s == sense and t > after]
    second = [t for t, s in measure.crossings(time, mid, bottom if sense == "fall" else top) if s == sense and t > after]
    if not first or not second:
        raise ThruvoError(f"MID makes no {sense} between its 20% and 80% after {after * 1e12:.0f} ps")
    return first[0], second[0]


def tran_figures(folder, names):
    probes = [f"i(v.xdut.{name})" for side in ("up", "down") for name in names[side]]
    data = measure.read_wrdata(folder / "tran.txt", COLUMNS + probes)
    time, mid, y = data["time"], data["v(xdut.mid)"], data["v(y)"]
    vdd = measure.supply(data["v(vdut)"], "v(vdut)")
    vin = [p - n for p, n in zip(data["v(a)"], data["v(a_n)"])]
    figures = dict(measure.mid_level_figures(time, vin, mid, vdd, SETTLED)[:2])
    measure.check_cmos_follows(time, vin, y, vdd, SETTLED)
    edges, times = measure.cml_settle_times(time, vin, vdd, 0.0, SETTLED)
    delays = measure.paired_delay_figures(edges, measure.crossings(time, y, vdd / 2), "output")
    figures["delay_rise_ps"], figures["delay_fall_ps"] = (value for _, value in delays)

    # MID's edges and the current into MID over each, from its drains
    high, low = (figures["mid_high_ratio"] * vdd, figures["mid_low_ratio"] * vdd)
    up = [sum(values) for values in zip(*(data[f"i(v.xdut.{name})"] for name in names["up"]))]
    down = [sum(values) for values in zip(*(data[f"i(v.xdut.{name})"] for name in names["down"]))]
    start, end = edge_window(time, mid, low, high, "fall", times[0])
    figures["mid_fall_ps"] = (end - start) * 1e12
    figures["fall_current_ua"] = -mean(time, [u + d for u, d in zip(up, down)], start, end) * 1e6
    figures["fall_pmos_ua"] = mean(time, up, start, end) * 1e6
    start, end = edge_window(time, mid, low, high, "rise", times[1])
    figures["mid_rise_ps"] = (end - start) * 1e12
    figures["rise_current_ua"] = mean(time, [u + d for u, d in zip(up, down)], start, end) * 1e6
    figures["rise_nmos_ua"] = -mean(time, down, start, end) * 1e6

    # supply current in each settled state, A low then A high
    supply = [-current for current in data["i(vdut)"]]
    figures["supply_a_low_ua"] = mean(time, supply, times[0] - measure.CML_STEADY_SPAN, times[0]) * 1e6
    figures["supply_a_high_ua"] = mean(time, supply, times[1] - measure.CML_STEADY_SPAN, times[1]) * 1e6

    # A's capacitance: the charge into A on each edge over A's own step
    charge = data["i(vsense)"]
    a = data["v(a)"]
    values = []
    for start, end in zip(times, times[1:]):
        step = measure.value_at(time, a, end) - measure.value_at(time, a, start)
        inside = [(t, i) for t, i in zip(time, charge) if start <= t <= end]
        values.append(measure.integral(*zip(*inside)) / step)
    figures["cin_a_ff"] = sum(values) / len(values) * 1e15
    return figures


def rate_figures(folder):
    verdicts, _ = rate.judge_run("cml2cmos_x2_rate", folder)
    figure, _ = rate.max_rate({verdict.rate: verdict.passed for verdict in verdicts})
    lines = rate.report(verdicts, rate.least_rate("cml2cmos_x2_rate", limits=ROOT / "signoff" / "core.limits.toml"))
    return figure, lines


# --direct: the pattern's complement straight into the cmos2cml_x1, its outputs crossed
SHAPED = ("xshape in ain vdd 0 inv_ref\n", "xsrc ain s s_n ")
DIRECT = ("", "xsrc in s_n s ")


def drive(text, direct):
    for old, new in zip(SHAPED, DIRECT if direct else SHAPED):
        if old not in text:
            raise ThruvoError(f"the trial deck has no line {old.strip()!r}")
        text = text.replace(old, new)
    return text


def run(stage, corner, netlist, direct=False, tran_only=False):
    name = stage if netlist == "schematic" else f"{stage}-extracted"
    folder = TOP / (f"{name}-direct" if direct else name) / corner.name
    source = HERE / f"{stage}.cdl" if netlist == "schematic" else sim.cell_netlist(CELL, schematic=False)
    folder.mkdir(parents=True, exist_ok=True)
    dut = folder / "dut-probed.spice"
    names = probed(source, dut)
    probes = " ".join(f"i(v.xdut.{name})" for side in ("up", "down") for name in names[side])
    title = f"{CELL} trial {stage} at {corner.name}, {netlist}; written by cells/cml2cmos_x2/trials/run.py"
    sim.run_deck(folder / "tran", title, corner, netlists(dut), drive(deck("tran.sp"), direct).replace(PROBES, probes))
    figures = tran_figures(folder / "tran", names)
    if tran_only:
        return figures, []
    source_block = "\n".join(rate.source_lines("cml2cmos_x2_rate"))
    body = drive(deck("rate.sp"), direct).replace("* source", source_block)
    sim.run_deck(folder / "rate", title, corner, netlists(source), body)
    figures["max_rate_gbps"], lines = rate_figures(folder / "rate")
    return figures, lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="cells/cml2cmos_x2/trials/run.py")
    parser.add_argument("--stages", default=",".join(sorted(path.stem for path in HERE.glob("g*.cdl"))))
    parser.add_argument("--corner", default="tt,ss")
    parser.add_argument("--netlist", choices=("schematic", "extracted"), default="schematic")
    parser.add_argument("--direct", action="store_true")
    parser.add_argument("--tran", action="store_true", help="the transient deck alone, no rate run")
    args = parser.parse_args(argv)
    try:
        corners = pick_corners(args.corner)
        jobs = [(stage, corner) for stage in args.stages.split(",") for corner in corners]
        with ThreadPoolExecutor(max_workers=min(workers(), len(jobs))) as pool:
            results = list(pool.map(lambda job: run(*job, args.netlist, args.direct, args.tran), jobs))
    except ThruvoError as error:
        print(f"run.py: {error}", file=sys.stderr)
        return 1
    for (stage, corner), (figures, lines) in zip(jobs, results):
        print(f"{stage} {corner.name} ({args.netlist}{', direct' if args.direct else ''})")
        for name, value in figures.items():
            print(f"  {name} = {value:.4g}")
        for line in lines:
            print(f"  {line}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
