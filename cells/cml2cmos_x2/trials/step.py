"""cml2cmos_x2_rate at other largest steps against one at a finer step, at tt and ss.

    taskset -c 6-7 python3 cells/cml2cmos_x2/trials/step.py 1p 20p/$rate 10p/$rate

The first step is the reference. Each step is the bench's `let step =` expression, run on
the netlist of signoff extract in build/trial/cml2cmos_x2/step/. Each rate's verdict,
latency and worst sample is printed against the reference's.
"""

import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

# this checkout's thruvo, not the one the installed command points to
sys.path.insert(0, str(Path(__file__).resolve().parents[3]))

from thruvo import rate, sim
from thruvo.errors import ThruvoError
from thruvo.kit import ROOT, pick_corners
from thruvo.tools import workers

NAME = "cml2cmos_x2_rate"
TOP = ROOT / "build" / "trial" / "cml2cmos_x2" / "step"
STEP = re.compile(r"(?m)^  let step = .*$")


def folder_name(step):
    return re.sub(r"\W+", "_", step).strip("_")


def run(step, corner):
    text = (ROOT / rate.bench_of(NAME).deck).read_text()
    if len(STEP.findall(text)) != 1:
        raise ThruvoError(f"{rate.bench_of(NAME).deck} has no single 'let step =' line")
    TOP.mkdir(parents=True, exist_ok=True)
    deck = TOP / f"bench_rate_{folder_name(step)}.sp"
    deck.write_text(STEP.sub(f"  let step = {step}", text))
    bench = {"name": NAME, "deck": str(deck.relative_to(ROOT)), "cell": "cml2cmos_x2"}
    folder = TOP / folder_name(step) / corner.name
    sim.run_bench(dict(bench, post=f"python3 -m thruvo.rate {NAME}"), corner,
                  sim.cell_netlist("cml2cmos_x2", schematic=False), folder, "extracted")
    verdicts, _ = rate.judge_run(NAME, folder)
    return verdicts, sim.cpu_seconds(folder)


def main(argv=None):
    steps = sys.argv[1:] if argv is None else argv
    if len(steps) < 2:
        print(__doc__.strip().splitlines()[2], file=sys.stderr)
        return 2
    try:
        corners = pick_corners("tt,ss")
        jobs = [(step, corner) for step in steps for corner in corners]
        with ThreadPoolExecutor(max_workers=min(workers(), len(jobs))) as pool:
            results = dict(zip(jobs, pool.map(lambda job: run(*job), jobs)))
    except ThruvoError as error:
        print(f"step.py: {error}", file=sys.stderr)
        return 1
    for corner in corners:
        reference, _ = results[(steps[0], corner)]
        for step in steps:
            verdicts, seconds = results[(step, corner)]
            print(f"{corner.name} step {step}: ngspice {seconds / 60:.2f} CPU minutes")
            for mine, theirs in zip(verdicts, reference):
                parts = [f"{mine.rate:g} Gb/s {'pass' if mine.passed else 'fail'}"]
                parts.append("same verdict" if mine.passed == theirs.passed else "OTHER VERDICT")
                if mine.latency is not None and theirs.latency is not None:
                    parts.append(f"latency {(mine.latency - theirs.latency) * 1e12:+.3f} ps")
                if mine.worst is not None and theirs.worst is not None:
                    parts.append(f"worst sample {(mine.worst - theirs.worst) * 1e3:+.2f} mV")
                print("  " + ", ".join(parts))
    return 0


if __name__ == "__main__":
    sys.exit(main())
