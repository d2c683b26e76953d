import bisect
import math
import re
import tempfile
import unittest
from pathlib import Path

from thruvo import rate, sim
from thruvo.errors import ThruvoError
from thruvo.kit import ROOT, corners
from thruvo.measure import LEVEL
from tests import run_module

CASES = ROOT / "tests" / "cases" / "rate"
NAME = "cmos2cml_x1_rate"
BENCH = rate.BENCHES[NAME]
VDD = 1.2
RATE = 8
UI = 1e-9 / RATE
EDGE = 20e-12

# CML in, CMOS out
CMOS_NAME = "cml2cmos_x1_rate"
CMOS_BENCH = rate.BENCHES[CMOS_NAME]

# the figure lines that thruvo sim and sign-off read
THRUVO_FIGURE = sim.FIGURE
SIGNOFF_VALUE = re.compile(r"\s*(?:(?:const|[a-z]+\d+)\.)?([A-Za-z_]\w*)\s*=")


def level(bits, ui, t, delay=0.0):
    """The pattern's logic level at t, 0 to 1, after delay; each boundary a linear ramp of EDGE."""
    position = max((t - delay) / ui, 0.0)
    index = min(math.floor(position), len(bits) - 1)
    here = bits[index]
    into = (position - index) * ui
    if index > 0 and into < EDGE / 2:
        return bits[index - 1] + (here - bits[index - 1]) * (0.5 + into / EDGE)
    left = ui - into
    if index + 1 < len(bits) and left < EDGE / 2:
        return here + (bits[index + 1] - here) * (0.5 - left / EDGE)
    return float(here)


def run_data(rate_gbps=RATE, delay=60e-12, high=0.38, low=0.38, sent=None, out=None, bench=BENCH, stuck=None,
             input_delay=0.0):
    """Columns of a synthetic run: the pattern at the input after input_delay, its copy after delay more at the output.

    high and low are the differential of a CML 1 and 0 (or the fractions of VDD of a CMOS
    1 and 0); out replaces the pattern at the output; stuck fixes every output column.
    """
    ui = 1e-9 / rate_gbps
    bits = sent or rate.wrapped_pattern(bench.wrapped)
    out = out or bits
    step = ui / 50
    time = tuple(index * step for index in range(round(len(bits) * ui / step) + 1))
    columns = {"time": time, rate.SUPPLY: tuple(VDD for _ in time)}
    inputs = [level(bits, ui, t, input_delay) for t in time]
    if len(bench.input) == 1:
        columns[bench.input[0]] = tuple(VDD * x for x in inputs)
    else:
        columns[bench.input[0]] = tuple(VDD - 0.2 + 0.19 * (2 * x - 1) for x in inputs)
        columns[bench.input[1]] = tuple(VDD - 0.2 - 0.19 * (2 * x - 1) for x in inputs)
    outputs = [level(out, ui, t, input_delay + delay) for t in time]
    if len(bench.output) == 2:
        difference = [high * x - low * (1 - x) for x in outputs]
        columns[bench.output[0]] = tuple(VDD - 0.2 + d / 2 for d in difference)
        columns[bench.output[1]] = tuple(VDD - 0.2 - d / 2 for d in difference)
    else:
        columns[bench.output[0]] = tuple(VDD * (high * x + low * (1 - x)) for x in outputs)
    if stuck is not None:
        for name in bench.output:
            columns[name] = tuple(stuck for _ in time)
    return columns


def judge(**options):
    bench = options.get("bench", BENCH)
    return rate.judge(bench, options.get("rate_gbps", RATE), run_data(**options), 0.150)


def write_run(folder, data, rate_gbps, bench=BENCH):
    lines = [" ".join(f"{name:<20}" for name in bench.columns)]
    lines += [" ".join(f"{data[name][index]:.12e}" for name in bench.columns) for index in range(len(data["time"]))]
    (Path(folder) / rate.file_name(rate_gbps)).write_text("\n".join(lines) + "\n")


class Pattern(unittest.TestCase):
    def test_prbs7_period(self):
        bits = rate.prbs7()
        self.assertEqual(len(bits), 127)
        self.assertEqual(sum(bits), 64)
        runs = [len(run) for run in re.findall(r"0+|1+", "".join(map(str, bits)))]
        self.assertEqual(max(runs), 7)
        self.assertEqual(bits[:8], [1, 1, 1, 1, 1, 1, 1, 0])

    def test_wrapped_bits(self):
        bits = rate.prbs7()
        pattern = rate.wrapped_pattern(4)
        self.assertEqual(pattern[:4], bits[-4:])
        self.assertEqual(pattern[4:131], bits)
        self.assertEqual(pattern[131:], bits[:4])

    def test_deck_source_is_the_generators(self):
        for name, bench in rate.BENCHES.items():
            with self.subTest(bench=name):
                text = (ROOT / bench.deck).read_text()
                self.assertEqual(rate.deck_source(text), rate.source_lines(name))

    def test_deck_rates_and_length(self):
        for name, bench in rate.BENCHES.items():
            with self.subTest(bench=name):
                text = (ROOT / bench.deck).read_text()
                self.assertEqual(rate.deck_rates(text), [f"{listed:g}" for listed in bench.rates])
                (stop,) = re.findall(r"(?m)^\s*let stop = (\d+)n/\$rate$", text)
                self.assertEqual(int(stop), len(rate.wrapped_pattern(bench.wrapped)))
                self.assertLessEqual(len(bench.rates), 6)

    def test_deck_writes_the_judged_columns(self):
        for name, bench in rate.BENCHES.items():
            with self.subTest(bench=name):
                text = (ROOT / bench.deck).read_text()
                (columns,) = re.findall(r"(?m)^\s*wrdata rate_\{\$rate\}\.txt (.+)$", text)
                self.assertEqual(columns.split(), bench.columns[1:])

    def test_rates_span_floor_and_target(self):
        # each list starts at its row's floor and reaches past its target
        for bench, floor, target in ((CMOS_BENCH, 4, 6), (BENCH, 5, 8)):
            with self.subTest(bench=bench.cell):
                self.assertEqual(min(bench.rates), floor)
                self.assertGreater(max(bench.rates), target)

    def test_load_is_the_transient_bench_cmlbuf(self):
        def load(path):
            text = (ROOT / path).read_text()
            self.assertNotIn(".subckt", text.lower())
            (line,) = re.findall(r"(?m)^xload .*$", text)
            return line

        self.assertEqual(load(BENCH.deck), "xload y y_n z z_n vbn vdd 0 cmlbuf_x1")
        self.assertEqual(load(BENCH.deck), load("cells/cmos2cml_x1/bench_tran.sp"))


class Limits(unittest.TestCase):
    def test_half_the_least_swing(self):
        self.assertAlmostEqual(rate.cml_level(), 0.150)

    def test_least_rate(self):
        self.assertEqual(rate.least_rate(NAME), 5)
        self.assertEqual(rate.least_rate(CMOS_NAME), 4)

    def test_no_row(self):
        with self.assertRaises(ThruvoError):
            rate.least_rate("nokit_rate")


class MaxRate(unittest.TestCase):
    def test_failing_rate_below_a_passing_one(self):
        for verdicts in ({4: True, 5: False, 6.4: True, 8: True}, {8: True, 6.4: True, 5: False, 4: True}):
            self.assertEqual(rate.max_rate(verdicts), (4, False))

    def test_failing_rate_above(self):
        for verdicts in ({4: True, 5: True, 6.4: False}, {6.4: False, 5: True, 4: True}):
            self.assertEqual(rate.max_rate(verdicts), (5, False))

    def test_top_rate_passing_is_a_lower_bound(self):
        for verdicts in ({4: True, 12.5: True}, {12.5: True, 4: True}):
            self.assertEqual(rate.max_rate(verdicts), (12.5, True))
        lines = rate.report([rate.Verdict(4, True), rate.Verdict(12.5, True)], 5)
        self.assertEqual([line for line in lines if line.startswith("max_rate_gbps")], ["max_rate_gbps = 12.5"])
        self.assertTrue(any("lower bound" in line and "extended" in line for line in lines))

    def test_one_listed_rate_passing(self):
        lines = rate.report([rate.Verdict(8, True)], 8)
        self.assertIn("max_rate_gbps = 8", lines)
        self.assertTrue(any("one listed rate" in line and "lower bound" in line for line in lines))
        self.assertFalse(any("extended" in line for line in lines))
        lines = rate.report([rate.Verdict(8, False, "output: stuck")], 8)
        self.assertIn("max_rate_gbps = 0", lines)

    def test_lowest_failing(self):
        for verdicts in ({4: False, 5: True}, {5: True, 4: False}):
            self.assertEqual(rate.max_rate(verdicts), (0, False))
        lines = rate.report([rate.Verdict(4, False, "output: stuck"), rate.Verdict(5, True)], 5)
        self.assertIn("max_rate_gbps = 0", lines)
        self.assertTrue(any("fails the specification's minimum of 5 Gb/s" in line for line in lines))

    def test_under_the_minimum(self):
        lines = rate.report([rate.Verdict(4, True), rate.Verdict(5, False)], 5)
        self.assertIn("max_rate_gbps = 4", lines)
        self.assertTrue(any("under the specification's minimum of 5 Gb/s" in line for line in lines))

    def test_no_rates(self):
        with self.assertRaises(ThruvoError):
            rate.max_rate({})

    def test_only_the_figure_reads_as_a_figure(self):
        verdicts = [judge(rate_gbps=4), judge(rate_gbps=5, high=0.1), judge(rate_gbps=6.4, stuck=VDD)]
        lines = rate.report(verdicts, 5, [1.0, 2.0, 3.0])
        for pattern in (THRUVO_FIGURE, SIGNOFF_VALUE):
            self.assertEqual([line for line in lines if pattern.match(line)], ["max_rate_gbps = 4"])


class JudgeCml(unittest.TestCase):
    def test_clean_copy(self):
        verdict = judge()
        self.assertTrue(verdict.passed, verdict)
        self.assertAlmostEqual(verdict.latency, 60e-12, delta=0.5e-12)
        self.assertAlmostEqual(verdict.input_delay, 0, delta=0.5e-12)
        self.assertEqual(verdict.failing, 0)

    def test_just_past_the_level_on_each_side(self):
        for high, low, passed in ((0.151, 0.38, True), (0.149, 0.38, False), (0.38, 0.151, True), (0.38, 0.149, False)):
            verdict = judge(high=high, low=low)
            self.assertEqual(verdict.passed, passed, (high, low, verdict))
            self.assertAlmostEqual(abs(verdict.worst), min(high, low), delta=1e-9)

    def test_wrong_sign(self):
        verdict = judge(high=-0.38, low=-0.38)
        self.assertFalse(verdict.passed)
        self.assertIn("output", verdict.reason)

    def test_one_wrong_bit(self):
        out = rate.wrapped_pattern(BENCH.wrapped)
        out[BENCH.wrapped + 40] ^= 1
        self.assertFalse(judge(out=out).passed)

    def test_swallowed_pulse(self):
        out = rate.wrapped_pattern(BENCH.wrapped)

        # bit 13 is the lone 1 after six 0s
        self.assertEqual(out[BENCH.wrapped + 12 : BENCH.wrapped + 15], [0, 1, 0])
        out[BENCH.wrapped + 13] = 0
        verdict = judge(out=out)
        self.assertFalse(verdict.passed)
        self.assertIn("swallowed", verdict.reason)

    def test_stuck_at_each_rail(self):
        for stuck in (VDD, 0.0):
            self.assertFalse(judge(stuck=stuck).passed, stuck)

    def test_stuck_at_each_polarity(self):
        for high, low in ((0.38, -0.38), (-0.38, 0.38)):
            verdict = judge(high=high, low=low)
            self.assertFalse(verdict.passed, (high, low))

    def test_pure_delay_between_half_a_bit_and_a_bit(self):
        verdict = judge(delay=0.7 * UI)
        self.assertTrue(verdict.passed, verdict)
        self.assertAlmostEqual(verdict.latency, 0.7 * UI, delta=0.5e-12)

    def test_pure_delay_above_a_bit(self):
        # the architecture's case: 145 ps at 8 Gb/s read 20 ps when paired with the nearest crossing
        for delay in (145e-12, 1.6 * UI):
            verdict = judge(delay=delay)
            self.assertTrue(verdict.passed, (delay, verdict))
            self.assertAlmostEqual(verdict.latency, delay, delta=0.5e-12)

    def test_latency_at_the_wrapped_bound(self):
        self.assertTrue(judge(delay=1.95 * UI).passed)

    def test_latency_past_the_wrapped_bits(self):
        verdict = judge(delay=2.05 * UI)
        self.assertFalse(verdict.passed)
        self.assertIn("wrapped bits", verdict.reason)

    def test_input_delay_counts_against_the_wrapped_bits(self):
        # 1.1 bits of latency alone would fit the four wrapped bits; with 1.0 of input delay they do not
        verdict = judge(input_delay=1.0 * UI, delay=1.1 * UI)
        self.assertFalse(verdict.passed)
        self.assertIn("input delay and latency", verdict.reason)
        self.assertAlmostEqual(verdict.input_delay, 1.0 * UI, delta=0.5e-12)
        self.assertTrue(judge(input_delay=0.8 * UI, delay=1.1 * UI).passed)

    def test_glitch(self):
        data = run_data()
        time = data["time"]
        start = bisect.bisect_left(time, (BENCH.wrapped + 2.3) * UI)
        y, y_n = list(data["v(y)"]), list(data["v(y_n)"])
        for index in range(start, start + 5):
            y[index], y_n[index] = y_n[index], y[index]
        data["v(y)"], data["v(y_n)"] = tuple(y), tuple(y_n)
        verdict = rate.judge(BENCH, RATE, data, 0.150)
        self.assertFalse(verdict.passed)

    def test_input_not_the_pattern(self):
        sent = rate.wrapped_pattern(BENCH.wrapped)
        sent[BENCH.wrapped + 20] ^= 1
        verdict = judge(sent=sent)
        self.assertFalse(verdict.passed)
        self.assertIn("input", verdict.reason)

    def test_run_cut_short(self):
        data = run_data()
        count = len(data["time"]) // 2
        data = {name: values[:count] for name, values in data.items()}
        with self.assertRaises(ThruvoError):
            rate.judge(BENCH, RATE, data, 0.150)


class JudgeCmos(unittest.TestCase):
    """cml2cmos_x1's bench: a CML input through two stages and a CMOS output at 10% of each rail."""

    def cmos(self, **options):
        return judge(bench=CMOS_BENCH, **dict(dict(high=1.0, low=0.0), **options))

    def test_clean_copy(self):
        verdict = self.cmos()
        self.assertTrue(verdict.passed, verdict)
        self.assertAlmostEqual(verdict.latency, 60e-12, delta=0.5e-12)
        self.assertEqual(verdict.failing, 0)

    def test_just_past_ten_percent_of_each_rail(self):
        for high, low, passed in ((0.91, 0.0, True), (0.89, 0.0, False), (1.0, 0.09, True), (1.0, 0.11, False)):
            verdict = self.cmos(high=high, low=low)
            self.assertEqual(verdict.passed, passed, (high, low, verdict))
        self.assertEqual(LEVEL, 0.1)

    def test_stuck_at_each_rail(self):
        for stuck in (VDD, 0.0):
            verdict = self.cmos(stuck=stuck)
            self.assertFalse(verdict.passed, stuck)
            self.assertIn("stuck output", verdict.reason)

    def test_swallowed_pulse(self):
        out = rate.wrapped_pattern(CMOS_BENCH.wrapped)
        self.assertEqual(out[CMOS_BENCH.wrapped + 12 : CMOS_BENCH.wrapped + 15], [0, 1, 0])
        out[CMOS_BENCH.wrapped + 13] = 0
        verdict = self.cmos(out=out)
        self.assertFalse(verdict.passed)
        self.assertIn("swallowed", verdict.reason)

    def test_glitch(self):
        data = run_data(bench=CMOS_BENCH, high=1.0, low=0.0)
        start = bisect.bisect_left(data["time"], (CMOS_BENCH.wrapped + 2.3) * UI)
        y = list(data["v(y)"])
        for index in range(start, start + 5):
            y[index] = VDD - y[index]
        data["v(y)"] = tuple(y)
        self.assertFalse(rate.judge(CMOS_BENCH, RATE, data, 0.150).passed)

    def test_pure_delays(self):
        # between half a bit and a bit, the architecture's 145 ps, and above a bit
        for delay in (0.7 * UI, 145e-12, 1.6 * UI):
            verdict = self.cmos(delay=delay)
            self.assertTrue(verdict.passed, (delay, verdict))
            self.assertAlmostEqual(verdict.latency, delay, delta=0.5e-12)

    def test_input_delay_of_the_source_stages(self):
        verdict = self.cmos(input_delay=0.9 * UI, delay=1.2 * UI)
        self.assertTrue(verdict.passed, verdict)
        self.assertAlmostEqual(verdict.input_delay, 0.9 * UI, delta=0.5e-12)
        self.assertAlmostEqual(verdict.latency, 1.2 * UI, delta=0.5e-12)

    def test_shift_at_and_past_the_wrapped_bits(self):
        # six wrapped bits hold four bits of input delay and latency
        self.assertTrue(self.cmos(input_delay=2.3 * UI, delay=1.6 * UI).passed)
        verdict = self.cmos(input_delay=2.5 * UI, delay=1.6 * UI)
        self.assertFalse(verdict.passed)
        self.assertIn("wrapped bits", verdict.reason)

    def test_input_swallowed_by_the_source(self):
        sent = rate.wrapped_pattern(CMOS_BENCH.wrapped)
        sent[CMOS_BENCH.wrapped + 13] = 0
        verdict = self.cmos(sent=sent)
        self.assertFalse(verdict.passed)
        self.assertTrue(verdict.reason.startswith("input v(a) v(a_n)"), verdict.reason)

    def test_polarity(self):
        inverting = rate.RateBench(**dict(CMOS_BENCH.__dict__, inverting=True))
        self.assertFalse(judge(bench=inverting, high=1.0, low=0.0).passed)
        self.assertTrue(judge(bench=inverting, high=0.0, low=1.0).passed)
        self.assertFalse(self.cmos(high=0.0, low=1.0).passed)

    def test_eye(self):
        with tempfile.TemporaryDirectory() as folder:
            for listed in CMOS_BENCH.rates:
                write_run(folder, run_data(listed, delay=0.4e-9 / listed, bench=CMOS_BENCH, high=1.0, low=0.0),
                          listed, CMOS_BENCH)
            path = rate.eye(CMOS_NAME, folder)
            self.assertEqual(path.name, "eye_10.png")
            self.assertGreater(path.stat().st_size, 10000)


class Files(unittest.TestCase):
    def test_garbled(self):
        for listed in (4, 5, 6.4, 8):
            with self.assertRaises(ThruvoError, msg=listed):
                rate.read_rate(BENCH, CASES / "garbled", listed)

    def test_missing_rates(self):
        done = run_module("thruvo.rate", NAME, str(CASES / "garbled"))
        self.assertEqual(done.returncode, 1)
        self.assertIn("lacks rate_10.txt, rate_12.5.txt", done.stderr)
        self.assertNotIn("max_rate_gbps", done.stdout)

    def test_no_folder(self):
        done = run_module("thruvo.rate", NAME, str(CASES / "nokit"))
        self.assertEqual(done.returncode, 1)

    def test_unknown_bench(self):
        done = run_module("thruvo.rate", "nokit_rate", str(CASES / "garbled"))
        self.assertEqual(done.returncode, 1)
        self.assertIn("no rate bench 'nokit_rate'", done.stderr)


class Post(unittest.TestCase):
    """The post on a whole synthetic run, one rate missing or all there."""

    def write(self, folder, skip=None, log=True):
        for listed in BENCH.rates:
            if listed != skip:
                weak = listed >= 10
                write_run(folder, run_data(listed, delay=0.4e-9 / listed, high=0.1 if weak else 0.38), listed)
        if log:
            times = "".join("Total analysis time (seconds) = 1.5\n" for _ in BENCH.rates)
            (Path(folder) / "ngspice.log").write_text(times)

    def test_all_rates(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write(folder)
            done = run_module("thruvo.rate", NAME, folder)
            self.assertEqual(done.returncode, 0, done.stderr)
            figures = [line for line in done.stdout.splitlines() if line.startswith("max_rate_gbps")]
            self.assertEqual(figures, ["max_rate_gbps = 8"])
            self.assertIn("rate 10 Gb/s fail", done.stdout)
            self.assertIn("ngspice analysis time 7.5 s for 5 rates", done.stdout)

            # the eye at the figure's rate and at one picked
            self.assertEqual(rate.eye(NAME, folder).name, "eye_8.png")
            self.assertGreater((Path(folder) / "eye_8.png").stat().st_size, 10000)
            self.assertEqual(rate.eye(NAME, folder, 10).name, "eye_10.png")
            with self.assertRaises(ThruvoError):
                rate.eye(NAME, folder, 7)

    def test_a_rate_missing(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write(folder, skip=6.4)
            done = run_module("thruvo.rate", NAME, folder)
            self.assertEqual(done.returncode, 1)
            self.assertIn("lacks rate_6.4.txt", done.stderr)

    def test_no_log(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write(folder, log=False)
            done = run_module("thruvo.rate", NAME, folder)
            self.assertEqual(done.returncode, 1)
            self.assertIn("no ngspice log", done.stderr)


class Plot(unittest.TestCase):
    def test_rate_without_plot(self):
        with self.assertRaises(ThruvoError):
            sim.plotted_benches("inv_ref", sim.load_benches("inv_ref"), False, 8)

    def test_no_rate_bench(self):
        with self.assertRaisesRegex(ThruvoError, "no rate bench"):
            sim.plotted_benches("inv_ref", sim.load_benches("inv_ref"), True, None)

    def test_unlisted_rate(self):
        entries = sim.load_benches("cmos2cml_x1", [NAME])
        self.assertEqual(sim.plotted_benches("cmos2cml_x1", entries, True, 12.5), [NAME])
        with self.assertRaisesRegex(ThruvoError, "lists no rate 7"):
            sim.plotted_benches("cmos2cml_x1", entries, True, 7)
        entries = sim.load_benches("cml2cmos_x1")
        self.assertEqual(sim.plotted_benches("cml2cmos_x1", entries, True, 4), [CMOS_NAME])
        with self.assertRaisesRegex(ThruvoError, "lists no rate 12.5"):
            sim.plotted_benches("cml2cmos_x1", entries, True, 12.5)


class SecondOpinion(unittest.TestCase):
    """The sweep's verdict at 8 Gb/s at tt on the schematic against the eye opening read by a few lines here.

    The lines here fold the differential by the bit period, put the centre half a bit from
    the mean phase of its zero crossings, find the whole bits of latency by the best
    match, and take the least differential of the right sign at the centre.
    """

    RATE = 8

    def test_verdict_against_opening(self):
        (entry,) = sim.load_benches(BENCH.cell, [NAME])
        body = sim.bench_body(BENCH.deck)
        body = re.sub(r"(?m)^(\s*foreach rate) .*$", rf"\1 {self.RATE:g}", body)
        folder = ROOT / "build" / "sim" / "rate_second_opinion"
        netlist = sim.cell_netlist(BENCH.cell, schematic=True)
        sim.run_deck(folder, f"{NAME} at tt, {self.RATE:g} Gb/s; written by tests/test_rate.py", corners()["tt"],
                     sim.bench_netlists(entry, netlist, "schematic"), body)

        path = folder / rate.file_name(self.RATE)
        verdict = rate.judge(BENCH, self.RATE, rate.read_rate(BENCH, folder, self.RATE), rate.cml_level())

        # a few lines of our own
        rows = [[float(word) for word in line.split()] for line in path.read_text().splitlines()[1:]]
        time = [row[0] for row in rows]
        difference = [row[2] - row[3] for row in rows]
        ui = 1e-9 / self.RATE
        zeros = [time[i] - difference[i] * (time[i + 1] - time[i]) / (difference[i + 1] - difference[i])
                 for i in range(len(rows) - 1) if (difference[i] > 0) != (difference[i + 1] > 0)]
        angle = math.atan2(sum(math.sin(2 * math.pi * t / ui) for t in zeros),
                           sum(math.cos(2 * math.pi * t / ui) for t in zeros))
        centre = (angle / (2 * math.pi) % 1 + 0.5) * ui

        def at(t):
            i = bisect.bisect_left(time, t)
            return difference[i - 1] + (difference[i] - difference[i - 1]) * (t - time[i - 1]) / (time[i] - time[i - 1])

        state, bits = 0x7F, []
        for _ in range(127):
            bits.append(state >> 6)
            state = ((state << 1) | ((state >> 6) ^ (state >> 5)) & 1) & 0x7F
        openings = [
            min((1 if bits[k] else -1) * at(centre + (shift + k) * ui) for k in range(127))
            for shift in range(3, 8)
            if time[0] < centre + shift * ui and centre + (shift + 126) * ui < time[-1]
        ]
        opening = max(openings)

        print(f"\n{NAME} at {self.RATE:g} Gb/s, tt, schematic: sweep {'pass' if verdict.passed else 'fail'},"
              f" worst sample {verdict.worst * 1e3:+.1f} mV; eye opening here {opening * 1e3:.1f} mV")
        self.assertEqual(verdict.passed, opening > 0.150)
        self.assertTrue(verdict.passed)


if __name__ == "__main__":
    unittest.main()
