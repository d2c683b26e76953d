import bisect
import os
import re
import statistics
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from thruvo.configs import config_of, limits_of
from thruvo.errors import ThruvoError
from thruvo.kit import LIMITS, ROOT
from thruvo.measure import LEVEL, crossings, read_wrdata, supply

# PRBS7, x^7 + x^6 + 1, from the all-ones state
PRBS7_TAPS = (7, 6)
PRBS7_START = 0b1111111
JUDGED = 127

SUPPLY = "v(vdd)"

# ngspice prints this after every tran with `rusage time`. This build times analyses on the
# wall clock (two runs sharing one core each read twice their time alone), not in CPU time.
ANALYSIS_TIME = re.compile(r"^Total analysis time \(seconds\) = (\S+)\s*$", re.MULTILINE)

BEGIN = "* PRBS7 source, written by python3 -m thruvo.rate --source {name}; do not edit"
END = "* end of the PRBS7 source"


@dataclass(frozen=True)
class RateBench:
    """A rate deck and what its post judges.

    input and output name one column for a CMOS signal and two, true then complement,
    for a CML one. wrapped is the number of pattern bits run before and after the
    judged ones, each side. ripple names a column, written after the supply, whose
    peak-to-peak over the judged bits the post prints as vbn_ripple_mv.
    """

    cell: str
    deck: str
    rates: tuple
    wrapped: int
    input: tuple
    output: tuple
    inverting: bool = False
    ripple: str = None

    @property
    def columns(self):
        return ["time", *self.input, *self.output, SUPPLY, *([self.ripple] if self.ripple else [])]


# Each list starts at its rate row's floor, since the figure only counts from there and
# the lowest rate is the longest run (architecture, CI and budgets).
# cmos2cml_x1: five rates from the 5 Gb/s floor past the 8 Gb/s target. Four wrapped bits
# each side hold an input delay and latency of up to two bits, 160 ps at 12.5 Gb/s.
# cml2cmos_x1: five rates from the 4 Gb/s floor past the 6 Gb/s target. Its input comes
# through an inv_ref and a cmos2cml_x1, so six wrapped bits hold up to four bits of input
# delay and latency, 400 ps at 10 Gb/s.
# cmlbuf_x1: six rates from the 8 Gb/s floor to twice the 12.5 Gb/s target. Its input
# comes through a cmos2cml_x1, so five wrapped bits hold up to three bits of input delay
# and latency, 120 ps at 25 Gb/s.
# cmlpair_x1: three rates from the 4 Gb/s floor past cml2cmos_x1's 6 Gb/s target, since
# its cml2cmos_x1 binds, and 8 Gb/s failed at both corners by a swallowed pulse (run P1 of
# doc/cmlpair_x1.rst). Its input comes through an inv_ref, so four wrapped bits hold up to
# two bits of input delay and latency, 312 ps at 6.4 Gb/s.
# cmlbuf_x1_chain: the 8 Gb/s floor of cmlbuf_x1 through both stages of the chain, with the
# ripple of the VBN that the chain's own cmlbias makes. Its input comes through a
# cmos2cml_x1 as cmlbuf_x1's does, and five wrapped bits hold three bits of input delay and
# latency, 375 ps at 8 Gb/s.
# cmos2cml_x2: five rates from the 5 Gb/s floor past the 8 Gb/s target, as cmos2cml_x1's.
# Its input comes through a kit inverter, so four wrapped bits hold up to two bits of input
# delay and latency, 160 ps at 12.5 Gb/s.
# cml2cmos_x2: five rates from the 4 Gb/s floor past the 8 Gb/s target. Its input comes
# through a cmos2cml_x1 and a cmlbuf_x1, so six wrapped bits hold up to four bits of input
# delay and latency, 400 ps at 10 Gb/s.
BENCHES = {
    "cmos2cml_x1_rate": RateBench(
        cell="cmos2cml_x1",
        deck="cells/cmos2cml_x1/bench_rate.sp",
        rates=(5, 6.4, 8, 10, 12.5),
        wrapped=4,
        input=("v(a)",),
        output=("v(y)", "v(y_n)"),
    ),
    "cmos2cml_x2_rate": RateBench(
        cell="cmos2cml_x2",
        deck="cells/cmos2cml_x2/bench_rate.sp",
        rates=(5, 6.4, 8, 10, 12.5),
        wrapped=4,
        input=("v(a)",),
        output=("v(y)", "v(y_n)"),
    ),
    "cml2cmos_x1_rate": RateBench(
        cell="cml2cmos_x1",
        deck="cells/cml2cmos_x1/bench_rate.sp",
        rates=(4, 5, 6.4, 8, 10),
        wrapped=6,
        input=("v(a)", "v(a_n)"),
        output=("v(y)",),
    ),
    "cmlbuf_x1_rate": RateBench(
        cell="cmlbuf_x1",
        deck="cells/cmlbuf_x1/bench_rate.sp",
        rates=(8, 10, 12.5, 16, 20, 25),
        wrapped=5,
        input=("v(a)", "v(a_n)"),
        output=("v(y)", "v(y_n)"),
    ),
    "cmlpair_x1_rate": RateBench(
        cell="cmlpair_x1",
        deck="cells/cmlpair_x1/bench_rate.sp",
        rates=(4, 5, 6.4),
        wrapped=4,
        input=("v(a)",),
        output=("v(y)",),
    ),
    "cml2cmos_x2_rate": RateBench(
        cell="cml2cmos_x2",
        deck="cells/cml2cmos_x2/bench_rate.sp",
        rates=(4, 5, 6.4, 8, 10),
        wrapped=6,
        input=("v(a)", "v(a_n)"),
        output=("v(y)",),
    ),
    "cmlbuf_x1_chain_rate": RateBench(
        cell="cmlbuf_x1_chain",
        deck="cells/cmlbuf_x1_chain/bench_rate.sp",
        rates=(8,),
        wrapped=5,
        input=("v(a)", "v(a_n)"),
        output=("v(y)", "v(y_n)"),
        ripple="v(vbn)",
    ),
}


@dataclass
class Verdict:
    rate: float
    passed: bool
    reason: str = ""
    input_delay: float = None
    latency: float = None
    worst: float = None
    worst_bit: int = None
    failing: int = None
    ripple: float = None


# Pattern
def prbs7(start=PRBS7_START):
    """One period of PRBS7, 127 bits, the first bit the state's oldest."""
    state = start & 0x7F
    if not state:
        raise ThruvoError("a PRBS7 start state of 0 never leaves 0")
    bits = []
    for _ in range(127):
        bits.append((state >> 6) & 1)
        feedback = ((state >> (PRBS7_TAPS[0] - 1)) ^ (state >> (PRBS7_TAPS[1] - 1))) & 1
        state = ((state << 1) | feedback) & 0x7F
    return bits


def wrapped_pattern(wrapped, bits=None):
    """The judged period with its last wrapped bits before it and its first after it."""
    bits = prbs7() if bits is None else list(bits)
    if not 0 < wrapped <= len(bits):
        raise ThruvoError(f"{wrapped} wrapped bits; need 1 to {len(bits)}")
    return bits[-wrapped:] + bits + bits[:wrapped]


def judged_span(bench, ui):
    """Start of the first judged bit and end of the last, in the pattern's own times.

    The source's bit k starts at k * ui, as the deck's PWL has it.
    """
    return bench.wrapped * ui, (bench.wrapped + JUDGED) * ui


def transitions(bits, ui, start=0.0):
    """Each bit boundary where the pattern changes, as (time, sense)."""
    return [
        (start + index * ui, "rise" if bits[index] else "fall")
        for index in range(1, len(bits))
        if bits[index] != bits[index - 1]
    ]


def source_lines(name):
    """The deck's PWL source of the wrapped pattern, complemented for the shaping inverter.

    Times are expressions in the deck's parameters ui and edge, so alterparam and reset
    move every edge with the rate.
    """
    bench = bench_of(name)
    bits = wrapped_pattern(bench.wrapped)
    level = {1: "0", 0: "{vdd}"}
    lines = [BEGIN.format(name=name), f"vin in 0 pwl(0 {level[bits[0]]}"]
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            lines.append(
                f"+ {{{index}*ui-edge/2}} {level[bits[index - 1]]} {{{index}*ui+edge/2}} {level[bits[index]]}"
            )
    lines += ["+ )", END]
    return lines


def deck_source(text):
    """The written PWL block of a deck, by its marker lines."""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.startswith("* PRBS7 source, written by")]
    ends = [index for index, line in enumerate(lines) if line == END]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise ThruvoError("the deck has no single written PRBS7 source block")
    return lines[starts[0] : ends[0] + 1]


def deck_rates(text):
    """The rates of the deck's foreach loop, as written."""
    found = re.findall(r"(?m)^\s*foreach\s+rate\s+(.+)$", text)
    if len(found) != 1:
        raise ThruvoError(f"the deck has {len(found)} 'foreach rate' loops, not 1")
    return found[0].split()


def file_name(rate):
    return f"rate_{rate:g}.txt"


# Latency
def pair(causes, effects, inverting, needed, earliest=0.0):
    """Delays from each cause to the effect paired with it by count, as (delays, reason).

    The n-th effect crossing belongs to the n-th cause, its sense must follow the cause's,
    and it must come more than earliest after it. Every cause among the first needed must
    have its effect. reason is empty when the pairing holds.
    """
    if len(effects) > len(causes):
        return None, f"{len(effects)} crossings for {len(causes)} transitions (a glitch)"
    delays = []
    for number, ((start, sense), (end, effect)) in enumerate(zip(causes, effects)):
        wanted = sense if not inverting else {"rise": "fall", "fall": "rise"}[sense]
        if effect != wanted:
            return None, (
                f"crossing {number + 1} at {end * 1e12:.1f} ps is a {effect} for the {sense} at"
                f" {start * 1e12:.1f} ps (a swallowed pulse or a glitch)"
            )
        if not end - start > earliest:
            return None, (
                f"crossing {number + 1} at {end * 1e12:.1f} ps comes before its transition at {start * 1e12:.1f} ps"
            )
        delays.append(end - start)
    if len(effects) < needed:
        return None, (
            f"{len(effects)} crossings for the {needed} transitions up to the last judged bit"
            " (a swallowed pulse or a stuck output)"
        )
    return delays, ""


def signal(data, columns):
    """A CMOS column, or the difference of a CML pair."""
    if len(columns) == 1:
        return data[columns[0]]
    true, complement = columns
    return tuple(p - n for p, n in zip(data[true], data[complement]))


def value_at(time, values, t):
    """values at t, linear between samples; t must lie inside the run."""
    if not time[0] <= t <= time[-1]:
        raise ThruvoError(f"sample at {t * 1e12:.1f} ps lies outside the run, {time[0]:.3g} to {time[-1]:.3g} s")
    index = bisect.bisect_left(time, t)
    if time[index] == t:
        return values[index]
    t0, t1 = time[index - 1], time[index]
    return values[index - 1] + (values[index] - values[index - 1]) * (t - t0) / (t1 - t0)


def ripple(bench, rate, data):
    """Peak-to-peak of the bench's ripple column over the judged bits, in V."""
    if not bench.ripple:
        raise ThruvoError("the bench names no ripple column")
    if bench.ripple not in data:
        raise ThruvoError(f"the run at {rate:g} Gb/s has no column {bench.ripple}")
    time, values = data["time"], data[bench.ripple]
    start, end = judged_span(bench, 1e-9 / rate)
    inside = [value_at(time, values, start), value_at(time, values, end)]
    inside += [value for t, value in zip(time, values) if start < t < end]
    return max(inside) - min(inside)


# Judging
def judge(bench, rate, data, cml_level):
    """The verdict at one rate from the columns of its wrdata file.

    cml_level is the least |Y - Y_N| a CML sample needs, half the least stated swing.
    """
    ui = 1e-9 / rate
    bits = wrapped_pattern(bench.wrapped)
    time = data["time"]
    vdd = supply(data[SUPPLY], SUPPLY)
    end = len(bits) * ui

    # $&stop in the deck keeps six digits, so the run at 6.4 Gb/s ends 0.05 ps short
    if time[-1] < end - 0.01 * ui:
        raise ThruvoError(f"the run at {rate:g} Gb/s ends at {time[-1]:.6g} s, before the pattern's end at {end:.6g} s")
    spread = ripple(bench, rate, data) if bench.ripple else None

    # input edges against the pattern's boundaries; an ideal input crosses on them
    input_level = vdd / 2 if len(bench.input) == 1 else 0.0
    input_edges = crossings(time, signal(data, bench.input), input_level)
    expected = transitions(bits, ui)
    delays, reason = pair(expected, input_edges, False, len(expected), earliest=-ui / 2)
    if reason:
        return Verdict(rate, False, f"input {' '.join(bench.input)}: {reason}", ripple=spread)
    input_delay = statistics.median(delays)

    # output edges against the input's, by count and sense
    output = signal(data, bench.output)
    output_level = vdd / 2 if len(bench.output) == 1 else 0.0
    output_edges = crossings(time, output, output_level)
    _, last = judged_span(bench, ui)
    needed = sum(1 for t, _ in expected if t <= last)
    delays, reason = pair(input_edges, output_edges, bench.inverting, needed)
    if reason:
        return Verdict(rate, False, f"output: {reason}", input_delay=input_delay, ripple=spread)
    latency = statistics.median(delays)

    # the wrapped bits must hold the whole shift of the samples, input delay and latency,
    # since a cell driven through other stages has an input delay of a bit or more
    shift = input_delay + latency
    if shift / ui + 2 > bench.wrapped:
        return Verdict(
            rate,
            False,
            f"input delay and latency {shift * 1e12:.1f} ps are {shift / ui:.2f} bits and need {shift / ui + 2:.2f}"
            f" wrapped bits; the run carries {bench.wrapped}",
            input_delay=input_delay,
            latency=latency,
            ripple=spread,
        )

    # every judged bit at its centre
    worst = worst_bit = worst_margin = None
    failing = 0
    for number in range(JUDGED):
        index = bench.wrapped + number
        sent = bits[index] ^ bench.inverting
        t = (index + 0.5) * ui + input_delay + latency
        value = value_at(time, output, t)
        if len(bench.output) == 2:
            margin = (value if sent else -value) - cml_level
        else:
            margin = value - (1 - LEVEL) * vdd if sent else LEVEL * vdd - value
        if margin < 0:
            failing += 1
        if worst_margin is None or margin < worst_margin:
            worst, worst_bit, worst_margin = value, number, margin
    return Verdict(rate, failing == 0, "", input_delay, latency, worst, worst_bit, failing, ripple=spread)


def max_rate(verdicts):
    """(figure, top passes): the highest listed rate passing with every lower one, 0 if the lowest fails."""
    if not verdicts:
        raise ThruvoError("no rates judged")
    rates = sorted(verdicts)
    figure = 0.0
    for rate in rates:
        if not verdicts[rate]:
            break
        figure = rate
    return figure, figure == rates[-1]


# Limits
def limit_rows(limits=LIMITS):
    try:
        return tomllib.loads(Path(limits).read_text()).get("spec", [])
    except FileNotFoundError:
        raise ThruvoError(f"limits file {limits} not found") from None
    except tomllib.TOMLDecodeError as error:
        raise ThruvoError(f"limits file {limits} does not parse: {error}") from None


def cml_level(limits=LIMITS):
    """Half the least CML swing that the specification states, in volts."""
    swings = [row["min"] for row in limit_rows(limits) if row.get("figure", "").endswith(".swing_mv") and "min" in row]
    if not swings:
        raise ThruvoError(f"{limits} states no least CML swing (a swing_mv row with min)")
    return min(swings) / 2 / 1000


def bench_files(name, limits=None, config=None):
    """The configuration that holds the bench's cell and the limits file it includes, unless given."""
    config = config or config_of(bench_of(name).cell)
    return limits or limits_of(config), config


def least_rate(name, limits=None, config=None):
    """The binding minimum of the bench's max_rate_gbps row, in Gb/s.

    The row is a locked one or one of the project's own in config, as the chain's is.
    """
    limits, config = bench_files(name, limits, config)
    rows = [
        row
        for row in limit_rows(limits) + limit_rows(config)
        if row.get("figure") == f"{name}.max_rate_gbps" and "min" in row and not row.get("stretch")
    ]
    if not rows:
        raise ThruvoError(f"neither {limits} nor {config} has a binding row on {name}.max_rate_gbps")
    return max(row["min"] for row in rows)


# Reading a run
def bench_of(name):
    if name not in BENCHES:
        raise ThruvoError(f"no rate bench {name!r}; rate benches: {', '.join(BENCHES)}")
    return BENCHES[name]


def read_rate(bench, folder, rate):
    return read_wrdata(Path(folder) / file_name(rate), bench.columns)


def analysis_seconds(folder, count):
    """ngspice's time for each tran in the run's log, sign-off's run.log or thruvo's ngspice.log."""
    for log in ("run.log", "ngspice.log"):
        path = Path(folder) / log
        if path.is_file():
            found = ANALYSIS_TIME.findall(path.read_text(errors="replace"))
            if len(found) != count:
                raise ThruvoError(
                    f"{path} gives {len(found)} analysis times, not {count}; the deck runs `rusage time` after each tran"
                )
            try:
                return [float(word) for word in found]
            except ValueError:
                raise ThruvoError(f"{path} has an analysis time that is not a number") from None
    raise ThruvoError(f"no ngspice log (run.log or ngspice.log) in {folder}")


def judge_run(name, folder, limits=None):
    """Every listed rate of a run: (verdicts in rate order, cml level)."""
    bench = bench_of(name)
    limits, _ = bench_files(name, limits)
    missing = [file_name(rate) for rate in bench.rates if not (Path(folder) / file_name(rate)).is_file()]
    if missing:
        raise ThruvoError(f"{folder} lacks {', '.join(missing)}; every listed rate must run")
    level = cml_level(limits)
    return [judge(bench, rate, read_rate(bench, folder, rate), level) for rate in bench.rates], level


def report(verdicts, minimum, seconds=None):
    """The post's lines: one a rate, the figure once, and its notes."""
    lines = []
    for number, verdict in enumerate(verdicts):
        head = f"rate {verdict.rate:g} Gb/s {'pass' if verdict.passed else 'fail'}"
        parts = []
        if verdict.latency is not None:
            parts.append(f"latency {verdict.latency * 1e12:.1f} ps")
        if verdict.input_delay is not None:
            parts.append(f"input delay {verdict.input_delay * 1e12:.1f} ps")
        if verdict.worst is not None:
            parts.append(f"worst sample {verdict.worst * 1e3:+.1f} mV at bit {verdict.worst_bit}")
            parts.append(f"{verdict.failing} of {JUDGED} bits fail")
        if verdict.reason:
            parts.append(verdict.reason)
        if seconds is not None:
            parts.append(f"ngspice {seconds[number]:.1f} s")
        lines.append(head + ": " + ", ".join(parts))
        if verdict.ripple is not None:
            lines.append(f"vbn_ripple_mv = {verdict.ripple * 1e3:.6g}")

    figure, top = max_rate({verdict.rate: verdict.passed for verdict in verdicts})
    lines.append(f"max_rate_gbps = {figure:g}")
    rates = [verdict.rate for verdict in verdicts]
    if top and len(rates) == 1:
        lines.append(f"note: {figure:g} Gb/s is the one listed rate and passes; the figure is a lower bound")
    elif top:
        lines.append(
            f"note: the top listed rate, {max(rates):g} Gb/s, passes, so {figure:g} Gb/s is a lower bound;"
            " the rate list must be extended"
        )
    elif figure == 0:
        lines.append(
            f"note: the lowest listed rate, {min(rates):g} Gb/s, fails, so the figure is 0 and fails"
            f" the specification's minimum of {minimum:g} Gb/s"
        )
    elif figure < minimum:
        lines.append(f"note: {figure:g} Gb/s is under the specification's minimum of {minimum:g} Gb/s")
    if seconds is not None:
        lines.append(f"ngspice analysis time {sum(seconds):.1f} s for {len(seconds)} rates, on the wall clock")
    return lines


# Eye
def eye(name, folder, rate=None, limits=None):
    """Draw the eye at rate (default the figure's rate, else the lowest) into folder/eye_RATE.png."""
    try:
        import matplotlib

        matplotlib.use("Agg")
        from matplotlib import pyplot
    except ImportError:
        raise ThruvoError("matplotlib is not installed; tools/install installs it") from None

    bench = bench_of(name)
    verdicts, level = judge_run(name, folder, limits)
    by_rate = {verdict.rate: verdict for verdict in verdicts}
    if rate is None:
        figure, _ = max_rate({verdict.rate: verdict.passed for verdict in verdicts})
        rate = figure or min(bench.rates)
    if rate not in by_rate:
        raise ThruvoError(f"{name} lists no rate {rate:g} Gb/s; rates: {', '.join(f'{r:g}' for r in bench.rates)}")
    verdict = by_rate[rate]
    if verdict.latency is None:
        raise ThruvoError(f"no eye at {rate:g} Gb/s: the latency is not measured ({verdict.reason})")

    data = read_rate(bench, folder, rate)
    time, output = data["time"], signal(data, bench.output)
    ui = 1e-9 / rate
    shift = verdict.input_delay + verdict.latency
    scale = 1e3 if len(bench.output) == 2 else 1.0

    # one trace a judged bit, from half a bit before its centre sample to half after
    figure, axes = pyplot.subplots(figsize=(7, 4.5))
    centres = []
    for number in range(JUDGED):
        start = (bench.wrapped + number) * ui + shift
        low = bisect.bisect_left(time, start)
        high = bisect.bisect_right(time, start + ui)
        axes.plot(
            [(t - start) * 1e12 for t in time[low:high]],
            [v * scale for v in output[low:high]],
            color="tab:blue",
            linewidth=0.5,
            alpha=0.4,
        )
        centres.append(value_at(time, output, start + ui / 2) * scale)
    axes.plot([ui / 2 * 1e12] * len(centres), centres, "o", color="black", markersize=2, label="centre samples")
    axes.axvline(ui / 2 * 1e12, color="black", linewidth=0.5)

    if len(bench.output) == 2:
        for sign in (1, -1):
            axes.axhline(sign * level * 1e3, color="tab:red", linestyle="--", linewidth=0.8)
        axes.set_ylabel(f"{bench.output[0]} - {bench.output[1]} (mV)")
    else:
        vdd = data[SUPPLY][0]
        for mark in (LEVEL * vdd, (1 - LEVEL) * vdd):
            axes.axhline(mark, color="tab:red", linestyle="--", linewidth=0.8)
        axes.set_ylabel(f"{bench.output[0]} (V)")
    axes.set_xlabel(f"time in the bit (ps), each bit shifted by {shift * 1e12:.1f} ps of input delay and latency")
    worst = f"{verdict.worst * 1e3:+.0f} mV" if len(bench.output) == 2 else f"{verdict.worst:.3f} V"
    axes.set_title(
        f"{name} at {rate:g} Gb/s, {Path(folder).name}: {'pass' if verdict.passed else 'fail'},"
        f" worst {worst} at bit {verdict.worst_bit}"
    )
    axes.set_xlim(0, ui * 1e12)
    axes.legend(loc="upper right", fontsize="small")
    path = Path(folder) / f"eye_{rate:g}.png"
    figure.savefig(path, dpi=120, bbox_inches="tight")
    pyplot.close(figure)
    return path


def main(argv=None):
    args = sys.argv[1:] if argv is None else argv
    usage = (
        "usage: python3 -m thruvo.rate BENCH [FOLDER]  (FOLDER defaults to $SIGNOFF_DIR)\n"
        "       python3 -m thruvo.rate --source BENCH  (prints the deck's PRBS7 source block)"
    )
    if len(args) == 2 and args[0] == "--source":
        try:
            print("\n".join(source_lines(args[1])))
        except ThruvoError as error:
            print(f"thruvo.rate: {error}", file=sys.stderr)
            return 1
        return 0
    if len(args) not in (1, 2) or args[0].startswith("-"):
        print(usage, file=sys.stderr)
        return 2
    try:
        name = args[0]
        bench_of(name)
        folder = args[1] if len(args) == 2 else os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise ThruvoError("no FOLDER given and SIGNOFF_DIR is not set")
        verdicts, _ = judge_run(name, folder)
        seconds = analysis_seconds(folder, len(verdicts))
        lines = report(verdicts, least_rate(name), seconds)
    except ThruvoError as error:
        print(f"thruvo.rate: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
