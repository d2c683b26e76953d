"""Splitter trials of cmos2cml_x2 and of cmos2cml_x1 with a splitter, on their schematics.

    taskset -c 4-5 python3 cells/cmos2cml_x2/trials/run.py [TRIAL ...] [--corner tt,ss] [--only tran,cap,rate]

Each trial's cell runs in three decks at each corner: the transient bench of the cell's
row (swing, tail, delay, skew), PRBS7 at five rates (judged by thruvo.rate) and the
charge into A from an ideal ramp (A's input capacitance). Loads, cmlbias and the CMOS
driver are extracted netlists. Runs go to build/trial/cmos2cml_x2/TRIAL/CORNER/.
"""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parents[2]))

from thruvo import measure, rate, timing  # noqa: E402
from thruvo.errors import ThruvoError  # noqa: E402
from thruvo.kit import ROOT, pick_corners  # noqa: E402
from thruvo.sim import EXTRACTED, run_deck  # noqa: E402
from thruvo.tools import workers  # noqa: E402

RUNS = ROOT / "build" / "trial" / "cmos2cml_x2"
RATES = (5, 6.4, 8, 10, 12.5)
WRAPPED = 4


@dataclass(frozen=True)
class Trial:
    """A cell on its row's bench: its CDL, its driver, how many cmlbuf_x1 load it, its probes."""

    name: str
    cell: str
    netlist: str
    driver: str
    loads: int
    true: str = "v(xdut.at)"
    complement: str = "v(xdut.an)"


# x2 trials on two cmlbuf_x1 and the kit's sg13g2_inv_4; x1 trials on cmos2cml_x1's own
# bench, one cmlbuf_x1 and an inv_ref. In S0 and in cmos2cml_x1, A itself is the true output.
# The trial "extracted" is the cell as drawn, on the netlist of signoff extract, whose
# true output is A and whose complement keeps its schematic name AN.
TRIALS = {
    "s0": Trial("s0", "cmos2cml_x2_s0", "splitters.cdl", "sg13g2_inv_4", 2, true="v(a)"),
    "s1": Trial("s1", "cmos2cml_x2_s1", "splitters.cdl", "sg13g2_inv_4", 2),
    "s2": Trial("s2", "cmos2cml_x2_s2", "splitters.cdl", "sg13g2_inv_4", 2),
    "s2w": Trial("s2w", "cmos2cml_x2_s2w", "splitters.cdl", "sg13g2_inv_4", 2),
    "extracted": Trial("extracted", "cmos2cml_x2", "../../../build/extracted/cmos2cml_x2.spice", "sg13g2_inv_4", 2,
                           true="v(a)"),
    "s3": Trial("s3", "cmos2cml_x2_s3", "splitters_sized.cdl", "sg13g2_inv_4", 2),
    "s3w": Trial("s3w", "cmos2cml_x2_s3w", "splitters_sized.cdl", "sg13g2_inv_4", 2),
    "s4": Trial("s4", "cmos2cml_x2_s4", "splitters_sized.cdl", "sg13g2_inv_4", 2),
    "s5": Trial("s5", "cmos2cml_x2_s5", "splitters_sized.cdl", "sg13g2_inv_4", 2),
    "s3d": Trial("s3d", "cmos2cml_x2_s3d", "splitters_sized.cdl", "sg13g2_inv_4", 2),
    "x1": Trial("x1", "cmos2cml_x1", "../../cmos2cml_x1/cmos2cml_x1.cdl", "inv_ref", 1, true="v(a)"),
    "x1s2": Trial("x1s2", "cmos2cml_x1_s2", "x1_splitter.cdl", "inv_ref", 1),
    "x1inv4": Trial("x1inv4", "cmos2cml_x1", "../../cmos2cml_x1/cmos2cml_x1.cdl", "sg13g2_inv_4", 1, true="v(a)"),
    "x1s2inv4": Trial("x1s2inv4", "cmos2cml_x1_s2", "x1_splitter.cdl", "sg13g2_inv_4", 1),
    "x1s3w": Trial("x1s3w", "cmos2cml_x1_s3w", "x1_splitter_sized.cdl", "inv_ref", 1),
    "x1s3winv4": Trial("x1s3winv4", "cmos2cml_x1_s3w", "x1_splitter_sized.cdl", "sg13g2_inv_4", 1),
    "x1s3wdrawn": Trial("x1s3wdrawn", "cmos2cml_x1_s3w_drawn", "x1_splitter_sized.cdl", "inv_ref", 1),
}

CONTROL = """\
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=17
{commands}
.endc
.end
"""


def driver_line(trial, source):
    """The CMOS driver from node source to a; inv_ref's pins come in another order."""
    if trial.driver == "inv_ref":
        return f"xshape {source} a vdd 0 inv_ref"
    return f"xshape a {source} vdd 0 {trial.driver}"


def load_lines(trial):
    return [f"xload{index} y y_n z{index} z{index}_n vbn vdd 0 cmlbuf_x1" for index in range(1, trial.loads + 1)]


def common(trial, supply):
    """Supply, bias, cell and loads.

    IREF gets 100 MOhm to ground, 5 nA of its 50 uA, as an instrument's source has: with
    an ideal source alone, IREF has no DC path at ngspice's first guess, and the S1 run
    at ss logged a singular matrix there (cmlbias, section A hazard for every deck).
    """
    return [
        "vdd vdd 0 {vdd}",
        "iref vdd iref 50u",
        "riref iref 0 100meg",
        "xbias iref vbn swref vdd 0 cmlbias",
        f"xdut a y y_n vbn {supply} 0 {trial.cell}",
        *load_lines(trial),
    ]


def tran_body(trial):
    probes = " ".join(wrdata_columns(trial)[1:])
    lines = [
        "vdut vdut 0 {vdd}",
        "vin in 0 pulse({vdd} 0 600p 20p 20p 1980p 4n)",
        driver_line(trial, "in"),
        *common(trial, "vdut"),
        ".tran 1p 4.6n 0 1p",
    ]
    commands = f"run\nwrdata tran.txt {probes}"
    return "\n".join(lines) + "\n" + CONTROL.format(commands=commands)


def capacitance_body(trial):
    """A from an ideal source with a 100 ps ramp each way, the driver left out."""
    lines = [
        "vdut vdut 0 {vdd}",
        "va a 0 pwl(0 0 600p 0 700p {vdd} 2600p {vdd} 2700p 0)",
        *common(trial, "vdut"),
        ".tran 1p 4.6n 0 1p",
    ]
    commands = "run\nwrdata cap.txt i(va) v(a)"
    return "\n".join(lines) + "\n" + CONTROL.format(commands=commands)


def source_lines():
    """The complemented PRBS7 PWL of thruvo.rate, for an inverting driver."""
    bits = rate.wrapped_pattern(WRAPPED)
    level = {1: "0", 0: "{vdd}"}
    lines = [f"vin in 0 pwl(0 {level[bits[0]]}"]
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            lines.append(f"+ {{{index}*ui-edge/2}} {level[bits[index - 1]]} {{{index}*ui+edge/2}} {level[bits[index]]}")
    return lines + ["+ )"]


def rate_body(trial):
    lines = [
        ".param rate=4",
        ".param ui={1n/rate}",
        ".param edge=20p",
        *source_lines(),
        driver_line(trial, "in"),
        *common(trial, "vdd"),
    ]
    commands = "\n".join([
        f"foreach rate {' '.join(f'{value:g}' for value in RATES)}",
        "  alterparam rate = $rate",
        "  reset",
        "  let stop = 135n/$rate",
        "  let step = 20p/$rate",
        "  tran $&step $&stop 0 $&step",
        "  wrdata rate_{$rate}.txt v(a) v(y) v(y_n) v(vdd)",
        "  rusage time",
        "end",
    ])
    return "\n".join(lines) + "\n" + CONTROL.format(commands=commands)


def netlists(trial):
    found = [HERE / trial.netlist]
    for cell in ("cmlbuf_x1", "cmlbias", trial.driver):
        path = EXTRACTED / f"{cell}.spice"
        if not path.is_file():
            raise ThruvoError(f"{path} not found; `signoff extract signoff/central.toml {cell}` makes it")
        found.append(path)
    return found


# Figures of each deck
def tran_figures(folder, trial):
    data = measure.read_wrdata(folder / "tran.txt", wrdata_columns(trial))
    time, vin = data["time"], data["v(a)"]
    vdd = measure.supply(data["v(vdut)"], "v(vdut)")
    outputs = [("Y", data["v(y)"], True), ("Y_N", data["v(y_n)"], False)]
    figures = measure.swing_figures(time, outputs, vin, vdd)
    figures += measure.tail_figures(time, data["i(vdut)"], vin, vdd)
    figures += measure.differential_delay_figures(time, vin, data["v(y)"], data["v(y_n)"], vdd)
    figures += measure.skew_figures(time, vin, data[trial.true], data[trial.complement], vdd)
    return figures


def wrdata_columns(trial):
    """ngspice writes a vector once however often it is named."""
    return list(dict.fromkeys(["time", "v(a)", "v(y)", "v(y_n)", trial.true, trial.complement, "v(vdut)", "i(vdut)"]))


def capacitance_figures(folder):
    data = measure.read_wrdata(folder / "cap.txt", ["time", "i(va)", "v(a)"])
    time, current = data["time"], data["i(va)"]
    vdd = max(data["v(a)"])
    figures = []
    for sense, start in (("rise", 600e-12), ("fall", 2600e-12)):
        inside = [(t, i) for t, i in zip(time, current) if start <= t <= start + 1.5e-9]
        xs, ys = zip(*inside)
        figures.append((f"input_{sense}_ff", timing.pin_capacitance(xs, ys, vdd, sense) * 1e15))
    return figures


def rate_figures(folder):
    bench = rate.RateBench(cell="trial", deck="", rates=RATES, wrapped=WRAPPED,
                           input=("v(a)",), output=("v(y)", "v(y_n)"))
    level = rate.cml_level()
    verdicts = [rate.judge(bench, value, rate.read_rate(bench, folder, value), level) for value in RATES]
    return rate.report(verdicts, 5)


def run_one(trial, corner, kind):
    folder = RUNS / trial.name / corner.name / kind
    title = f"cmos2cml_x2 trial {trial.name} {kind} at {corner.name}; written by {Path(__file__).name}"
    body = {"tran": tran_body, "cap": capacitance_body, "rate": rate_body}[kind](trial)
    run_deck(folder, title, corner, netlists(trial), body)
    if kind == "tran":
        return [f"{name} = {value:.6g}" for name, value in tran_figures(folder, trial)]
    if kind == "cap":
        return [f"{name} = {value:.6g}" for name, value in capacitance_figures(folder)]
    return rate_figures(folder)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("trials", nargs="*", default=["s0", "s1", "s2"])
    parser.add_argument("--corner", default="tt,ss")
    parser.add_argument("--only", default="tran,cap,rate")
    args = parser.parse_args(argv)
    corners = pick_corners(args.corner)
    jobs = [(TRIALS[name], corner, kind) for name in args.trials for corner in corners
            for kind in args.only.split(",")]

    def job(item):
        try:
            return run_one(*item)
        except ThruvoError as error:
            return [f"error: {error}"]

    with ThreadPoolExecutor(max_workers=min(workers(), len(jobs))) as pool:
        results = list(pool.map(job, jobs))
    failed = False
    for (trial, corner, kind), lines in zip(jobs, results):
        print(f"{trial.name} {corner.name} {kind}")
        for line in lines:
            print(f"  {line}")
            failed = failed or line.startswith("error")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
