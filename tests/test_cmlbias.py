import math
import tempfile
import tomllib
import unittest
from pathlib import Path

from thruvo import measure, rate, sim
from thruvo.errors import ThruvoError
from thruvo.kit import ROOT
from tests import run_module
from tests.test_measure import BenchFolder, within, write_wrdata
from tests.test_rate import THRUVO_FIGURE, run_data, write_run

CONFIG = ROOT / "signoff" / "central.toml"
VDD = 1.2
DC_COLUMNS = ["v-sweep", "i(vdrain)", "v(vbn)", "v(swref)", "v(vdd)"]
STARTUP_COLUMNS = ["time", "i(vdrain)", "v(vbn)", "v(vdd)"]

CHAIN_NAME = "cmlbuf_x1_chain_rate"
CHAIN = rate.BENCHES[CHAIN_NAME]
CHAIN_RATE = 8
CHAIN_UI = 1e-9 / CHAIN_RATE
RIPPLE_ROW = "cmlbuf_x1_chain_ripple"


def project_row(name):
    """The project's own [[spec]] row of central.toml by name."""
    rows = [row for row in tomllib.loads(CONFIG.read_text())["spec"] if row["name"] == name]
    if len(rows) != 1:
        raise AssertionError(f"{len(rows)} rows named {name} in central.toml")
    return rows[0]


def within_row(name, value):
    row = project_row(name)
    return ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])


# Bias cell's drain sweep
def saturated(v, low, high):
    """The tail on a straight line through low at 0.25 V and high at 0.6 V."""
    return low + (high - low) * (v - 0.25) / 0.35


def mirror_sweep(low=185e-6, high=215e-6, swref=0.82, stop=0.7, step=0.01, edge=0.15, start=0.0):
    """Rows of dc.txt: the tail on the saturated line above edge, falling straight to 0 at 0 V below it.

    edge lies on a sample, so every interpolation is exact. i(vdrain) is the tail's negative.
    """
    rows = []
    for index in range(round(start / step), round(stop / step) + 1):
        v = index * step
        tail = saturated(v, low, high) if v >= edge - 1e-9 else saturated(edge, low, high) * v / edge
        rows.append((v, -tail, 0.44, swref, VDD))
    return rows


def expected_knee(low, high, edge=0.15):
    """Drain voltage in V where mirror_sweep first reaches 95% of its current at 0.6 V."""
    level = 0.95 * high
    if level >= saturated(edge, low, high):
        return 0.25 + (level - low) * 0.35 / (high - low)
    return level / saturated(edge, low, high) * edge


class MirrorSweep(BenchFolder):
    BENCH = "cmlbias_dc"
    COLUMNS = DC_COLUMNS
    FILE = "dc.txt"

    def test_every_figure_in_order(self):
        found = self.figures(mirror_sweep(low=185e-6, high=215e-6, swref=0.82))
        self.assertEqual([name for name, _ in found], ["tail_ua", "tail_ua", "knee_mv", "swref_mv"])
        for (_, value), wanted in zip(found, (185, 215, expected_knee(185e-6, 215e-6) * 1e3, 380)):
            self.assertAlmostEqual(value, wanted, delta=1e-6)

    def test_unequal_tails_in_both_orders(self):
        for low, high in [(185e-6, 215e-6), (215e-6, 185e-6)]:
            with self.subTest(low=low, high=high):
                found = self.values(mirror_sweep(low=low, high=high), "tail_ua")
                self.assertEqual([round(value, 6) for value in found], [round(low * 1e6, 6), round(high * 1e6, 6)])

    def test_tail_just_past_each_limit(self):
        for tails, inside in [((179.9e-6, 200e-6), False), ((200e-6, 180.1e-6), True),
                              ((219.9e-6, 200e-6), True), ((200e-6, 220.1e-6), False)]:
            with self.subTest(tails=tails):
                found = self.values(mirror_sweep(*tails), "tail_ua")
                self.assertEqual([round(value, 6) for value in found], [round(tail * 1e6, 6) for tail in tails])
                self.assertEqual(all(within("cmlbias_dc.tail_ua", value) for value in found), inside)

    def test_knee_on_each_part_of_the_curve(self):
        # a rising tail reaches 95% on its saturated line, a falling one below the edge
        for low, high in [(185e-6, 215e-6), (215e-6, 185e-6)]:
            with self.subTest(low=low, high=high):
                (found,) = self.values(mirror_sweep(low=low, high=high), "knee_mv")
                self.assertAlmostEqual(found, expected_knee(low, high) * 1e3, delta=1e-6)
        self.assertGreater(expected_knee(185e-6, 215e-6), 0.15)
        self.assertLess(expected_knee(215e-6, 185e-6), 0.15)

    def test_swref_below_vdd(self):
        for swref, wanted in [(0.82, 380.0), (0.80, 400.0)]:
            with self.subTest(swref=swref):
                (found,) = self.values(mirror_sweep(swref=swref), "swref_mv")
                self.assertAlmostEqual(found, wanted, delta=1e-6)

    def test_sweep_that_stops_short(self):
        with self.assertRaisesRegex(ThruvoError, "does not reach 0.6 V"):
            self.figures(mirror_sweep(stop=0.59))
        with self.assertRaisesRegex(ThruvoError, "does not reach 0.25 V"):
            self.figures(mirror_sweep(start=0.3))

    def test_tail_without_current(self):
        rows = [(v, 0.0, vbn, swref, vdd) for v, _, vbn, swref, vdd in mirror_sweep()]
        with self.assertRaisesRegex(ThruvoError, "no current"):
            self.figures(rows)

        # i(vdrain) taken with the wrong sign
        rows = [(v, -i, vbn, swref, vdd) for v, i, vbn, swref, vdd in mirror_sweep()]
        with self.assertRaisesRegex(ThruvoError, "no current"):
            self.figures(rows)

    def test_knee_before_the_sweep(self):
        rows = [(v, -210e-6 - 10e-6 * v, vbn, swref, vdd) for v, _, vbn, swref, vdd in mirror_sweep()]
        with self.assertRaisesRegex(ThruvoError, "knee lies outside the sweep"):
            self.figures(rows)

    def test_moving_supply(self):
        rows = [(v, i, vbn, swref, VDD + 0.01 * v) for v, i, vbn, swref, _ in mirror_sweep()]
        with self.assertRaisesRegex(ThruvoError, "constant"):
            self.figures(rows)

    def bad_files(self):
        """{case: text of dc.txt, None for none}, each of which must fail."""
        write_wrdata(self.folder / "dc.txt", DC_COLUMNS, mirror_sweep())
        good = (self.folder / "dc.txt").read_text()
        lines = good.splitlines()
        return {
            "missing": None,
            "empty": "",
            "garbled": "\n".join(lines[:20] + [lines[20].replace("e", "x", 1)] + lines[21:]) + "\n",
            "nan": "\n".join(lines[:20] + [lines[20].replace(lines[20].split()[1], "nan")] + lines[21:]) + "\n",
            "truncated row": "\n".join(lines[:20] + [" ".join(lines[20].split()[:3])] + lines[21:]) + "\n",
            "truncated file": good[: len(good) // 2],
            "columns": good.replace("v(swref)", "v(vbp)", 1),
        }

    def write_case(self, text):
        path = self.folder / "dc.txt"
        path.unlink(missing_ok=True)
        if text is not None:
            path.write_text(text)

    def test_bad_files(self):
        for case, text in self.bad_files().items():
            with self.subTest(case=case):
                self.write_case(text)
                with self.assertRaises(ThruvoError):
                    measure.measure("cmlbias_dc", self.folder)

    def test_command_line_on_bad_files(self):
        for case, text in self.bad_files().items():
            with self.subTest(case=case):
                self.write_case(text)
                done = run_module("thruvo.measure", "cmlbias_dc", str(self.folder))
                self.assertNotEqual(done.returncode, 0)
                self.assertEqual(done.stdout, "")
                self.assertIn("thruvo.measure:", done.stderr)

    def test_command_line(self):
        write_wrdata(self.folder / "dc.txt", DC_COLUMNS, mirror_sweep(low=185e-6, high=215e-6, swref=0.82))
        done = run_module("thruvo.measure", "cmlbias_dc", str(self.folder))
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertEqual(done.stdout.splitlines(),
                         ["tail_ua = 185", "tail_ua = 215", f"knee_mv = {expected_knee(185e-6, 215e-6) * 1e3:.6g}",
                          "swref_mv = 380"])


# Bias cell's start-up
def startup(final=218e-6, start=2e-9, rise=8e-9, stop=40e-9, step=10e-12, creep=0.0):
    """Rows of startup.txt: VDD ramps over 1 ns, the tail rises straight from 0 at start to final at start + rise.

    creep is the share of the current at the end by which the tail then climbs straight
    over the last 10% of the run.
    """
    amount = creep * final / (1 - creep)
    settled = stop - 0.1 * stop
    rows = []
    for index in range(round(stop / step) + 1):
        t = index * step
        tail = final * min(max((t - start) / rise, 0.0), 1.0) + amount * max(t - settled, 0.0) / (stop - settled)
        rows.append((t, -tail, 0.44 * tail / final, VDD * min(t / 1e-9, 1.0)))
    return rows


class Startup(BenchFolder):
    BENCH = "cmlbias_startup"
    COLUMNS = STARTUP_COLUMNS
    FILE = "startup.txt"

    def test_ninety_percent_of_the_final_current(self):
        for start, rise in [(2e-9, 8e-9), (1e-9, 15e-9)]:
            with self.subTest(start=start, rise=rise):
                found = self.figures(startup(start=start, rise=rise))
                self.assertEqual([name for name, _ in found], ["startup_ns"])
                self.assertAlmostEqual(found[0][1], (start + 0.9 * rise) * 1e9, delta=1e-6)

    def test_final_current_is_the_one_at_the_end(self):
        # 0.4% more over the last 4 ns: 90% of the end, not of the plateau
        rows = startup(creep=0.004)
        final = -rows[-1][1]
        (found,) = self.values(rows, "startup_ns")
        self.assertAlmostEqual(found, 2 + 8 * 0.9 * final / 218e-6, delta=1e-6)

    def test_moving_just_under_and_past_the_settling_limit(self):
        self.assertEqual(len(self.values(startup(creep=0.0049), "startup_ns")), 1)
        with self.assertRaisesRegex(ThruvoError, "has not settled"):
            self.figures(startup(creep=0.0051))

    def test_start_up_still_rising_at_the_end(self):
        with self.assertRaisesRegex(ThruvoError, "has not settled"):
            self.figures(startup(start=5e-9, rise=34e-9))
        rows = [(t, -218e-6 * (1 - math.exp(-t / 10e-9)), vbn, vdd) for t, _, vbn, vdd in startup()]
        with self.assertRaisesRegex(ThruvoError, "has not settled"):
            self.figures(rows)

    def test_start_up_that_never_reaches_ninety_percent(self):
        rows = [(t, 0.0, 0.0, vdd) for t, _, _, vdd in startup()]
        with self.assertRaisesRegex(ThruvoError, "no current"):
            self.figures(rows)

        # the tail at its final current from the first sample never rises through 90%
        rows = [(t, -218e-6, vbn, vdd) for t, _, vbn, vdd in startup()]
        with self.assertRaisesRegex(ThruvoError, "never crosses|never rises"):
            self.figures(rows)

        # a kick above 90% before the slow rise is a fall through 90% first
        rows = [(t, -230e-6 if t < 0.5e-9 else i, vbn, vdd) for t, i, vbn, vdd in startup()]
        with self.assertRaisesRegex(ThruvoError, "never rises"):
            self.figures(rows)

    def test_current_with_the_wrong_sense(self):
        rows = [(t, -i, vbn, vdd) for t, i, vbn, vdd in startup()]
        with self.assertRaisesRegex(ThruvoError, "no current"):
            self.figures(rows)

    def bad_files(self):
        write_wrdata(self.folder / "startup.txt", STARTUP_COLUMNS, startup(step=100e-12))
        good = (self.folder / "startup.txt").read_text()
        lines = good.splitlines()
        return {
            "missing": None,
            "garbled": "\n".join(lines[:50] + [lines[50].replace("e", "x", 1)] + lines[51:]) + "\n",
            "nan": "\n".join(lines[:50] + [lines[50].replace(lines[50].split()[1], "nan")] + lines[51:]) + "\n",
            "truncated row": "\n".join(lines[:50] + [" ".join(lines[50].split()[:2])] + lines[51:]) + "\n",
            "truncated file": good[: len(good) // 2],
            "repeated time": "\n".join(lines[:50] + [lines[49]] + lines[50:]) + "\n",
        }

    def test_bad_files(self):
        for case, text in self.bad_files().items():
            with self.subTest(case=case):
                path = self.folder / "startup.txt"
                path.unlink(missing_ok=True)
                if text is not None:
                    path.write_text(text)
                with self.assertRaises(ThruvoError):
                    measure.measure("cmlbias_startup", self.folder)
                done = run_module("thruvo.measure", "cmlbias_startup", str(self.folder))
                self.assertNotEqual(done.returncode, 0)
                self.assertEqual(done.stdout, "")


# Chain's rate bench
def chain_run(ripple=6e-3, spikes=True):
    """Columns of a clean 8 Gb/s chain run whose VBN climbs straight by ripple over the judged bits.

    With spikes, VBN also jumps by 50 mV for a sample in the first and in the last wrapped
    bits, outside the judged span.
    """
    data = run_data(CHAIN_RATE, delay=40e-12, bench=CHAIN, input_delay=40e-12)
    slope = ripple / (rate.JUDGED * CHAIN_UI)
    vbn = [0.44 + slope * t for t in data["time"]]
    if spikes:
        for bit in (2, CHAIN.wrapped + rate.JUDGED + 2):
            index = min(range(len(vbn)), key=lambda i: abs(data["time"][i] - (bit + 0.5) * CHAIN_UI))
            vbn[index] += 0.05
    data[CHAIN.ripple] = tuple(vbn)
    return data


class ChainRipple(unittest.TestCase):
    def judge(self, data):
        return rate.judge(CHAIN, CHAIN_RATE, data, 0.150)

    def test_ripple_over_the_judged_bits(self):
        for ripple in (4e-3, 6e-3):
            with self.subTest(ripple=ripple):
                verdict = self.judge(chain_run(ripple))
                self.assertTrue(verdict.passed, verdict)
                self.assertAlmostEqual(verdict.ripple, ripple, delta=1e-9)

    def test_span_in_the_patterns_own_times(self):
        # the judged bits from 5 to 132 bits, not shifted by input delay and latency
        self.assertEqual(rate.judged_span(CHAIN, CHAIN_UI), (5 * CHAIN_UI, 132 * CHAIN_UI))
        data = chain_run(spikes=False)
        time = data["time"]
        start, end = 5 * CHAIN_UI, 132 * CHAIN_UI

        # dips in the half bit either side, clear of the samples on the span's ends
        guard = (time[1] - time[0]) / 2
        values = list(data[CHAIN.ripple])
        for index, t in enumerate(time):
            if start - 0.5 * CHAIN_UI < t < start - guard or end + guard < t < end + 0.5 * CHAIN_UI:
                values[index] -= 0.02
        data[CHAIN.ripple] = tuple(values)
        self.assertAlmostEqual(rate.ripple(CHAIN, CHAIN_RATE, data), 6e-3, delta=1e-9)

    def test_ripple_just_past_the_projects_row(self):
        limit = project_row(RIPPLE_ROW)["max"]
        self.assertEqual(project_row(RIPPLE_ROW)["figure"], f"{CHAIN_NAME}.vbn_ripple_mv")
        for ripple, inside in [(limit - 0.01, True), (limit + 0.01, False)]:
            with self.subTest(ripple=ripple):
                lines = rate.report([self.judge(chain_run(ripple * 1e-3))], rate.least_rate(CHAIN_NAME))
                (found,) = sim.parse_figures("\n".join(line for line in lines if "ripple" in line), "report")
                self.assertEqual(found[0], "vbn_ripple_mv")
                self.assertAlmostEqual(found[1], ripple, delta=1e-6)
                self.assertEqual(within_row(RIPPLE_ROW, found[1]), inside)

    def test_ripple_of_a_failing_rate_is_printed(self):
        data = chain_run()
        for name in CHAIN.output:
            data[name] = tuple(VDD for _ in data["time"])
        verdict = self.judge(data)
        self.assertFalse(verdict.passed)
        lines = rate.report([verdict], 8)
        self.assertEqual([line for line in lines if THRUVO_FIGURE.match(line)],
                         ["vbn_ripple_mv = 6", "max_rate_gbps = 0"])

    def test_missing_ripple_column(self):
        data = chain_run()
        del data[CHAIN.ripple]
        with self.assertRaisesRegex(ThruvoError, "no column v\\(vbn\\)"):
            self.judge(data)
        with self.assertRaisesRegex(ThruvoError, "names no ripple column"):
            rate.ripple(rate.BENCHES["cmlbuf_x1_rate"], CHAIN_RATE, data)

    def test_other_benches_print_no_ripple(self):
        bench = rate.BENCHES["cmlbuf_x1_rate"]
        verdict = rate.judge(bench, CHAIN_RATE, run_data(CHAIN_RATE, bench=bench), 0.150)
        self.assertIsNone(verdict.ripple)
        self.assertNotIn("v(vbn)", bench.columns)
        self.assertFalse(any("ripple" in line for line in rate.report([verdict], 8)))


class ChainPost(unittest.TestCase):
    def write(self, folder, data, columns=None):
        bench = CHAIN if columns is None else rate.RateBench(**dict(CHAIN.__dict__, ripple=None))
        write_run(folder, data, CHAIN_RATE, bench)
        (Path(folder) / "ngspice.log").write_text("Total analysis time (seconds) = 1.5\n")

    def test_post_prints_the_rate_and_the_ripple(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write(folder, chain_run(4.5e-3))
            done = run_module("thruvo.rate", CHAIN_NAME, folder)
            self.assertEqual(done.returncode, 0, done.stderr)
            self.assertEqual([line for line in done.stdout.splitlines() if THRUVO_FIGURE.match(line)],
                             ["vbn_ripple_mv = 4.5", "max_rate_gbps = 8"])

    def test_post_without_the_ripple_column_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write(folder, chain_run(), columns="without ripple")
            done = run_module("thruvo.rate", CHAIN_NAME, folder)
            self.assertEqual(done.returncode, 1)
            self.assertIn("has columns", done.stderr)
            self.assertEqual(done.stdout, "")

    def test_post_on_a_garbled_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write(folder, chain_run())
            path = Path(folder) / rate.file_name(CHAIN_RATE)
            lines = path.read_text().splitlines()
            path.write_text("\n".join(lines[:100] + [lines[100].replace("e", "x", 1)] + lines[101:]) + "\n")
            done = run_module("thruvo.rate", CHAIN_NAME, folder)
            self.assertEqual(done.returncode, 1)
            self.assertIn("does not parse", done.stderr)


class ChainBench(unittest.TestCase):
    def test_source_block_is_the_decks(self):
        done = run_module("thruvo.rate", "--source", CHAIN_NAME)
        self.assertEqual(done.returncode, 0, done.stderr)
        text = (ROOT / CHAIN.deck).read_text()
        self.assertEqual(done.stdout.splitlines(), rate.deck_source(text))

    def test_thruvo_sim_runs_it(self):
        entries = sim.load_benches(CHAIN.cell)
        self.assertIn(CHAIN_NAME, [entry["name"] for entry in entries])
        self.assertIs(sim.RATE_BENCHES[CHAIN_NAME], CHAIN)
        self.assertEqual(sim.plotted_benches(CHAIN.cell, entries, True, 8), [CHAIN_NAME])

    def test_least_rate_from_the_projects_row(self):
        self.assertEqual(rate.least_rate(CHAIN_NAME), project_row("cmlbuf_x1_chain_rate")["min"])


# Picks for the datasheet
class TailPicks(unittest.TestCase):
    CORNERS = ["tt", "ss"]

    @staticmethod
    def rows(tt, ss):
        """(corner, figure, value) as thruvo sim gives them, each corner's tails in drain order."""
        found = []
        for corner, tails in (("tt", tt), ("ss", ss)):
            found += [(corner, "tail_ua", tail) for tail in tails]
            found += [(corner, "knee_mv", 480.0), (corner, "swref_mv", 385.0)]
        return found

    def test_unequal_values_in_both_orders(self):
        for tt, ss, least, greatest in [((185.0, 215.0), (190.0, 205.0), "tt", "tt"),
                                        ((215.0, 185.0), (205.0, 190.0), "tt", "tt"),
                                        ((190.0, 205.0), (185.0, 215.0), "ss", "ss"),
                                        ((190.0, 215.0), (185.0, 205.0), "ss", "tt")]:
            for rows in (self.rows(tt, ss), list(reversed(self.rows(tt, ss)))):
                with self.subTest(tt=tt, ss=ss, reversed=rows[0][0] == "ss"):
                    self.assertEqual(measure.tail_picks(rows, self.CORNERS),
                                     [("least_tail_ua", 185.0, least), ("greatest_tail_ua", 215.0, greatest)])

    def test_equal_values_keep_the_first(self):
        rows = self.rows((200.0, 200.0), (200.0, 200.0))
        self.assertEqual([corner for _, _, corner in measure.tail_picks(rows, self.CORNERS)], ["tt", "tt"])
        self.assertEqual([corner for _, _, corner in measure.tail_picks(list(reversed(rows)), self.CORNERS)],
                         ["ss", "ss"])

    def test_picks_just_past_each_limit(self):
        for tt, ss, inside in [((180.1, 200.0), (200.0, 219.9), True),
                               ((179.9, 200.0), (200.0, 210.0), False),
                               ((200.0, 210.0), (200.0, 220.1), False)]:
            with self.subTest(tt=tt, ss=ss):
                picks = measure.tail_picks(self.rows(tt, ss), self.CORNERS)
                self.assertEqual(all(within("cmlbias_dc.tail_ua", value) for _, value, _ in picks), inside)

    def test_a_corner_missing_or_short(self):
        rows = [row for row in self.rows((185.0, 215.0), (190.0, 205.0)) if row[0] == "tt" or row[1] != "tail_ua"]
        with self.assertRaisesRegex(ThruvoError, "no tail_ua at ss"):
            measure.tail_picks(rows, self.CORNERS)
        for tt, ss, message in [((185.0, 215.0), (190.0,), "1 tail_ua values at ss, not 2"),
                                ((185.0, 215.0, 200.0), (190.0, 205.0), "3 tail_ua values at tt, not 2")]:
            with self.subTest(tt=tt, ss=ss), self.assertRaisesRegex(ThruvoError, message):
                measure.tail_picks(self.rows(tt, ss), self.CORNERS)

    def test_garbled_values(self):
        for value in (float("nan"), float("inf"), "200", None, True):
            rows = self.rows((185.0, 215.0), (190.0, 205.0))
            rows[1] = ("tt", "tail_ua", value)
            with self.subTest(value=value), self.assertRaisesRegex(ThruvoError, "not a finite number"):
                measure.tail_picks(rows, self.CORNERS)

    def test_unknown_corner_and_no_corners(self):
        rows = self.rows((185.0, 215.0), (190.0, 205.0))
        with self.assertRaisesRegex(ThruvoError, "corner 'nokit'"):
            measure.tail_picks(rows + [("nokit", "tail_ua", 200.0)], self.CORNERS)
        with self.assertRaisesRegex(ThruvoError, "no corners"):
            measure.tail_picks(rows, [])


class OnePicks(unittest.TestCase):
    """ripple_pick and startup_pick: the greatest of one figure a corner."""

    CORNERS = ["tt", "ss"]
    PICKS = [(measure.ripple_pick, "vbn_ripple_mv"), (measure.startup_pick, "startup_ns")]

    @staticmethod
    def rows(figure, tt, ss):
        return [("tt", figure, tt), ("tt", "max_rate_gbps", 8.0), ("ss", "max_rate_gbps", 8.0), ("ss", figure, ss)]

    def test_unequal_values_in_both_orders(self):
        for pick, figure in self.PICKS:
            for tt, ss, corner in [(4.8, 5.6, "ss"), (5.6, 4.8, "tt")]:
                for rows in (self.rows(figure, tt, ss), list(reversed(self.rows(figure, tt, ss)))):
                    with self.subTest(figure=figure, tt=tt, reversed=rows[0][0] == "ss"):
                        self.assertEqual(pick(rows, self.CORNERS), (f"greatest_{figure}", 5.6, corner))

    def test_equal_values_keep_the_first(self):
        for pick, figure in self.PICKS:
            rows = self.rows(figure, 5.0, 5.0)
            self.assertEqual(pick(rows, self.CORNERS)[2], "tt")
            self.assertEqual(pick(list(reversed(rows)), self.CORNERS)[2], "ss")

    def test_ripple_pick_just_past_the_projects_row(self):
        limit = project_row(RIPPLE_ROW)["max"]
        for tt, ss, inside in [(limit - 0.01, 4.0, True), (4.0, limit - 0.01, True),
                               (limit + 0.01, 4.0, False), (4.0, limit + 0.01, False)]:
            with self.subTest(tt=tt, ss=ss):
                _, value, _ = measure.ripple_pick(self.rows("vbn_ripple_mv", tt, ss), self.CORNERS)
                self.assertEqual(within_row(RIPPLE_ROW, value), inside)

    def test_a_corner_missing_or_doubled(self):
        for pick, figure in self.PICKS:
            rows = self.rows(figure, 4.8, 5.6)
            with self.subTest(figure=figure):
                with self.assertRaisesRegex(ThruvoError, f"no {figure} at ss"):
                    pick(rows[:3], self.CORNERS)
                with self.assertRaisesRegex(ThruvoError, f"2 {figure} values at tt, not 1"):
                    pick(rows + [("tt", figure, 4.0)], self.CORNERS)
                with self.assertRaisesRegex(ThruvoError, "no corners"):
                    pick(rows, [])

    def test_garbled_values(self):
        for pick, figure in self.PICKS:
            for value in (float("nan"), float("inf"), "5", None, True):
                rows = self.rows(figure, 4.8, 5.6)
                rows[0] = ("tt", figure, value)
                with self.subTest(figure=figure, value=value), self.assertRaisesRegex(ThruvoError, "not a finite"):
                    pick(rows, self.CORNERS)


if __name__ == "__main__":
    unittest.main()
