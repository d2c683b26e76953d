import os
import tomllib
import unittest
from pathlib import Path

from thruvo import measure
from thruvo.errors import ThruvoError
from thruvo.kit import LIMITS, ROOT
from tests import Folder, run_module

CASES = ROOT / "tests" / "cases" / "measure"
VDD = 1.2
DC_COLUMNS = ["v-sweep", "v(a)", "v(y)", "v(vdd)"]
TRAN_COLUMNS = ["time", "v(a)", "v(y)", "v(vdut)", "i(vdut)"]


def limit(figure):
    """(min, max) of the locked row on figure, None where the row has none."""
    rows = [row for row in tomllib.loads(LIMITS.read_text())["spec"] if row["figure"] == figure]
    if len(rows) != 1:
        raise AssertionError(f"{len(rows)} rows on {figure} in the locked limits")
    return rows[0].get("min"), rows[0].get("max")


def within(figure, value):
    low, high = limit(figure)
    return (low is None or value >= low) and (high is None or value <= high)


def write_wrdata(path, columns, rows):
    lines = [" ".join(f"{name:<20}" for name in columns)]
    lines += [" ".join(f"{value:.12e}" for value in row) for row in rows]
    Path(path).write_text("\n".join(lines) + "\n")


def ramp(t, start, width, low, high):
    """Linear ramp from low to high between start and start + width."""
    if t <= start:
        return low
    if t >= start + width:
        return high
    return low + (high - low) * (t - start) / width


def triangle(t, start, width, area):
    """A triangle pulse of the given area."""
    peak = 2 * area / width
    if t <= start or t >= start + width:
        return 0.0
    middle = start + width / 2
    return peak * (1 - abs(t - middle) / (width / 2))


def transfer(vm, gain, step=1e-3):
    """A clamped straight transfer curve through (vm, vm) with slope -gain."""
    count = round(VDD / step)
    rows = []
    for index in range(count + 1):
        vin = index * step
        vout = min(VDD, max(0.0, vm - gain * (vin - vm)))
        rows.append((vin, vin, vout, VDD))
    return rows


def transient(tplh, tphl, edge=40e-12, step=1e-12, stop=1e-9, charge_rise=24e-15, charge_fall=3e-15):
    """One input period: a falls at 200 ps and rises at 600 ps, y follows after tplh and tphl.

    The DUT supply delivers a triangle of charge_rise while y rises and of charge_fall
    (crowbar current) while y falls. Every ramp is linear, so its 50% point is exact.
    """
    rows = []
    count = round(stop / step)
    for index in range(count + 1):
        t = index * step
        a = ramp(t, 200e-12 - edge / 2, edge, VDD, 0.0) if t < 400e-12 else ramp(t, 600e-12 - edge / 2, edge, 0.0, VDD)
        rise = 200e-12 + tplh - edge / 2
        fall = 600e-12 + tphl - edge / 2
        y = ramp(t, rise, edge, 0.0, VDD) if t < 400e-12 + tplh else ramp(t, fall, edge, VDD, 0.0)
        current = -(triangle(t, rise, edge, charge_rise) + triangle(t, fall, edge, charge_fall))
        rows.append((t, a, y, VDD, current))
    return rows


class TransferCurve(Folder):
    def figures(self, rows):
        write_wrdata(self.folder / "vtc.txt", DC_COLUMNS, rows)
        return dict(measure.measure("inv_ref_dc", self.folder))

    def test_threshold_just_past_each_limit(self):
        for ratio, inside in [(0.419, False), (0.421, True), (0.579, True), (0.581, False)]:
            with self.subTest(ratio=ratio):
                found = self.figures(transfer(ratio * VDD, 15.0))["vm_ratio"]
                self.assertAlmostEqual(found, ratio, delta=1e-6)
                self.assertEqual(within("inv_ref_dc.vm_ratio", found), inside)

    def test_gain_just_past_the_limit(self):
        for gain, inside in [(4.99, False), (5.01, True)]:
            with self.subTest(gain=gain):
                found = self.figures(transfer(0.6, gain))["gain"]
                self.assertAlmostEqual(found, gain, delta=1e-6)
                self.assertEqual(within("inv_ref_dc.gain", found), inside)

    def test_threshold_on_a_sample(self):
        found = measure.switching_threshold([0.0, 0.6, 1.2], [1.2, 0.6, 0.0])
        self.assertAlmostEqual(found, 0.6, delta=1e-12)

    def test_greatest_slope_in_both_orders(self):
        xs = [0.0, 1.0, 2.0, 3.0]
        self.assertAlmostEqual(measure.greatest_slope(xs, [3.0, 2.0, -5.0, -6.0]), 7.0)
        self.assertAlmostEqual(measure.greatest_slope(xs, [3.0, -4.0, -5.0, -6.0]), 7.0)
        self.assertAlmostEqual(measure.greatest_slope(xs, [-6.0, -5.0, 2.0, 3.0]), 7.0)

    def test_curve_that_never_crosses(self):
        with self.assertRaises(ThruvoError):
            measure.switching_threshold([0.0, 0.6, 1.2], [1.2, 1.2, 1.2])
        with self.assertRaisesRegex(ThruvoError, "high to low"):
            measure.transfer_figures([0.0, 0.6, 1.2], [1.2, 1.2, 1.2], VDD)

    def test_curve_that_crosses_three_times(self):
        with self.assertRaisesRegex(ThruvoError, "3 times"):
            measure.switching_threshold([0.0, 0.4, 0.8, 1.2], [1.2, 0.0, 1.2, 0.0])

    def test_sweep_that_stops_short(self):
        rows = [row for row in transfer(0.6, 15.0) if row[0] < 0.9]
        with self.assertRaisesRegex(ThruvoError, "not 0 to VDD"):
            self.figures(rows)

    def test_case_files(self):
        self.assertEqual(
            dict(measure.transfer_figures(*self.read("vtc_good.txt"), VDD)), {"vm_ratio": 0.5, "gain": 1.0}
        )
        for name, message in [
            ("vtc_missing.txt", "not found"),
            ("vtc_empty.txt", "empty"),
            ("vtc_garbled.txt", "line 4 does not parse"),
            ("vtc_nan.txt", "not finite"),
            ("vtc_truncated.txt", "newline"),
            ("vtc_columns.txt", "columns"),
            ("vtc_never_crosses.txt", "high to low"),
        ]:
            with self.subTest(case=name), self.assertRaisesRegex(ThruvoError, message):
                measure.transfer_figures(*self.read(name), VDD)

    def test_truncated_row(self):
        write_wrdata(self.folder / "vtc.txt", DC_COLUMNS, transfer(0.6, 15.0))
        text = (self.folder / "vtc.txt").read_text().splitlines()
        text[-1] = " ".join(text[-1].split()[:2])
        (self.folder / "vtc.txt").write_text("\n".join(text) + "\n")
        with self.assertRaisesRegex(ThruvoError, "2 fields, not 4"):
            measure.measure("inv_ref_dc", self.folder)

    def test_moving_supply(self):
        rows = [(vin, a, y, VDD + 0.01 * vin) for vin, a, y, _ in transfer(0.6, 15.0)]
        with self.assertRaisesRegex(ThruvoError, "constant"):
            self.figures(rows)

    def read(self, name):
        data = measure.read_wrdata(CASES / name, DC_COLUMNS)
        return data["v(a)"], data["v(y)"]


class Transient(Folder):
    def figures(self, rows):
        write_wrdata(self.folder / "tran.txt", TRAN_COLUMNS, rows)
        return dict(measure.measure("inv_ref_tran", self.folder))

    def test_delay_just_past_the_limit(self):
        for delay, inside in [(50.1e-12, False), (49.9e-12, True)]:
            with self.subTest(delay=delay):
                found = self.figures(transient(delay, delay))["tpd_ps"]
                self.assertAlmostEqual(found, delay * 1e12, delta=1e-6)
                self.assertEqual(within("inv_ref_tran.tpd_ps", found), inside)

    def test_unequal_edges_in_both_orders(self):
        for tplh, tphl in [(45e-12, 30e-12), (30e-12, 45e-12)]:
            with self.subTest(tplh=tplh, tphl=tphl):
                found = self.figures(transient(tplh, tphl))
                self.assertAlmostEqual(found["tplh_ps"], tplh * 1e12, delta=1e-6)
                self.assertAlmostEqual(found["tphl_ps"], tphl * 1e12, delta=1e-6)
                self.assertAlmostEqual(found["tpd_ps"], 37.5, delta=1e-6)

    def test_slews(self):
        found = self.figures(transient(30e-12, 30e-12, edge=40e-12))
        self.assertAlmostEqual(found["slew_rise_ps"], 32.0, delta=1e-6)
        self.assertAlmostEqual(found["slew_fall_ps"], 32.0, delta=1e-6)

    def test_energy(self):
        for rise, fall in [(24e-15, 3e-15), (3e-15, 24e-15)]:
            with self.subTest(rise=rise, fall=fall):
                found = self.figures(transient(30e-12, 40e-12, charge_rise=rise, charge_fall=fall))
                self.assertAlmostEqual(found["energy_fj"], VDD * (rise + fall) / 2 * 1e15, delta=1e-6)

    def test_energy_of_a_part_cycle(self):
        rows = [row for row in transient(30e-12, 30e-12) if row[0] <= 500e-12]
        with self.assertRaisesRegex(ThruvoError, "input fall|transitions|same rail"):
            self.figures(rows)
        time, _, y, v, i = zip(*rows)
        with self.assertRaisesRegex(ThruvoError, "transitions"):
            measure.energy_per_transition(time, y, v, i, VDD)

    def test_energy_with_the_wrong_sense(self):
        rows = [(t, a, y, v, -i) for t, a, y, v, i in transient(30e-12, 30e-12)]
        with self.assertRaisesRegex(ThruvoError, "current sense"):
            self.figures(rows)

    def test_output_that_never_switches(self):
        rows = [(t, a, 0.0, v, i) for t, a, _, v, i in transient(30e-12, 30e-12)]
        with self.assertRaisesRegex(ThruvoError, "0 output crossings"):
            self.figures(rows)

    def test_output_that_does_not_invert(self):
        rows = [(t, VDD - a, y, v, i) for t, a, y, v, i in transient(30e-12, 30e-12)]
        with self.assertRaisesRegex(ThruvoError, "before any input edge|without inverting"):
            self.figures(rows)

    def test_glitch(self):
        rows = []
        for t, a, y, v, i in transient(30e-12, 30e-12):
            if 300e-12 <= t <= 320e-12:
                y = 0.3 * VDD
            rows.append((t, a, y, v, i))
        with self.assertRaisesRegex(ThruvoError, "3 output crossings"):
            self.figures(rows)

    def test_bad_files(self):
        write_wrdata(self.folder / "tran.txt", TRAN_COLUMNS, transient(30e-12, 30e-12))
        good = (self.folder / "tran.txt").read_text()
        lines = good.splitlines()
        cases = {
            "empty": "",
            "garbled": "\n".join(lines[:10] + ["0.1e-9 1.2 ) 1.2 0"] + lines[10:]) + "\n",
            "nan": "\n".join(lines[:10] + [lines[10].replace(lines[10].split()[2], "nan")] + lines[11:]) + "\n",
            "truncated": good[: len(good) // 2],
            "repeated time": "\n".join(lines[:10] + [lines[9]] + lines[10:]) + "\n",
        }
        for name, text in cases.items():
            with self.subTest(case=name):
                (self.folder / "tran.txt").write_text(text)
                with self.assertRaises(ThruvoError):
                    measure.measure("inv_ref_tran", self.folder)
        with self.subTest(case="infinite"), self.assertRaisesRegex(ThruvoError, "not finite"):
            measure.read_wrdata(CASES / "tran_infinite.txt", TRAN_COLUMNS)
        (self.folder / "tran.txt").unlink()
        with self.subTest(case="missing"), self.assertRaisesRegex(ThruvoError, "not found"):
            measure.measure("inv_ref_tran", self.folder)


class Crossings(unittest.TestCase):
    def test_senses_and_interpolation(self):
        found = measure.crossings([0.0, 1.0, 2.0, 3.0], [0.0, 1.0, 0.0, 1.0], 0.25)
        self.assertEqual([sense for _, sense in found], ["rise", "fall", "rise"])
        self.assertEqual([round(x, 9) for x, _ in found], [0.25, 1.75, 2.25])

    def test_touch_and_return(self):
        self.assertEqual(measure.crossings([0.0, 1.0, 2.0], [0.0, 0.5, 0.0], 0.5), [])

    def test_unequal_lengths(self):
        with self.assertRaises(ThruvoError):
            measure.crossings([0.0, 1.0], [0.0], 0.5)


class CommandLine(Folder):
    def run_measure(self, *args, env=None):
        return run_module("thruvo.measure", *args, env=env)

    def test_prints_figures(self):
        write_wrdata(self.folder / "vtc.txt", DC_COLUMNS, transfer(0.6, 15.0))
        done = self.run_measure("inv_ref_dc", str(self.folder))
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertEqual(done.stdout.splitlines(), ["vm_ratio = 0.5", "gain = 15"])

    def test_folder_from_signoff_dir(self):
        write_wrdata(self.folder / "tran.txt", TRAN_COLUMNS, transient(40e-12, 30e-12))
        done = self.run_measure("inv_ref_tran", env=dict(os.environ, SIGNOFF_DIR=str(self.folder)))
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertIn("tpd_ps = 35", done.stdout.splitlines())

    def test_failures_exit_non_zero(self):
        environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
        for args in [("inv_ref_dc", str(self.folder)), ("no_bench", str(self.folder)), ("inv_ref_dc",), ()]:
            with self.subTest(args=args):
                done = self.run_measure(*args, env=environment)
                self.assertNotEqual(done.returncode, 0)
                self.assertEqual(done.stdout, "")
                self.assertTrue(done.stderr)



CML_COLUMNS = ["time", "v(a)", "v(y)", "v(y_n)", "v(vdut)", "i(vdut)"]


def cml_transient(swings=(0.38, 0.38, 0.38, 0.38), tails=(200e-6, 200e-6), delays=(40e-12, 40e-12), step=5e-12):
    """a rises at 600 ps and falls at 2600 ps; y follows and y_n opposes, each after its delay.

    swings are Y on the rise, Y on the fall, Y_N on the rise, Y_N on the fall, in V. Each
    output starts at the level its first swing implies and ramps in 20 ps. tails is the
    supply current with a low, then with a high.
    """
    edge = 20e-12
    y_rise, y_fall, yn_rise, yn_fall = swings
    rows = []
    count = round(4.6e-9 / step)
    for index in range(count + 1):
        t = index * step
        a = ramp(t, 600e-12 - edge / 2, edge, 0.0, VDD) if t < 1.6e-9 else ramp(t, 2600e-12 - edge / 2, edge, VDD, 0.0)
        # y: low, up by y_rise, down by y_fall
        y_low = VDD - y_rise
        y = ramp(t, 600e-12 + delays[0] - edge / 2, edge, y_low, VDD) if t < 1.6e-9 else ramp(
            t, 2600e-12 + delays[1] - edge / 2, edge, VDD, VDD - y_fall
        )
        # y_n: high, down by yn_rise, up by yn_fall
        yn = ramp(t, 600e-12 + delays[0] - edge / 2, edge, VDD, VDD - yn_rise) if t < 1.6e-9 else ramp(
            t, 2600e-12 + delays[1] - edge / 2, edge, VDD - yn_rise, VDD - yn_rise + yn_fall
        )
        current = -(tails[0] if t < 1.6e-9 else tails[1])
        rows.append((t, a, y, yn, VDD, current))
    return rows


class BenchFolder(Folder):
    """A bench's wrdata file, tran.txt unless FILE names another, written from rows, then measured."""

    BENCH = ""
    COLUMNS = []
    FILE = "tran.txt"

    def figures(self, rows):
        write_wrdata(self.folder / self.FILE, self.COLUMNS, rows)
        return measure.measure(self.BENCH, self.folder)

    def values(self, rows, name):
        return [value for figure, value in self.figures(rows) if figure == name]


X1_COLUMNS = ["time", "v(a)", "v(y)", "v(y_n)", "v(xdut.at)", "v(xdut.an)", "v(vdut)", "i(vdut)"]


def with_splitter(rows, skews=(5e-12, 5e-12), at=None):
    """cml_transient rows with cmos2cml_x1's inner AT, 30 ps after A, and AN, skews later still."""
    edge = 20e-12
    found = []
    for t, a, y, yn, vdd, current in rows:
        if t < 1.6e-9:
            true = ramp(t, 630e-12 - edge / 2, edge, 0.0, VDD)
            complement = ramp(t, 630e-12 + skews[0] - edge / 2, edge, VDD, 0.0)
        else:
            true = ramp(t, 2630e-12 - edge / 2, edge, VDD, 0.0)
            complement = ramp(t, 2630e-12 + skews[1] - edge / 2, edge, 0.0, VDD)
        found.append((t, a, y, yn, true if at is None else at(t), complement, vdd, current))
    return found


class CmlTransient(BenchFolder):
    BENCH = "cmos2cml_x1_tran"
    COLUMNS = X1_COLUMNS

    def figures(self, rows, **splitter):
        return super().figures(with_splitter(rows, **splitter))

    def test_figures_in_order(self):
        names = [name for name, _ in self.figures(cml_transient())]
        self.assertEqual(names, ["swing_mv"] * 4 + ["tail_ua"] * 2 + ["delay_ps"] * 2 + ["skew_ps"] * 2)

    def test_unequal_skews_in_both_orders(self):
        # AN late gives a negative skew: AT crosses first
        for skews in [(3e-12, 9e-12), (9e-12, 3e-12)]:
            with self.subTest(skews=skews):
                found = [value for name, value in self.figures(cml_transient(), skews=skews) if name == "skew_ps"]
                self.assertAlmostEqual(found[0], -skews[0] * 1e12, delta=0.01)
                self.assertAlmostEqual(found[1], -skews[1] * 1e12, delta=0.01)

    def test_splitter_output_that_never_switches(self):
        with self.assertRaisesRegex(ThruvoError, "crossings of the splitter's true output"):
            self.figures(cml_transient(), at=lambda t: VDD)

    def test_every_output_and_edge(self):
        swings = (0.36, 0.42, 0.39, 0.45)
        found = self.values(cml_transient(swings=swings), "swing_mv")
        self.assertEqual(len(found), 4)
        for value, swing in zip(found, swings):
            self.assertAlmostEqual(value, swing * 1e3, delta=1e-6)

    def test_unequal_swings_in_both_orders(self):
        for swings in [(0.31, 0.49, 0.31, 0.49), (0.49, 0.31, 0.49, 0.31)]:
            with self.subTest(swings=swings):
                found = self.values(cml_transient(swings=swings), "swing_mv")
                self.assertAlmostEqual(min(found), 310, delta=1e-6)
                self.assertAlmostEqual(max(found), 490, delta=1e-6)
                self.assertAlmostEqual(found[0], swings[0] * 1e3, delta=1e-6)

    def test_swing_just_past_each_limit(self):
        for swing, inside in [(0.2999, False), (0.3001, True), (0.4999, True), (0.5001, False)]:
            with self.subTest(swing=swing):
                found = self.values(cml_transient(swings=(0.38, 0.38, swing, swing)), "swing_mv")
                self.assertAlmostEqual(found[2], swing * 1e3, delta=1e-6)
                self.assertEqual(all(within("cmos2cml_x1_tran.swing_mv", value) for value in found), inside)

    def test_tail_in_each_state_and_just_past_each_limit(self):
        for tails, inside in [((179.9e-6, 200e-6), False), ((200e-6, 180.1e-6), True), ((219.9e-6, 200e-6), True), ((200e-6, 220.1e-6), False)]:
            with self.subTest(tails=tails):
                found = self.values(cml_transient(tails=tails), "tail_ua")
                self.assertEqual([round(value, 6) for value in found], [round(tail * 1e6, 6) for tail in tails])
                self.assertEqual(all(within("cmos2cml_x1_tran.tail_ua", value) for value in found), inside)

    def test_unequal_delays_in_both_orders(self):
        for delays in [(30e-12, 55e-12), (55e-12, 30e-12)]:
            with self.subTest(delays=delays):
                found = self.values(cml_transient(delays=delays), "delay_ps")
                self.assertAlmostEqual(found[0], delays[0] * 1e12, delta=0.01)
                self.assertAlmostEqual(found[1], delays[1] * 1e12, delta=0.01)

    def test_output_against_its_function(self):
        rows = [(t, a, yn, y, vdd, i) for t, a, y, yn, vdd, i in cml_transient()]
        with self.assertRaisesRegex(ThruvoError, "against its function"):
            self.figures(rows)

    def test_output_still_moving(self):
        # Y creeps 12.5 mV over the 200 ps before its first reading, past 1% of VDD (12 mV)
        rows = []
        for t, a, y, yn, vdd, i in cml_transient():
            if 300e-12 <= t < 600e-12:
                y += 0.0125 * (t - 300e-12) / 200e-12
            rows.append((t, a, y, yn, vdd, i))
        with self.assertRaisesRegex(ThruvoError, "has not settled"):
            self.figures(rows)

    def test_output_moving_just_under_the_settling_limit(self):
        rows = []
        for t, a, y, yn, vdd, i in cml_transient():
            if 300e-12 <= t < 600e-12:
                y += 0.0115 * (t - 300e-12) / 200e-12
            rows.append((t, a, y, yn, vdd, i))
        self.assertEqual(len(self.values(rows, "swing_mv")), 4)

    def test_input_that_switches_once(self):
        rows = [(t, a if t < 1.6e-9 else VDD, y, yn, vdd, i) for t, a, y, yn, vdd, i in cml_transient()]
        with self.assertRaisesRegex(ThruvoError, "rise once and then fall once"):
            self.figures(rows)

    def test_missing_and_garbled_files(self):
        with self.assertRaisesRegex(ThruvoError, "not found"):
            measure.measure("cmos2cml_x1_tran", self.folder)
        write_wrdata(self.folder / "tran.txt", X1_COLUMNS, with_splitter(cml_transient()))
        text = (self.folder / "tran.txt").read_text().splitlines()
        text[40] = text[40].replace("e", "x", 1)
        (self.folder / "tran.txt").write_text("\n".join(text) + "\n")
        with self.assertRaisesRegex(ThruvoError, "does not parse"):
            measure.measure("cmos2cml_x1_tran", self.folder)
        write_wrdata(self.folder / "tran.txt", TRAN_COLUMNS, transient(30e-12, 30e-12))
        with self.assertRaisesRegex(ThruvoError, "has columns"):
            measure.measure("cmos2cml_x1_tran", self.folder)

        # the columns from before the splitter, without AT and AN
        write_wrdata(self.folder / "tran.txt", CML_COLUMNS, cml_transient())
        with self.assertRaisesRegex(ThruvoError, "has columns"):
            measure.measure("cmos2cml_x1_tran", self.folder)


X2_COLUMNS = ["time", "v(a)", "v(y)", "v(y_n)", "v(xdut.at)", "v(xdut.an)", "v(vdut)", "i(vdut)"]
CORE_LIMITS = ROOT / "signoff" / "core.limits.toml"


def core_within(figure, value):
    """Whether value meets the binding row on figure in the core's locked limits."""
    rows = [row for row in tomllib.loads(CORE_LIMITS.read_text())["spec"]
            if row["figure"] == figure and not row.get("stretch")]
    if len(rows) != 1:
        raise AssertionError(f"{len(rows)} binding rows on {figure} in the core's locked limits")
    low, high = rows[0].get("min"), rows[0].get("max")
    return (low is None or value >= low) and (high is None or value <= high)


def x2_transient(skews=(-5e-12, 5e-12), latency=(90e-12, 95e-12), at=None, an=None, **options):
    """cml_transient with the splitter's AT and AN: AT crosses VDD/2 latency after A, AN skews before AT."""
    edge = 20e-12
    rows = []
    for t, a, y, yn, vdd, current in cml_transient(**options):
        if t < 1.6e-9:
            true = ramp(t, 600e-12 + latency[0] - edge / 2, edge, 0.0, VDD)
            inner = ramp(t, 600e-12 + latency[0] - skews[0] - edge / 2, edge, VDD, 0.0)
        else:
            true = ramp(t, 2600e-12 + latency[1] - edge / 2, edge, VDD, 0.0)
            inner = ramp(t, 2600e-12 + latency[1] - skews[1] - edge / 2, edge, 0.0, VDD)
        rows.append((t, a, y, yn, at(t) if at else true, an(t) if an else inner, vdd, current))
    return rows


class Cmos2CmlX2Transient(BenchFolder):
    BENCH = "cmos2cml_x2_tran"
    COLUMNS = X2_COLUMNS

    def test_figures_of_cmos2cml_x1_and_the_skew(self):
        names = [name for name, _ in self.figures(x2_transient())]
        self.assertEqual(names, ["swing_mv"] * 4 + ["tail_ua"] * 2 + ["delay_ps"] * 2 + ["skew_ps"] * 2)

    def test_unequal_skews_in_both_orders(self):
        # skew is AT's crossing less AN's, so AN late gives a negative skew
        for skews in [(-25e-12, 55e-12), (55e-12, -25e-12)]:
            with self.subTest(skews=skews):
                found = self.values(x2_transient(skews), "skew_ps")
                self.assertAlmostEqual(found[0], skews[0] * 1e12, delta=0.01)
                self.assertAlmostEqual(found[1], skews[1] * 1e12, delta=0.01)

    def test_skew_from_the_splitter_not_the_input(self):
        # AT 90 and 95 ps after A: a skew of A against AN would read 85 and 100 ps
        found = self.values(x2_transient((5e-12, -5e-12)), "skew_ps")
        self.assertAlmostEqual(found[0], 5, delta=0.01)
        self.assertAlmostEqual(found[1], -5, delta=0.01)

    def test_true_output_that_inverts(self):
        def inverts(t):
            return ramp(t, 680e-12, 20e-12, VDD, 0.0) if t < 1.6e-9 else ramp(t, 2680e-12, 20e-12, 0.0, VDD)

        with self.assertRaisesRegex(ThruvoError, "true output falls near"):
            self.figures(x2_transient(at=inverts))

    def test_swing_and_tail_just_past_each_limit(self):
        for swing, inside in [(0.2999, False), (0.3001, True), (0.4999, True), (0.5001, False)]:
            with self.subTest(swing=swing):
                found = self.values(x2_transient(swings=(0.38, swing, 0.38, swing)), "swing_mv")
                self.assertAlmostEqual(found[1], swing * 1e3, delta=1e-6)
                self.assertEqual(all(core_within("cmos2cml_x2_tran.swing_mv", value) for value in found), inside)
        for tails, inside in [((359.9e-6, 400e-6), False), ((400e-6, 360.1e-6), True),
                              ((439.9e-6, 400e-6), True), ((400e-6, 440.1e-6), False)]:
            with self.subTest(tails=tails):
                found = self.values(x2_transient(tails=tails), "tail_ua")
                self.assertEqual([round(value, 6) for value in found], [round(tail * 1e6, 6) for tail in tails])
                self.assertEqual(all(core_within("cmos2cml_x2_tran.tail_ua", value) for value in found), inside)

    def test_complement_that_follows_the_input(self):
        def follows(t):
            return ramp(t, 620e-12, 20e-12, 0.0, VDD) if t < 1.6e-9 else ramp(t, 2620e-12, 20e-12, VDD, 0.0)

        with self.assertRaisesRegex(ThruvoError, "complement output rises near"):
            self.figures(x2_transient(an=follows))

    def test_complement_that_never_switches_back(self):
        def stuck(t):
            return ramp(t, 620e-12, 20e-12, VDD, 0.0)

        with self.assertRaisesRegex(ThruvoError, "2 input edges but 1 crossings of the splitter's complement"):
            self.figures(x2_transient(an=stuck))

    def test_glitch_on_the_complement(self):
        def glitch(t):
            base = ramp(t, 620e-12, 20e-12, VDD, 0.0) if t < 1.6e-9 else ramp(t, 2620e-12, 20e-12, 0.0, VDD)
            return VDD if 1.0e-9 <= t <= 1.05e-9 else base

        with self.assertRaisesRegex(ThruvoError, "2 input edges but 4 crossings"):
            self.figures(x2_transient(an=glitch))

    def test_missing_and_garbled_files(self):
        with self.assertRaisesRegex(ThruvoError, "not found"):
            measure.measure(self.BENCH, self.folder)
        write_wrdata(self.folder / "tran.txt", X2_COLUMNS, x2_transient())
        text = (self.folder / "tran.txt").read_text().splitlines()
        text[40] = text[40].replace("e", "x", 1)
        (self.folder / "tran.txt").write_text("\n".join(text) + "\n")
        with self.assertRaisesRegex(ThruvoError, "does not parse"):
            measure.measure(self.BENCH, self.folder)
        write_wrdata(self.folder / "tran.txt", CML_COLUMNS, cml_transient())
        with self.assertRaisesRegex(ThruvoError, "has columns"):
            measure.measure(self.BENCH, self.folder)

        # a run of the bench before the splitter, without AT
        without = [column for column in X2_COLUMNS if column != "v(xdut.at)"]
        write_wrdata(self.folder / "tran.txt", without, [row[:4] + row[5:] for row in x2_transient()])
        with self.assertRaisesRegex(ThruvoError, "has columns"):
            measure.measure(self.BENCH, self.folder)


CML2CMOS_COLUMNS = ["time", "v(a)", "v(a_n)", "v(xdut.mid)", "v(y)", "v(vdd)"]


def cml2cmos_transient(mids=(0.98, 0.18, 0.98), delays=(140e-12, 90e-12), step=5e-12):
    """A rises at 600 ps and falls at 2600 ps, a CML pair of 0.38 V; MID and Y follow.

    mids are MID as shares of VDD with A low, A high and A low again. MID ramps halfway
    through each delay and Y crosses VDD/2 after it; every ramp is 20 ps and linear, so
    A - A_N crosses 0 at 600 and 2600 ps exactly.
    """
    edge = 20e-12
    rows = []
    for index in range(round(4.6e-9 / step) + 1):
        t = index * step
        if t < 1.6e-9:
            a = ramp(t, 600e-12 - edge / 2, edge, VDD - 0.38, VDD)
            mid = ramp(t, 600e-12 + delays[0] / 2 - edge / 2, edge, mids[0], mids[1])
            y = ramp(t, 600e-12 + delays[0] - edge / 2, edge, 0.0, VDD)
        else:
            a = ramp(t, 2600e-12 - edge / 2, edge, VDD, VDD - 0.38)
            mid = ramp(t, 2600e-12 + delays[1] / 2 - edge / 2, edge, mids[1], mids[2])
            y = ramp(t, 2600e-12 + delays[1] - edge / 2, edge, VDD, 0.0)
        rows.append((t, a, 2 * VDD - 0.38 - a, mid * VDD, y, VDD))
    return rows


class Cml2CmosTransient(BenchFolder):
    BENCH = "cml2cmos_x1_tran"
    COLUMNS = CML2CMOS_COLUMNS

    def test_every_state_and_edge(self):
        found = self.figures(cml2cmos_transient(mids=(0.97, 0.21, 0.99), delays=(140e-12, 90e-12)))
        self.assertEqual([name for name, _ in found],
                         ["mid_high_ratio", "mid_low_ratio", "mid_high_ratio", "delay_ps", "delay_ps"])
        for (_, value), wanted in zip(found, (0.97, 0.21, 0.99, 140, 90)):
            self.assertAlmostEqual(value, wanted, delta=1e-6)

    def test_unequal_levels_in_both_orders(self):
        for mids in [(0.97, 0.21, 0.99), (0.99, 0.21, 0.97)]:
            with self.subTest(mids=mids):
                found = self.values(cml2cmos_transient(mids=mids), "mid_high_ratio")
                self.assertEqual([round(value, 6) for value in found], [mids[0], mids[2]])

    def test_levels_just_past_each_limit(self):
        for mids, inside in [
            ((0.98, 0.3499, 0.98), True),
            ((0.98, 0.3501, 0.98), False),
            ((0.6501, 0.18, 0.98), True),
            ((0.98, 0.18, 0.6499), False),
        ]:
            with self.subTest(mids=mids):
                found = self.figures(cml2cmos_transient(mids=mids))
                judged = [within(f"cml2cmos_x1_tran.{name}", value) for name, value in found if name.startswith("mid_")]
                self.assertEqual(len(judged), 3)
                self.assertEqual(all(judged), inside)

    def test_mid_that_does_not_invert_is_judged_as_it_is(self):
        found = dict(self.figures(cml2cmos_transient(mids=(0.18, 0.98, 0.18))))
        self.assertAlmostEqual(found["mid_low_ratio"], 0.98, delta=1e-6)
        self.assertFalse(within("cml2cmos_x1_tran.mid_low_ratio", found["mid_low_ratio"]))

    def test_unequal_delays_in_both_orders(self):
        for delays in [(140e-12, 90e-12), (90e-12, 140e-12)]:
            with self.subTest(delays=delays):
                found = self.values(cml2cmos_transient(delays=delays), "delay_ps")
                self.assertAlmostEqual(found[0], delays[0] * 1e12, delta=0.01)
                self.assertAlmostEqual(found[1], delays[1] * 1e12, delta=0.01)

    def test_output_before_its_input(self):
        with self.assertRaisesRegex(ThruvoError, "before the input"):
            self.figures(cml2cmos_transient(delays=(-10e-12, 90e-12)))

    def test_output_that_does_not_follow(self):
        rows = [(t, a, an, mid, VDD - y, vdd) for t, a, an, mid, y, vdd in cml2cmos_transient()]
        with self.assertRaisesRegex(ThruvoError, "Y = A"):
            self.figures(rows)

    def test_output_glitch(self):
        # Y dips through VDD/2 for 40 ps while A is high, long after the edge has settled
        rows = []
        for t, a, an, mid, y, vdd in cml2cmos_transient():
            if 1.2e-9 <= t <= 1.24e-9:
                y = 0.2
            rows.append((t, a, an, mid, y, vdd))
        with self.assertRaisesRegex(ThruvoError, "2 input edges but 4 output crossings"):
            self.figures(rows)

    def test_output_off_the_rail(self):
        rows = [(t, a, an, mid, min(y, 0.85 * VDD), vdd) for t, a, an, mid, y, vdd in cml2cmos_transient()]
        with self.assertRaisesRegex(ThruvoError, "not within 10% of VDD"):
            self.figures(rows)

    def test_mid_still_moving(self):
        # MID creeps 12.5 mV over the 200 ps before its reading with A high, 300 ps before
        # A falls, past 1% of VDD
        rows = []
        for t, a, an, mid, y, vdd in cml2cmos_transient():
            if 2.1e-9 <= t < 2.6e-9:
                mid += 0.0125 * min(t - 2.1e-9, 200e-12) / 200e-12
            rows.append((t, a, an, mid, y, vdd))
        with self.assertRaisesRegex(ThruvoError, "MID moved 12.5 mV in the 200 ps before 2300 ps"):
            self.figures(rows)

    def test_mid_moving_after_the_reading(self):
        # the source's kick moves MID in the last 300 ps before A's crossing, after the reading
        found = self.figures(creeping(cml2cmos_transient(), 350e-12, 550e-12))
        self.assertTrue(any(name == "mid_high_ratio" for name, _ in found))

    def test_input_that_switches_once(self):
        rows = [(t, a, an, mid, y, vdd) if t < 1.6e-9 else (t, VDD, VDD - 0.38, mid, y, vdd)
                for t, a, an, mid, y, vdd in cml2cmos_transient()]
        with self.assertRaisesRegex(ThruvoError, "rise once and then fall once"):
            self.figures(rows)

    def test_missing_and_garbled_files(self):
        with self.assertRaisesRegex(ThruvoError, "not found"):
            measure.measure("cml2cmos_x1_tran", self.folder)
        path = self.folder / "tran.txt"
        write_wrdata(path, CML2CMOS_COLUMNS, cml2cmos_transient())
        lines = path.read_text().splitlines()
        path.write_text("\n".join(lines[:40] + [lines[40].replace("e", "x", 1)] + lines[41:]) + "\n")
        with self.assertRaisesRegex(ThruvoError, "does not parse"):
            measure.measure("cml2cmos_x1_tran", self.folder)
        path.write_text("\n".join(lines[:300]))
        with self.assertRaisesRegex(ThruvoError, "truncated"):
            measure.measure("cml2cmos_x1_tran", self.folder)
        path.write_text("\n".join(lines[:300]) + "\n")
        with self.assertRaisesRegex(ThruvoError, "lies outside the run|rise once"):
            measure.measure("cml2cmos_x1_tran", self.folder)
        write_wrdata(path, CML_COLUMNS, cml_transient())
        with self.assertRaisesRegex(ThruvoError, "has columns"):
            measure.measure("cml2cmos_x1_tran", self.folder)

    def test_command_line(self):
        write_wrdata(self.folder / "tran.txt", CML2CMOS_COLUMNS, cml2cmos_transient())
        done = run_module("thruvo.measure", "cml2cmos_x1_tran", str(self.folder))
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertEqual(done.stdout.splitlines()[:3],
                         ["mid_high_ratio = 0.98", "mid_low_ratio = 0.18", "mid_high_ratio = 0.98"])


def within_core(figure, value):
    """within for a row of the core limits."""
    rows = [row for row in tomllib.loads((ROOT / "signoff" / "core.limits.toml").read_text())["spec"]
            if row["figure"] == figure]
    if len(rows) != 1:
        raise AssertionError(f"{len(rows)} rows on {figure} in the core limits")
    low, high = rows[0].get("min"), rows[0].get("max")
    return (low is None or value >= low) and (high is None or value <= high)


def creeping(rows, start, end, volts=0.0125):
    """rows of cml2cmos_transient with MID creeping by volts from start to end, then held."""
    found = []
    for t, a, an, mid, y, vdd in rows:
        mid += volts * min(max(t - start, 0.0), end - start) / (end - start)
        found.append((t, a, an, mid, y, vdd))
    return found


class Cml2CmosX2Transient(BenchFolder):
    """cml2cmos_x1's measurement under the x2 bench's name, judged by the core limits."""

    BENCH = "cml2cmos_x2_tran"
    COLUMNS = CML2CMOS_COLUMNS

    def test_same_measurement_as_cml2cmos_x1(self):
        # the states, edges, glitches and files of Cml2CmosTransient hold for this bench too
        self.assertIs(measure.BENCHES["cml2cmos_x2_tran"], measure.BENCHES["cml2cmos_x1_tran"])

    def test_levels_just_past_each_core_limit(self):
        for mids, inside in [
            ((0.98, 0.3499, 0.98), True),
            ((0.98, 0.3501, 0.98), False),
            ((0.6501, 0.18, 0.98), True),
            ((0.98, 0.18, 0.6499), False),
        ]:
            with self.subTest(mids=mids):
                found = self.figures(cml2cmos_transient(mids=mids))
                judged = [within_core(f"cml2cmos_x2_tran.{name}", value) for name, value in found if name.startswith("mid_")]
                self.assertEqual(len(judged), 3)
                self.assertEqual(all(judged), inside)

    def test_mid_still_moving(self):
        # MID creeps 12.5 mV over the 200 ps before its reading with A low, 300 ps before A
        # rises, past 1% of VDD
        with self.assertRaisesRegex(ThruvoError, "MID moved 12.5 mV in the 200 ps before 300 ps"):
            self.figures(creeping(cml2cmos_transient(), 100e-12, 300e-12))

    def test_command_line(self):
        write_wrdata(self.folder / "tran.txt", CML2CMOS_COLUMNS, cml2cmos_transient())
        done = run_module("thruvo.measure", "cml2cmos_x2_tran", str(self.folder))
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertEqual(done.stdout.splitlines()[:3],
                         ["mid_high_ratio = 0.98", "mid_low_ratio = 0.18", "mid_high_ratio = 0.98"])


class MidLevelsSettled(unittest.TestCase):
    """mid_level_figures read a chosen time before each edge, as the x2 trials read them."""

    @staticmethod
    def columns(rows):
        time = [row[0] for row in rows]
        vin = [row[1] - row[2] for row in rows]
        return time, vin, [row[3] for row in rows]

    def test_creep_before_the_default_reading_only(self):
        # MID creeps 12.5 mV from 250 to 120 ps before the rise: read 300 ps before the
        # edge it has not moved yet, read 100 ps before it has not settled
        time, vin, mid = self.columns(creeping(cml2cmos_transient(), 350e-12, 480e-12))
        found = measure.mid_level_figures(time, vin, mid, VDD, measure.CML_SOURCE_SETTLED)
        self.assertAlmostEqual(found[0][1], 0.98, delta=1e-6)
        with self.assertRaisesRegex(ThruvoError, "MID moved 12.5 mV in the 200 ps before 500 ps"):
            measure.mid_level_figures(time, vin, mid, VDD)

    def test_creep_before_the_earlier_reading(self):
        time, vin, mid = self.columns(creeping(cml2cmos_transient(), 150e-12, 280e-12))
        with self.assertRaisesRegex(ThruvoError, "MID moved 12.5 mV in the 200 ps before 300 ps"):
            measure.mid_level_figures(time, vin, mid, VDD, measure.CML_SOURCE_SETTLED)

    def test_follows_at_the_earlier_reading(self):
        rows = cml2cmos_transient()
        time, vin, _ = self.columns(rows)
        measure.check_cmos_follows(time, vin, [row[4] for row in rows], VDD, measure.CML_SOURCE_SETTLED)
        with self.assertRaisesRegex(ThruvoError, "not within 10% of VSS"):
            measure.check_cmos_follows(time, vin, [VDD - row[4] for row in rows], VDD, measure.CML_SOURCE_SETTLED)

CMLBUF_COLUMNS = ["time", "v(a)", "v(a_n)", "v(y)", "v(y_n)", "v(vdut)", "i(vdut)"]


def cml_pair(t, skew, swing=0.38, edge=40e-12):
    """A and A_N of a CML pair, A high from 600 to 2600 ps, A_N moving skew before A.

    Both ramp by swing over edge, so with skew under edge the pair crosses midway between
    their own mid levels, at 600 and 2600 ps exactly.
    """
    if t < 1.6e-9:
        a = ramp(t, 600e-12 + skew / 2 - edge / 2, edge, VDD - swing, VDD)
        a_n = ramp(t, 600e-12 - skew / 2 - edge / 2, edge, VDD, VDD - swing)
    else:
        a = ramp(t, 2600e-12 + skew / 2 - edge / 2, edge, VDD, VDD - swing)
        a_n = ramp(t, 2600e-12 - skew / 2 - edge / 2, edge, VDD - swing, VDD)
    return a, a_n


def cmlbuf_transient(skew=20e-12, **options):
    """cml_transient with its CMOS input replaced by a CML pair from cml_pair."""
    return [(t, *cml_pair(t, skew), y, yn, vdd, current) for t, _, y, yn, vdd, current in cml_transient(**options)]


class CmlbufTransient(BenchFolder):
    BENCH = "cmlbuf_x1_tran"
    COLUMNS = CMLBUF_COLUMNS

    def test_every_output_and_edge(self):
        # Y - Y_N crosses 0 at 9/20 of the 20 ps rise ramp, 1 ps before its middle
        found = self.figures(cmlbuf_transient(swings=(0.36, 0.40, 0.44, 0.48), tails=(190e-6, 210e-6),
                                              delays=(40e-12, 55e-12)))
        self.assertEqual([name for name, _ in found], ["swing_mv"] * 4 + ["tail_ua"] * 2 + ["delay_ps"] * 2)
        for (_, value), wanted in zip(found, (360, 400, 440, 480, 190, 210, 39, 55)):
            self.assertAlmostEqual(value, wanted, delta=1e-6)

    def test_unequal_swings_per_output_in_both_orders(self):
        for swings in [(0.31, 0.31, 0.49, 0.49), (0.49, 0.49, 0.31, 0.31)]:
            with self.subTest(swings=swings):
                found = self.values(cmlbuf_transient(swings=swings), "swing_mv")
                self.assertEqual([round(value, 6) for value in found], [swing * 1e3 for swing in swings])

    def test_delay_between_differential_crossings(self):
        # Y_N moves 10 ps before Y, so Y - Y_N crosses 0 at 640 and 2660 ps
        rows = [(t, a, a_n, y, yn, vdd, i) for (t, a, a_n, y, _, vdd, i), (*_, yn, _, _) in zip(
            cmlbuf_transient(delays=(45e-12, 65e-12)), cmlbuf_transient(delays=(35e-12, 55e-12)))]

        # A alone reaches its mid level 10 ps after the pair crosses, A_N 10 ps before
        time, a, a_n = list(zip(*rows))[:3]
        self.assertAlmostEqual(measure.crossings(time, a, VDD - 0.19)[0][0], 610e-12, delta=1e-15)
        self.assertAlmostEqual(measure.crossings(time, a_n, VDD - 0.19)[0][0], 590e-12, delta=1e-15)

        found = self.values(rows, "delay_ps")
        self.assertEqual(len(found), 2)
        self.assertAlmostEqual(found[0], 40, delta=1e-6)
        self.assertAlmostEqual(found[1], 60, delta=1e-6)

    def test_output_against_its_function(self):
        rows = [(t, a, a_n, yn, y, vdd, i) for t, a, a_n, y, yn, vdd, i in cmlbuf_transient()]
        with self.assertRaisesRegex(ThruvoError, "against its function"):
            self.figures(rows)

    def test_output_still_moving_at_the_settled_time(self):
        # Y creeps 12.5 mV, past 1% of VDD, over the 200 ps up to 300 ps before the crossing,
        # then holds, so a reading 100 ps before the crossing would find it steady
        rows = []
        for t, a, a_n, y, yn, vdd, i in cmlbuf_transient():
            y += 0.0125 * min(max(t - 100e-12, 0.0), 200e-12) / 200e-12 if t < 1.6e-9 else 0.0125
            rows.append((t, a, a_n, y, yn, vdd, i))
        with self.assertRaisesRegex(ThruvoError, "Y moved 12.5 mV in the 200 ps before 300 ps"):
            self.figures(rows)

    def test_swing_just_past_each_limit(self):
        for swing, inside in [(0.2999, False), (0.3001, True), (0.4999, True), (0.5001, False)]:
            with self.subTest(swing=swing):
                found = self.values(cmlbuf_transient(swings=(0.38, 0.38, swing, swing)), "swing_mv")
                self.assertAlmostEqual(found[2], swing * 1e3, delta=1e-6)
                self.assertEqual(all(within("cmlbuf_x1_tran.swing_mv", value) for value in found), inside)

    def test_tail_just_past_each_limit(self):
        for tails, inside in [((179.9e-6, 200e-6), False), ((200e-6, 180.1e-6), True),
                              ((219.9e-6, 200e-6), True), ((200e-6, 220.1e-6), False)]:
            with self.subTest(tails=tails):
                found = self.values(cmlbuf_transient(tails=tails), "tail_ua")
                self.assertEqual([round(value, 6) for value in found], [round(tail * 1e6, 6) for tail in tails])
                self.assertEqual(all(within("cmlbuf_x1_tran.tail_ua", value) for value in found), inside)

    def test_missing_and_garbled_files(self):
        with self.assertRaisesRegex(ThruvoError, "not found"):
            measure.measure("cmlbuf_x1_tran", self.folder)

        path = self.folder / "tran.txt"
        write_wrdata(path, CMLBUF_COLUMNS, cmlbuf_transient())
        lines = path.read_text().splitlines()
        garbled = {
            "does not parse": lines[:40] + [lines[40].replace("e", "x", 1)] + lines[41:],
            "line 41 has 6 fields, not 7": lines[:40] + [lines[40].rsplit(maxsplit=1)[0]] + lines[41:],
        }
        for message, text in garbled.items():
            path.write_text("\n".join(text) + "\n")
            with self.subTest(case=message), self.assertRaisesRegex(ThruvoError, message):
                measure.measure("cmlbuf_x1_tran", self.folder)

        write_wrdata(path, CML_COLUMNS, cml_transient())
        with self.assertRaisesRegex(ThruvoError, "has columns"):
            measure.measure("cmlbuf_x1_tran", self.folder)

    def test_command_line_on_a_garbled_file(self):
        path = self.folder / "tran.txt"
        write_wrdata(path, CMLBUF_COLUMNS, cmlbuf_transient())
        lines = path.read_text().splitlines()
        path.write_text("\n".join(lines[:40] + [lines[40].replace("e", "x", 1)] + lines[41:]) + "\n")
        done = run_module("thruvo.measure", "cmlbuf_x1_tran", str(self.folder))
        self.assertEqual(done.returncode, 1)
        self.assertEqual(done.stdout, "")
        self.assertIn("does not parse", done.stderr)


class LevelPicks(unittest.TestCase):
    CORNERS = ["tt", "ss"]

    @staticmethod
    def rows(tt, ss):
        """(corner, figure, value) as thruvo sim gives them, each corner's MID levels in time order."""
        found = []
        for corner, (first, low, last) in (("tt", tt), ("ss", ss)):
            found += [(corner, "mid_high_ratio", first), (corner, "mid_low_ratio", low),
                      (corner, "mid_high_ratio", last), (corner, "delay_ps", 140.0)]
        return found

    def test_unequal_corners_in_both_orders(self):
        for rows in (self.rows((0.98, 0.18, 0.98), (0.97, 0.10, 0.97)),
                     self.rows((0.97, 0.10, 0.97), (0.98, 0.18, 0.98))):
            picks = measure.level_picks(rows, self.CORNERS)
            self.assertEqual([(name, value) for name, value, _ in picks],
                             [("mid_high_ratio", 0.97), ("mid_low_ratio", 0.18)])
        picks = measure.level_picks(list(reversed(rows)), self.CORNERS)
        self.assertEqual([corner for _, _, corner in picks], ["tt", "ss"])

    def test_unequal_edges_in_both_orders(self):
        for tt in ((0.99, 0.18, 0.96), (0.96, 0.18, 0.99)):
            picks = measure.level_picks(self.rows(tt, (0.98, 0.10, 0.98)), self.CORNERS)
            self.assertEqual(picks[0], ("mid_high_ratio", 0.96, "tt"))

    def test_picks_just_past_each_limit(self):
        for tt, ss, inside in [
            ((0.98, 0.3499, 0.98), (0.98, 0.10, 0.98), True),
            ((0.98, 0.18, 0.98), (0.98, 0.3501, 0.98), False),
            ((0.98, 0.18, 0.6501), (0.98, 0.10, 0.98), True),
            ((0.98, 0.18, 0.98), (0.6499, 0.10, 0.98), False),
        ]:
            with self.subTest(tt=tt, ss=ss):
                picks = measure.level_picks(self.rows(tt, ss), self.CORNERS)
                self.assertEqual(all(within(f"cml2cmos_x1_tran.{name}", value) for name, value, _ in picks), inside)

    def test_a_corner_missing(self):
        rows = [row for row in self.rows((0.98, 0.18, 0.98), (0.97, 0.10, 0.97)) if row[0] == "tt" or row[1] == "mid_high_ratio"]
        with self.assertRaisesRegex(ThruvoError, "no mid_low_ratio at ss"):
            measure.level_picks(rows, self.CORNERS)
        with self.assertRaisesRegex(ThruvoError, "no mid_high_ratio at tt, ss"):
            measure.level_picks([], self.CORNERS)
        with self.assertRaisesRegex(ThruvoError, "no corners"):
            measure.level_picks(rows, [])

    def test_garbled_values(self):
        for value in (float("nan"), float("inf"), "0.18", None, True):
            rows = self.rows((0.98, 0.18, 0.98), (0.97, 0.10, 0.97))
            rows[1] = ("tt", "mid_low_ratio", value)
            with self.subTest(value=value), self.assertRaisesRegex(ThruvoError, "not a finite number"):
                measure.level_picks(rows, self.CORNERS)

    def test_unknown_corner(self):
        rows = self.rows((0.98, 0.18, 0.98), (0.97, 0.10, 0.97)) + [("nokit", "mid_low_ratio", 0.2)]
        with self.assertRaisesRegex(ThruvoError, "corner 'nokit'"):
            measure.level_picks(rows, self.CORNERS)


class SwingPicks(unittest.TestCase):
    CORNERS = ["tt", "ss"]

    @staticmethod
    def rows(tt, ss):
        """(corner, figure, value) as thruvo sim gives them, each corner's swings in bench order."""
        found = []
        for corner, swings in (("tt", tt), ("ss", ss)):
            found += [(corner, "swing_mv", swing) for swing in swings]
            found += [(corner, "tail_ua", 200.0), (corner, "tail_ua", 201.0)]
            found += [(corner, "delay_ps", 20.0), (corner, "delay_ps", 21.0)]
        return found

    def test_unequal_values_in_both_orders(self):
        low, high = (380.0, 310.0, 400.0, 390.0), (330.0, 350.0, 340.0, 470.0)
        for tt, ss, least, greatest in [(low, high, "tt", "ss"), (high, low, "ss", "tt")]:
            for rows in (self.rows(tt, ss), list(reversed(self.rows(tt, ss)))):
                with self.subTest(tt=tt, reversed=rows[0][0] == "ss"):
                    self.assertEqual(measure.swing_picks(rows, self.CORNERS),
                                     [("least_swing_mv", 310.0, least), ("greatest_swing_mv", 470.0, greatest)])

    def test_equal_values_keep_the_first(self):
        rows = self.rows((380.0,) * 4, (380.0,) * 4)
        self.assertEqual([corner for _, _, corner in measure.swing_picks(rows, self.CORNERS)], ["tt", "tt"])
        self.assertEqual([corner for _, _, corner in measure.swing_picks(list(reversed(rows)), self.CORNERS)],
                         ["ss", "ss"])

    def test_picks_just_past_each_limit(self):
        for tt, ss, inside in [
            ((380.0, 300.1, 380.0, 380.0), (380.0, 380.0, 499.9, 380.0), True),
            ((380.0, 380.0, 380.0, 380.0), (299.9, 380.0, 380.0, 380.0), False),
            ((380.0, 380.0, 380.0, 500.1), (380.0, 380.0, 380.0, 380.0), False),
        ]:
            with self.subTest(tt=tt, ss=ss):
                picks = measure.swing_picks(self.rows(tt, ss), self.CORNERS)
                self.assertEqual(all(within("cmlbuf_x1_tran.swing_mv", value) for _, value, _ in picks), inside)

    def test_a_corner_missing_its_swing(self):
        rows = [row for row in self.rows((380.0,) * 4, (390.0,) * 4) if row[0] == "tt" or row[1] != "swing_mv"]
        with self.assertRaisesRegex(ThruvoError, "no swing_mv at ss"):
            measure.swing_picks(rows, self.CORNERS)

    def test_a_corner_short_of_its_four_swings(self):
        for tt, ss, message in [((380.0,) * 4, (390.0,), "1 swing_mv values at ss, not 4"),
                                ((380.0,) * 5, (390.0,) * 4, "5 swing_mv values at tt, not 4")]:
            with self.subTest(tt=len(tt), ss=len(ss)), self.assertRaisesRegex(ThruvoError, message):
                measure.swing_picks(self.rows(tt, ss), self.CORNERS)

    def test_garbled_values(self):
        for value in (float("nan"), float("inf"), "380", None, True):
            rows = self.rows((380.0,) * 4, (390.0,) * 4)
            rows[1] = ("tt", "swing_mv", value)
            with self.subTest(value=value), self.assertRaisesRegex(ThruvoError, "not a finite number"):
                measure.swing_picks(rows, self.CORNERS)

    def test_unknown_corner(self):
        rows = self.rows((380.0,) * 4, (390.0,) * 4) + [("nokit", "swing_mv", 380.0)]
        with self.assertRaisesRegex(ThruvoError, "corner 'nokit'"):
            measure.swing_picks(rows, self.CORNERS)

    def test_no_corners(self):
        with self.assertRaisesRegex(ThruvoError, "no corners"):
            measure.swing_picks(self.rows((380.0,) * 4, (390.0,) * 4), [])

    def test_other_figures_passed_over(self):
        rows = self.rows((380.0,) * 4, (390.0,) * 4)
        rows += [("tt", "tail_ua", 1.0), ("ss", "delay_ps", 900.0), ("ss", "tail_ua", float("nan"))]
        self.assertEqual(measure.swing_picks(rows, self.CORNERS),
                         [("least_swing_mv", 380.0, "tt"), ("greatest_swing_mv", 390.0, "ss")])


if __name__ == "__main__":
    unittest.main()
