"""The rate bench of cmos2cml_x2 at a finer largest step, against the bench's own run.

    taskset -c 4-5 python3 cells/cmos2cml_x2/trials/step.py [--share 100] [--corner tt,ss] [--judge]

Runs cells/cmos2cml_x2/bench_rate.sp on the extracted netlist with its largest step
a given share of the bit, in build/trial/cmos2cml_x2/step/SHARE/CORNER/, and compares
each rate's verdict, latency and worst sample (signed by its bit) with the run of `thruvo sim cmos2cml_x2
--bench cmos2cml_x2_rate` in build/sim/. The bench's step stands if every verdict
holds, every latency lies within 0.1 ps and every worst sample within 0.5 mV.
"""

import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[3]))

from thruvo import rate, sim  # noqa: E402
from thruvo.errors import ThruvoError  # noqa: E402
from thruvo.kit import ROOT, pick_corners  # noqa: E402
from thruvo.tools import workers  # noqa: E402

NAME = "cmos2cml_x2_rate"
CELL = "cmos2cml_x2"
RUNS = ROOT / "build" / "trial" / "cmos2cml_x2" / "step"
STEP = re.compile(r"(?m)^(\s*let step = )([\d.]+)p/\$rate\s*$")

# What the comparison allows
LATENCY_PS = 0.1
WORST_MV = 0.5


def finer_body(share):
    body = sim.bench_body(rate.bench_of(NAME).deck)
    found = STEP.findall(body)
    if len(found) != 1:
        raise ThruvoError(f"the deck has {len(found)} 'let step' lines, not 1")
    return STEP.sub(lambda match: f"{match.group(1)}{1000 / share:g}p/$rate", body)


def run_finer(share, corner):
    folder = RUNS / str(share) / corner.name
    bench = {"name": NAME, "deck": rate.bench_of(NAME).deck, "cell": CELL}
    netlist = sim.cell_netlist(CELL, schematic=False)
    title = f"{NAME} at {corner.name}, largest step a {share}th of the bit; written by {Path(__file__).name}"
    sim.run_deck(folder, title, corner, sim.bench_netlists(bench, netlist, "extracted"), finer_body(share))
    return rate.judge_run(NAME, folder)[0]


def margin(verdict):
    """The worst sample with the sign of its bit, so that two runs whose worst bits differ still compare."""
    bits = rate.wrapped_pattern(rate.bench_of(NAME).wrapped)
    return verdict.worst if bits[rate.bench_of(NAME).wrapped + verdict.worst_bit] else -verdict.worst


def compare(coarse, fine):
    """Lines of the comparison and whether the coarse step stands."""
    lines = []
    holds = True
    for ours, theirs in zip(coarse, fine):
        parts = [f"rate {ours.rate:g}: verdict {'pass' if ours.passed else 'fail'} against "
                 f"{'pass' if theirs.passed else 'fail'}"]
        same = ours.passed == theirs.passed
        if ours.latency is not None and theirs.latency is not None:
            shift = abs(ours.latency - theirs.latency) * 1e12
            parts.append(f"latency {shift:.3f} ps apart")
            same = same and shift <= LATENCY_PS
        elif (ours.latency is None) != (theirs.latency is None):
            same = False
        if ours.worst is not None and theirs.worst is not None:
            gap = abs(margin(ours) - margin(theirs)) * 1e3
            parts.append(f"worst sample {gap:.3f} mV apart (bit {ours.worst_bit} and {theirs.worst_bit})")
            same = same and gap <= WORST_MV
        holds = holds and same
        lines.append(", ".join(parts) + ("" if same else ", beyond the allowance"))
    return lines, holds


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--share", type=int, default=100)
    parser.add_argument("--corner", default="tt,ss")
    parser.add_argument("--judge", action="store_true", help="judge the finer runs already made, without running them")
    args = parser.parse_args(argv)
    corners = pick_corners(args.corner)
    if args.judge:
        fines = [rate.judge_run(NAME, RUNS / str(args.share) / corner.name)[0] for corner in corners]
    else:
        with ThreadPoolExecutor(max_workers=min(workers(), len(corners))) as pool:
            fines = list(pool.map(lambda corner: run_finer(args.share, corner), corners))
    holds = True
    for corner, fine in zip(corners, fines):
        coarse, _ = rate.judge_run(NAME, sim.SIM / CELL / NAME / corner.name)
        lines, same = compare(coarse, fine)
        holds = holds and same
        print(corner.name)
        for line in lines:
            print(f"  {line}")
    print("the bench's step stands" if holds else "the bench's step does not stand")
    return 0 if holds else 1


if __name__ == "__main__":
    sys.exit(main())
