import json
import math
import re
import shutil
import threading
import unittest

from thruvo import characterise, kit, liberty, logic, sim, specify, study, tables, timing
from thruvo.errors import ThruvoError
from thruvo.kit import ROOT, Corner
from thruvo.tables import Table
from tests import Case, Folder
from tests.test_measure import ramp, triangle

CASES = ROOT / "tests" / "cases" / "characterise"
VDD = 1.2
TYPICAL = Corner("tt", "tt", 1.2, 25.0)

# The inverter case: windows in s, leakage by input level in W, load in pF
WINDOWS = (50e-12, 1050e-12, 2050e-12)
LEAKAGE = {"low": 6e-6, "high": 1.2e-5}
LOAD_PF = 0.01

# Figures of the inverter case, exact from its piecewise-linear breakpoints
INVERTER = {
    "fall": {"delay_ns": 0.045, "transition_ns": 0.030, "energy_pj": 0.0036, "rise_capacitance_pf": 0.0045},
    "rise": {"delay_ns": 0.070, "transition_ns": 0.048, "energy_pj": 0.0096, "fall_capacitance_pf": 0.004},
}

# Linear tables of typ.lib and inv_tt.json, in ns and pF
SLEWS = (0.01, 0.1, 1.0)
LOADS = (0.001, 0.01, 0.1)
LINEAR = {
    "cell_rise": lambda s, c: 0.01 + 0.3 * s + 3 * c,
    "cell_fall": lambda s, c: 0.008 + 0.2 * s + 2.5 * c,
    "rise_transition": lambda s, c: 0.02 + 0.25 * s + 2 * c,
    "fall_transition": lambda s, c: 0.01 + 0.5 * s + c,
}

# Their FO4 point for an input of 0.005 pF, where r = 0.06 + 0.25 f and f = 0.03 + 0.5 r
FO4_RISE_TRANSITION = 0.0675 / 0.875
FO4_FALL_TRANSITION = 0.03 + 0.5 * FO4_RISE_TRANSITION
FO4_RISE_DELAY = 0.07 + 0.3 * FO4_FALL_TRANSITION
FO4_FALL_DELAY = 0.058 + 0.2 * FO4_RISE_TRANSITION
SPECIFY_LINE = "    (A => Y) = (0.091, 0.073);"


def grid(stop, step=1e-12):
    return [index * step for index in range(round(stop / step) + 1)]


def edge(delay, width, output_sense, rest=None):
    """Input rising through 50% of VDD at 150 ps; an output ramp whose middle comes delay later.

    With rest, the output stops at rest times VDD instead of at its rail.
    """
    times = grid(600e-12)
    vin = [ramp(t, 100e-12, 100e-12, 0.0, VDD) for t in times]
    low, high = (0.0, VDD) if output_sense == "rise" else (VDD, 0.0)
    start = 150e-12 + delay - width / 2
    vout = [ramp(t, start, width, low, high) for t in times]
    if rest is not None:
        clamp = min if output_sense == "rise" else max
        vout = [clamp(v, rest * VDD) for v in vout]
    return times, vin, vout


def supply_pulse(charge, before, after):
    """Supply current over 0 to 1 ns: a triangle of charge from 200 to 300 ps, on top of a
    leakage current that goes from before to after across the switching time of 250 ps.

    The leakage changes over 2 ps centred on 250 ps, so the trapezoid integral is exact.
    """
    times = grid(1000e-12)
    current = [-(triangle(t, 200e-12, 100e-12, charge) + ramp(t, 249e-12, 2e-12, before, after)) for t in times]
    return times, current


def with_values(text, kind, rows):
    """The Liberty text with the values of its first kind group replaced by rows."""
    pattern = re.compile(rf"({kind} \(\w+\) \{{.*?values \().*?(\);)", re.S)
    body = ", ".join('"' + ", ".join(repr(value) for value in row) + '"' for row in rows)
    text, count = pattern.subn(lambda found: found.group(1) + body + found.group(2), text, count=1)
    if count != 1:
        raise AssertionError(f"no {kind} values in the text")
    return text


def spanning(least, greatest):
    """3 by 3 values running from least to greatest."""
    return [[least, (least + greatest) / 2, greatest], [greatest] * 3, [greatest] * 3]


def linear_table(kind):
    """The kind's table of typ.lib, its values rounded as the case files write them."""
    return Table(SLEWS, LOADS, [[round(LINEAR[kind](s, c), 9) for c in LOADS] for s in SLEWS], kind)


class RampAndWindow(Case):
    def test_ramp_time(self):
        self.assertClose(timing.ramp_time(60e-12), 100e-12)
        self.assertClose(timing.ramp_time(0.6e-9), 1e-9)

    def test_ramp_time_of_no_slew(self):
        for slew in (0.0, -1e-12, math.nan):
            with self.subTest(slew=slew), self.assertRaisesRegex(ThruvoError, "not positive"):
                timing.ramp_time(slew)

    def test_window_keeps_both_ends(self):
        times, values = timing.window([0.0, 1.0, 2.0, 3.0, 4.0], [10, 11, 12, 13, 14], 1.0, 3.0)
        self.assertEqual(times, (1.0, 2.0, 3.0))
        self.assertEqual(values, (11, 12, 13))

    def test_window_of_one_sample(self):
        for start, end in [(1.0, 1.0), (1.5, 2.5), (5.0, 6.0)]:
            with self.subTest(start=start, end=end), self.assertRaisesRegex(ThruvoError, "fewer than 2"):
                timing.window([0.0, 1.0, 2.0, 3.0], [0, 1, 2, 3], start, end)


class OneCrossing(Case):
    def test_one_rise(self):
        self.assertClose(timing.one_crossing([0.0, 1.0, 2.0], [0.0, 0.4, 1.2], 0.6, "rise", "y"), 1.25)

    def test_wrong_sense(self):
        with self.assertRaisesRegex(ThruvoError, "rise through .* where a fall was due"):
            timing.one_crossing([0.0, 1.0, 2.0], [0.0, 0.4, 1.2], 0.6, "fall", "y")

    def test_no_crossing_or_two(self):
        for values, count in [([0.0, 0.4, 0.5], 0), ([0.0, 1.2, 0.0], 2)]:
            with self.subTest(count=count), self.assertRaisesRegex(ThruvoError, f"{count} times"):
                timing.one_crossing([0.0, 1.0, 2.0], values, 0.6, "rise", "y")


class EdgeTiming(Case):
    def test_delay_and_transition_of_linear_ramps(self):
        # 20% to 80% of a linear ramp is 0.6 of its width
        for sense, delay, width in [("fall", 40e-12, 50e-12), ("rise", 26e-12, 80e-12)]:
            with self.subTest(sense=sense):
                times, vin, vout = edge(delay, width, sense)
                found, transition, switch = timing.edge_timing(times, vin, vout, VDD, "rise", sense)
                self.assertClose(found, delay)
                self.assertClose(transition, 0.6 * width)
                self.assertClose(switch, 150e-12 + delay)

    def test_delay_sign_either_side_of_the_input(self):
        for delay in (-1e-12, 1e-12):
            with self.subTest(delay=delay):
                times, vin, vout = edge(delay, 50e-12, "fall")
                self.assertClose(timing.edge_timing(times, vin, vout, VDD, "rise", "fall")[0], delay)

    def test_output_either_side_of_the_far_slew_threshold(self):
        # A 100 ps ramp moves 1% of VDD a sample, so rests of 79% and 81% straddle 80%
        for sense, short, past in [("rise", 0.79, 0.81), ("fall", 0.21, 0.19)]:
            with self.subTest(sense=sense):
                times, vin, vout = edge(30e-12, 100e-12, sense, rest=past)
                self.assertClose(timing.edge_timing(times, vin, vout, VDD, "rise", sense)[1], 60e-12)
                times, vin, vout = edge(30e-12, 100e-12, sense, rest=short)
                with self.assertRaisesRegex(ThruvoError, "the output crosses .* 0 times"):
                    timing.edge_timing(times, vin, vout, VDD, "rise", sense)

    def test_input_in_the_wrong_sense(self):
        times, vin, vout = edge(30e-12, 50e-12, "fall")
        with self.assertRaisesRegex(ThruvoError, "the input makes a rise"):
            timing.edge_timing(times, vin, vout, VDD, "fall", "fall")

    def test_output_in_the_wrong_sense(self):
        times, vin, vout = edge(30e-12, 50e-12, "fall")
        with self.assertRaisesRegex(ThruvoError, "the output makes a fall"):
            timing.edge_timing(times, vin, vout, VDD, "rise", "rise")


class Settled(Case):
    def test_each_rail_either_side_of_one_percent(self):
        # overshoot past the rail counts as much as a shortfall
        for sense, end, settles in [
            ("rise", 0.991 * VDD, True), ("rise", 0.989 * VDD, False),
            ("rise", 1.009 * VDD, True), ("rise", 1.011 * VDD, False),
            ("fall", 0.009 * VDD, True), ("fall", 0.011 * VDD, False),
            ("fall", -0.009 * VDD, True), ("fall", -0.011 * VDD, False),
        ]:
            with self.subTest(sense=sense, end=end):
                start = 0.0 if sense == "rise" else VDD
                if settles:
                    timing.settled([start, end], VDD, sense)
                else:
                    with self.assertRaisesRegex(ThruvoError, "too short"):
                        timing.settled([start, end], VDD, sense)


class Energy(Case):
    def test_supply_energy_of_a_triangle(self):
        # unequal leakage in both orders, so a swap of before and after shows
        for before, after in [(2e-6, 7e-6), (7e-6, 2e-6)]:
            with self.subTest(before=before, after=after):
                times, current = supply_pulse(10e-15, before, after)
                found = timing.supply_energy(times, current, VDD, before * VDD, after * VDD, 250e-12)
                self.assertClose(found, VDD * 10e-15)

    def test_switching_time_just_outside_the_window(self):
        times, current = supply_pulse(10e-15, 0.0, 0.0)
        for switch in (0.0, 1000e-12):
            with self.subTest(switch=switch):
                self.assertClose(timing.supply_energy(times, current, VDD, 0.0, 0.0, switch), VDD * 10e-15)
        for switch in (-1e-15, 1000e-12 + 1e-15):
            with self.subTest(switch=switch), self.assertRaisesRegex(ThruvoError, "outside its window"):
                timing.supply_energy(times, current, VDD, 0.0, 0.0, switch)

    def test_leakage_that_is_not_a_power(self):
        times, current = supply_pulse(10e-15, 0.0, 0.0)
        for power in (-1e-12, math.nan, math.inf):
            with self.subTest(power=power), self.assertRaisesRegex(ThruvoError, "not a power"):
                timing.supply_energy(times, current, VDD, 0.0, power, 250e-12)

    def test_load_charge_comes_off_a_rising_output_only(self):
        # 12 fJ from the supply, less 5 fF times 1.44 V^2 on the rise
        times, current = supply_pulse(10e-15, 2e-6, 7e-6)
        leakage = (2e-6 * VDD, 7e-6 * VDD)
        rise = timing.internal_energy(times, current, VDD, 5e-15, "rise", *leakage, 250e-12)
        fall = timing.internal_energy(times, current, VDD, 5e-15, "fall", *leakage, 250e-12)
        self.assertClose(rise, 4.8e-15)
        self.assertClose(fall, 12e-15)

    def test_pin_capacitance_of_each_edge(self):
        times = grid(400e-12)
        rising = [-triangle(t, 100e-12, 100e-12, 6e-15) for t in times]
        falling = [triangle(t, 100e-12, 100e-12, 4.8e-15) for t in times]
        self.assertClose(timing.pin_capacitance(times, rising, VDD, "rise"), 5e-15)
        self.assertClose(timing.pin_capacitance(times, falling, VDD, "fall"), 4e-15)

    def test_pin_charge_of_the_wrong_sign(self):
        times = grid(400e-12)
        rising = [-triangle(t, 100e-12, 100e-12, 6e-15) for t in times]
        for current, sense in [(rising, "fall"), ([-value for value in rising], "rise"), ([0.0] * len(times), "rise")]:
            with self.subTest(sense=sense), self.assertRaisesRegex(ThruvoError, "wrong way"):
                timing.pin_capacitance(times, current, VDD, sense)

    def test_leakage_power_either_side_of_zero(self):
        self.assertClose(timing.leakage_power(-50e-12, VDD), 60e-12)
        self.assertClose(timing.leakage_power(-1e-15, VDD), 1.2e-15)
        with self.assertRaisesRegex(ThruvoError, "current sense is wrong"):
            timing.leakage_power(1e-15, VDD)
        for current in (math.nan, -math.inf):
            with self.subTest(current=current), self.assertRaises(ThruvoError):
                timing.leakage_power(current, VDD)


class MeasurePoint(Folder):
    def copy(self, name="wave_inverter"):
        shutil.copy(CASES / name / characterise.WAVE, self.folder / characterise.WAVE)
        return self.folder / characterise.WAVE

    def rewrite(self, change):
        """The inverter case with change(fields) applied to every data row."""
        path = self.copy()
        header, *rows = path.read_text().splitlines()
        rows = [" ".join(f"{value:.12e}" for value in change([float(field) for field in row.split()])) for row in rows]
        path.write_text("\n".join([header] + rows) + "\n")

    def assertFigures(self, found, expected):
        self.assertEqual({sense: set(figures) for sense, figures in found.items()},
                         {sense: set(figures) for sense, figures in expected.items()})
        for sense, figures in expected.items():
            for key, value in figures.items():
                with self.subTest(sense=sense, figure=key):
                    self.assertClose(found[sense][key], value)

    def test_inverter_figures(self):
        found = characterise.measure_point(CASES / "wave_inverter", WINDOWS, LOAD_PF, "rise", "fall", LEAKAGE)
        self.assertFigures(found, INVERTER)

    def test_load_charge_comes_off_the_rising_output(self):
        # 0.01 pF at 1.2 V is 0.0144 pJ, taken off the rise and not the fall
        found = characterise.measure_point(CASES / "wave_inverter", WINDOWS, 0.0, "rise", "fall", LEAKAGE)
        self.assertClose(found["rise"]["energy_pj"], 0.024)
        self.assertClose(found["fall"]["energy_pj"], 0.0036)

    def test_buffer_from_the_inverted_input(self):
        # The input falls first, so the state before the first edge is input high
        self.rewrite(lambda row: [row[0], VDD - row[1], row[2], row[3], row[4], -row[5]])
        leakage = {"low": LEAKAGE["high"], "high": LEAKAGE["low"]}
        found = characterise.measure_point(self.folder, WINDOWS, LOAD_PF, "fall", "fall", leakage)
        expected = {sense: dict(figures) for sense, figures in INVERTER.items()}
        expected["fall"]["fall_capacitance_pf"] = expected["fall"].pop("rise_capacitance_pf")
        expected["rise"]["rise_capacitance_pf"] = expected["rise"].pop("fall_capacitance_pf")
        self.assertFigures(found, expected)

    def test_swapped_leakage_is_caught(self):
        swapped = {"low": LEAKAGE["high"], "high": LEAKAGE["low"]}
        found = characterise.measure_point(CASES / "wave_inverter", WINDOWS, LOAD_PF, "rise", "fall", swapped)
        self.assertGreater(abs(found["fall"]["energy_pj"] - INVERTER["fall"]["energy_pj"]), 1e-3)

    def test_first_window_end_either_side_of_settled(self):
        for share, settles in [(0.009, True), (0.011, False)]:
            with self.subTest(share=share):
                self.rewrite(lambda row: row[:2] + [share * VDD] + row[3:] if row[0] == 1.05e-9 else row)
                if settles:
                    found = characterise.measure_point(self.folder, WINDOWS, LOAD_PF, "rise", "fall", LEAKAGE)
                    self.assertClose(found["fall"]["delay_ns"], 0.045)
                else:
                    with self.assertRaisesRegex(ThruvoError, "too short"):
                        characterise.measure_point(self.folder, WINDOWS, LOAD_PF, "rise", "fall", LEAKAGE)

    def test_bad_wave_files(self):
        for name, message in [
            ("wave_truncated", "does not end with a newline"),
            ("wave_garbled", "line 7 does not parse"),
            ("wave_columns", "has columns"),
        ]:
            with self.subTest(case=name), self.assertRaisesRegex(ThruvoError, message):
                characterise.measure_point(CASES / name, WINDOWS, LOAD_PF, "rise", "fall", LEAKAGE)
        with self.subTest(case="missing"), self.assertRaisesRegex(ThruvoError, "not found"):
            characterise.measure_point(self.folder, WINDOWS, LOAD_PF, "rise", "fall", LEAKAGE)


class EdgeTimes(Case):
    def test_window_and_step(self):
        # slew in s and load in F, then first, ramp, window length and largest step
        for slew, load, expected in [
            (6e-12, 1e-15, (50e-12, 10e-12, 570e-12, 0.36e-12)),
            (30e-12, 1e-15, (50e-12, 50e-12, 610e-12, 1e-12)),
            (1.28e-9, 0.16e-12, (50e-12, 1.28e-9 / 0.6, 1.28e-9 / 0.6 + 200e-12 + 9.9e-9, 2e-12)),
        ]:
            with self.subTest(slew=slew, load=load):
                for found, value in zip(characterise.edge_times(slew, load), expected):
                    self.assertClose(found, value)

    def test_stop_on_a_whole_number_of_steps(self):
        # a run that stops a sliver past a step can fail on its last step in ngspice
        setup = characterise.cell_setup("inv_ref")
        for slew, load in [(0.02e-9, 0.015e-12), (0.08e-9, 0.0005e-12), (1.28e-9, 0.16e-12)]:
            with self.subTest(slew=slew, load=load):
                first, ramp, second, stop, step = characterise.point_times(setup, slew, load)
                length = characterise.edge_times(slew, load)[2]
                self.assertGreaterEqual(stop, second + length - 1e-21)
                self.assertLess(stop, second + length + step)
                words = characterise.tran_line(step, stop).split()
                steps = float(words[2]) / float(words[1])
                self.assertAlmostEqual(steps, round(steps), delta=1e-6)

    def test_step_either_side_of_its_ceiling(self):
        # ramps of 99 ps and 101 ps give steps of 1.98 ps and 2.02 ps before the ceiling
        self.assertClose(characterise.edge_times(0.6 * 99e-12, 1e-15)[3], 1.98e-12)
        self.assertClose(characterise.edge_times(0.6 * 101e-12, 1e-15)[3], 2e-12)

    def test_no_slew(self):
        with self.assertRaises(ThruvoError):
            characterise.edge_times(0.0, 1e-15)


class RunAll(Case):
    def test_results_in_job_order(self):
        self.assertEqual(characterise.run_all(lambda job: job * 10, [3, 1, 2, 5, 4]), [30, 10, 20, 50, 40])

    def test_one_failure_fails_all(self):
        done = []
        lock = threading.Lock()

        def work(job):
            with lock:
                done.append(job)
            if job == 3:
                raise ThruvoError("run 3 broke")
            return job

        with self.assertRaisesRegex(ThruvoError, "1 of 6 runs failed:\n  run 3 broke"):
            characterise.run_all(work, list(range(6)))
        self.assertEqual(sorted(done), list(range(6)))

    def test_many_failures_are_cut_to_five(self):
        def work(job):
            raise ThruvoError(f"run {job} broke")

        with self.assertRaises(ThruvoError) as caught:
            characterise.run_all(work, list(range(8)))
        message = str(caught.exception)
        self.assertTrue(message.startswith("8 of 8 runs failed"))
        self.assertEqual(message.count("broke"), 5)
        self.assertTrue(message.endswith("and 3 more"))


class Budget(Case):
    def test_either_side_of_each_limit(self):
        for wall, cpu, verdict in [
            (420.0, 840.0, "within"),
            (420.01, 840.0, "OVER"),
            (420.0, 840.01, "OVER"),
            (419.99, 839.99, "within"),
        ]:
            with self.subTest(wall=wall, cpu=cpu):
                line = characterise.over_budget(wall, cpu)
                self.assertIn(f"{verdict} the budget of 7 wall and 14 CPU minutes", line)
        self.assertIn("7.00 wall minutes, 14.00 CPU minutes", characterise.over_budget(420.0, 840.0))


class Load(Folder):
    def test_case_file(self):
        data = characterise.load(CASES / "inv_tt.json")
        self.assertEqual((data["cell"], data["corner"], data["slews_ns"]), ("inv_ref", "tt", list(SLEWS)))

    def test_each_key_missing(self):
        data = json.loads((CASES / "inv_tt.json").read_text())
        for key in ("cell", "corner", "vdd", "temp", "slews_ns", "loads_pf", "pins", "arcs", "leakage_pw"):
            with self.subTest(key=key):
                path = self.folder / f"no_{key}.json"
                path.write_text(json.dumps({name: value for name, value in data.items() if name != key}))
                with self.assertRaisesRegex(ThruvoError, f"has no {key}$"):
                    characterise.load(path)

    def test_bad_case_files(self):
        for name, message in [
            ("inv_no_leakage.json", "has no leakage_pw"),
            ("inv_cut.json", "does not parse"),
            ("inv_absent.json", "not found"),
        ]:
            with self.subTest(case=name), self.assertRaisesRegex(ThruvoError, message):
                characterise.load(CASES / name)

    def test_json_that_is_not_an_object(self):
        with self.assertRaises(ThruvoError):
            characterise.load(CASES / "inv_null.json")

    def test_arc_without_a_table(self):
        with self.assertRaisesRegex(ThruvoError, "cell_fall"):
            characterise.load(CASES / "inv_arc_no_cell_fall.json")


class Logic(Case):
    def truth(self, function, expected, pins="ABC"):
        tree = logic.parse(function)
        for bits in range(2 ** len(pins)):
            values = {pin: (bits >> index) & 1 for index, pin in enumerate(pins)}
            with self.subTest(function=function, values=values):
                self.assertEqual(logic.evaluate(tree, values), bool(expected(**values)))

    def test_operators_and_precedence(self):
        for function, expected in [
            ("!A", lambda A, B, C: not A),
            ("A & B", lambda A, B, C: A and B),
            ("A * B", lambda A, B, C: A and B),
            ("A | B", lambda A, B, C: A or B),
            ("A + B", lambda A, B, C: A or B),
            ("A ^ B", lambda A, B, C: A != B),
            ("!!A", lambda A, B, C: A),
            ("!A & B", lambda A, B, C: (not A) and B),
            ("!(A & B)", lambda A, B, C: not (A and B)),
            ("A | B & C", lambda A, B, C: A or (B and C)),
            ("A & B | C", lambda A, B, C: (A and B) or C),
            ("(A | B) & C", lambda A, B, C: (A or B) and C),
            ("A ^ B | C", lambda A, B, C: (A != B) or C),
            ("A | B ^ C", lambda A, B, C: A or (B != C)),
            ("A+B*!C", lambda A, B, C: A or (B and not C)),
        ]:
            self.truth(function, expected)

    def test_xor_binds_tighter_than_and_as_in_liberty(self):
        self.truth("A ^ B & C", lambda A, B, C: (A != B) and C)
        self.truth("A & B ^ C", lambda A, B, C: A and (B != C))

    def test_broken_functions(self):
        for function, message in [
            ("", "empty"),
            ("A &", "cut short"),
            ("(A | B", "closing parenthesis"),
            ("A | B)", "left over"),
            ("A $ B", "no Liberty operator"),
        ]:
            with self.subTest(function=function), self.assertRaisesRegex(ThruvoError, message):
                logic.parse(function)

    def test_forms_not_read_fail_plainly(self):
        # Liberty also allows a space or a trailing ' and the constants 0 and 1
        for function in ("A B", "A'", "A & 1"):
            with self.subTest(function=function), self.assertRaises(ThruvoError):
                logic.parse(function)

    def test_value_missing(self):
        with self.assertRaisesRegex(ThruvoError, "no value for B"):
            logic.evaluate(logic.parse("A & B"), {"A": 1})

    def test_inputs_in_order_of_first_use(self):
        self.assertEqual(logic.inputs_of({"Y": "B & !A", "Z": "C | (A ^ B)"}), ["B", "A", "C"])

    def test_arc_senses(self):
        for function, sense, output in [
            ("!A", "negative_unate", "fall"),
            ("A", "positive_unate", "rise"),
            ("!!A", "positive_unate", "rise"),
            ("!(A & A)", "negative_unate", "fall"),
        ]:
            with self.subTest(function=function):
                self.assertEqual(logic.arcs_of(function, "A"),
                                 {"sense": sense, "on_rise": output})

    def test_arcs_that_are_not_built(self):
        for function, message in [
            ("A & B", "also depends on B"),
            ("A ^ A", "does not depend on A"),
            ("A | !A", "does not depend on A"),
        ]:
            with self.subTest(function=function), self.assertRaisesRegex(ThruvoError, message):
                logic.arcs_of(function, "A")


class Names(Case):
    def test_library_name(self):
        for corner, name in [
            (TYPICAL, "thruvo_typ_1p20V_25C"),
            (Corner("ss", "ss", 1.08, 125.0, "wcs", "wcs"), "thruvo_slow_1p08V_125C"),
            (Corner("ff", "ff", 1.32, -40.0), "thruvo_fast_1p32V_m40C"),
        ]:
            with self.subTest(corner=corner.name):
                self.assertEqual(liberty.library_name(corner), name)

    def test_process_without_a_word(self):
        with self.assertRaisesRegex(ThruvoError, "no library word"):
            liberty.library_name(Corner("sf", "sf", 1.2, 25.0))

    def test_area_from_size(self):
        lef = CASES / "two_cells.lef"
        self.assertClose(liberty.area(lef, "inv_ref"), 27.216)
        self.assertClose(liberty.area(lef, "inv_ref_x2"), 54.432)
        with self.assertRaisesRegex(ThruvoError, "has no MACRO nand2"):
            liberty.area(lef, "nand2")
        with self.assertRaisesRegex(ThruvoError, "not found"):
            liberty.area(CASES / "absent.lef", "inv_ref")

    def test_macro_without_size(self):
        with self.assertRaisesRegex(ThruvoError, "has no SIZE for pad_cell"):
            liberty.area(CASES / "two_cells.lef", "pad_cell")


class LibraryRoundTrip(Folder):
    def test_write_and_read_back(self):
        data = characterise.load(CASES / "inv_tt.json")
        path = liberty.write(TYPICAL, [data], {"inv_ref": 27.216}, folder=self.folder)
        self.assertEqual(path, self.folder / "thruvo_typ_1p20V_25C.lib")
        library = liberty.read(path)

        # library
        self.assertEqual(library.names, ["thruvo_typ_1p20V_25C"])
        self.assertEqual(library.attribute("nom_voltage"), "1.2")
        self.assertEqual(library.attribute("slew_lower_threshold_pct_rise"), "20")
        self.assertEqual(library.attribute("slew_upper_threshold_pct_fall"), "80")
        self.assertEqual(library.attribute("input_threshold_pct_rise"), "50")
        power = library.one("power_lut_template", "energy_3x3")
        self.assertEqual(power.attribute("variable_1"), "input_transition_time")

        # cell and leakage
        cell = library.one("cell", "inv_ref")
        self.assertClose(float(cell.attribute("area")), 27.216)
        self.assertClose(float(cell.attribute("cell_leakage_power")), 61.0)
        self.assertEqual(sorted((group.attribute("when"), float(group.attribute("value")))
                                for group in cell.find("leakage_power")), [("!A", 53.5), ("A", 68.5)])

        # pins
        pin = cell.one("pin", "A")
        self.assertEqual(pin.attribute("direction"), "input")
        self.assertClose(float(pin.attribute("capacitance")), 0.005)
        self.assertClose(float(pin.attribute("rise_capacitance")), 0.0051)
        self.assertClose(float(pin.attribute("fall_capacitance")), 0.0049)
        output = cell.one("pin", "Y")
        self.assertEqual(output.attribute("function"), "!A")
        self.assertEqual(output.one("timing").attribute("timing_sense"), "negative_unate")

        # tables, each under its own name
        arc = data["arcs"][0]
        found = tables.arc_tables(library, cell, "Y", "A")
        for kind, table in found.items():
            with self.subTest(kind=kind):
                self.assertEqual((table.index_1, table.index_2), (list(SLEWS), list(LOADS)))
                self.assertEqual(table.values, arc[kind])
        energy = output.one("internal_power")
        for kind in ("rise_power", "fall_power"):
            with self.subTest(kind=kind):
                self.assertEqual(energy.one(kind).numbers("values"), arc[kind])

        # the written library gives the specify line of typ.lib
        self.assertEqual(specify.specify_lines(path, [path], "inv_ref")[2], SPECIFY_LINE)

    def test_write_refuses(self):
        data = characterise.load(CASES / "inv_tt.json")
        other_grid = dict(data, cell="inv_other", loads_pf=[0.001, 0.01, 0.2])
        for name, cells, message in [
            ("no cell", [], "no characterised cell"),
            ("other corner", [dict(data, corner="ss")], "characterised at ss"),
            ("other supply", [dict(data, vdd=1.2 + 1e-6)], "not at tt"),
            ("other temperature", [dict(data, temp=26.0)], "not at tt"),
            ("two grids", [data, other_grid], "different grids"),
        ]:
            with self.subTest(case=name), self.assertRaisesRegex(ThruvoError, message):
                liberty.write(TYPICAL, cells, {"inv_ref": 27.216, "inv_other": 1.0}, folder=self.folder)
        self.assertEqual(list(self.folder.iterdir()), [])


class LibertyReader(Case):
    def test_case_library(self):
        library = liberty.read(CASES / "typ.lib")
        self.assertEqual(library.names, ["thruvo_typ_1p20V_25C"])
        cell = library.one("cell", "inv_ref")
        self.assertEqual(cell.one("pin", "A").attribute("capacitance"), "0.005")
        self.assertEqual(library.one("lu_table_template").numbers("index_2"), [list(LOADS)])

    def test_every_cut_fails(self):
        text = (CASES / "typ.lib").read_text().rstrip()
        for cut in range(len(text)):
            try:
                liberty.parse(text[:cut], "typ.lib")
            except ThruvoError:
                continue
            self.fail(f"typ.lib cut at offset {cut} parses")

    def test_garbled_files(self):
        for name, message in [
            ("cut.lib", "expected"),
            ("garbled.lib", "attribute area has no ';'"),
            ("absent.lib", "not found"),
        ]:
            with self.subTest(case=name), self.assertRaisesRegex(ThruvoError, message):
                liberty.read(CASES / name)

    def test_garbled_text(self):
        for text, message in [
            ("library (x) {\n}\n}\n", "text after the library group"),
            ("cell (x) {\n}\n", "does not start with a library group"),
            ('library (x) {\n  comment : "open;\n}\n', "cannot read the text"),
            ("library (x) {\n  cell (y) {\n    area : 1;\n  }\n", "not closed"),
            ("library (x) {\n  area 1;\n}\n", "cannot read 'area'"),
        ]:
            with self.subTest(text=text), self.assertRaisesRegex(ThruvoError, message):
                liberty.parse(text)

    def test_numbers_that_do_not_parse(self):
        library = liberty.parse('library (x) {\n  index_1 ("0.1, 0.2,");\n}\n')
        with self.assertRaisesRegex(ThruvoError, "not numbers"):
            library.numbers("index_1")

    def test_byte_that_is_not_utf8(self):
        with self.assertRaises(ThruvoError):
            liberty.read(CASES / "latin1.lib")


class TableTests(Case):
    def test_bilinear_is_exact_on_a_bilinear_surface(self):
        def surface(s, c):
            return 1 + 2 * s + 3 * c + 4 * s * c

        table = Table(SLEWS, LOADS, [[surface(s, c) for c in LOADS] for s in SLEWS])
        for s, c in [(0.01, 0.001), (1.0, 0.1), (0.1, 0.01), (0.05, 0.004), (0.7, 0.06), (1.0, 0.02), (0.3, 0.1)]:
            with self.subTest(slew=s, load=c):
                self.assertClose(table.at(s, c), surface(s, c))

    def test_bilinear_on_two_by_two(self):
        table = Table([0.0, 1.0], [0.0, 2.0], [[0.0, 0.0], [0.0, 1.0]])
        self.assertClose(table.at(0.5, 1.0), 0.25)
        self.assertClose(table.at(0.25, 1.5), 0.1875)
        self.assertClose(table.at(1.0, 0.5), 0.25)

    def test_just_outside_each_end(self):
        table = linear_table("cell_rise")
        self.assertClose(table.at(0.01, 0.1), LINEAR["cell_rise"](0.01, 0.1))
        for slew, load in [(0.01 * (1 - 1e-9), 0.01), (1.0 * (1 + 1e-9), 0.01),
                           (0.1, 0.001 * (1 - 1e-9)), (0.1, 0.1 * (1 + 1e-9)), (math.nan, 0.01)]:
            with self.subTest(slew=slew, load=load), self.assertRaisesRegex(ThruvoError, "lies outside"):
                table.at(slew, load)

    def test_axis_that_does_not_increase(self):
        values = [[1.0, 2.0, 3.0]] * 3
        for index_1, index_2, axis in [
            ([0.01, 0.01, 1.0], LOADS, "index_1"),
            ([0.1, 0.01, 1.0], LOADS, "index_1"),
            (SLEWS, [0.001, 0.01, 0.01], "index_2"),
            (SLEWS, [0.01, 0.001, 0.1], "index_2"),
        ]:
            with self.subTest(index_1=index_1, index_2=index_2):
                with self.assertRaisesRegex(ThruvoError, f"{axis} does not increase"):
                    Table(index_1, index_2, values)

    def test_bad_shapes_and_values(self):
        for values, message in [
            ([[1.0, 2.0, 3.0]] * 2, "not 3 by 3"),
            ([[1.0, 2.0, 3.0], [1.0, 2.0], [1.0, 2.0, 3.0]], "not 3 by 3"),
            ([[1.0, 2.0, 3.0], [1.0, math.nan, 3.0], [1.0, 2.0, 3.0]], "not finite"),
        ]:
            with self.subTest(message=message), self.assertRaisesRegex(ThruvoError, message):
                Table(SLEWS, LOADS, values)
        with self.assertRaisesRegex(ThruvoError, "fewer than 2"):
            Table([0.1], LOADS, [[1.0, 2.0, 3.0]])

    def test_least_and_greatest_in_both_orders(self):
        for values in ([[3.0, 1.0], [2.0, 5.0]], [[5.0, 2.0], [1.0, 3.0]]):
            with self.subTest(values=values):
                table = Table([0.1, 0.2], [0.1, 0.2], values)
                self.assertEqual((table.least(), table.greatest()), (1.0, 5.0))


class FanoutOfFour(Case):
    def fo4(self, capacitance=0.005, **changed):
        found = {kind: linear_table(kind) for kind in LINEAR}
        found.update(changed)
        return tables.fo4(found["cell_rise"], found["cell_fall"], found["rise_transition"],
                          found["fall_transition"], capacitance)

    def test_fixed_point_of_linear_tables(self):
        # unequal rise and fall tables, so a swap of either shows
        found = self.fo4()
        self.assertClose(found["load"], 0.02)
        self.assertClose(found["rise_transition"], FO4_RISE_TRANSITION)
        self.assertClose(found["fall_transition"], FO4_FALL_TRANSITION)
        self.assertClose(found["rise_delay"], FO4_RISE_DELAY)
        self.assertClose(found["fall_delay"], FO4_FALL_DELAY)

    def test_one_slew_settles_first_in_both_orders(self):
        # A slew table flat at the first index settles at once; the other still moves
        flat = Table(SLEWS, LOADS, [[0.01] * 3] * 3, "flat")
        moving = Table(SLEWS, LOADS, [[0.05 + 0.1 * s] * 3 for s in SLEWS], "moving")
        found = self.fo4(rise_transition=flat, fall_transition=moving)
        self.assertClose(found["rise_transition"], 0.01)
        self.assertClose(found["fall_transition"], 0.051)
        found = self.fo4(rise_transition=moving, fall_transition=flat)
        self.assertClose(found["rise_transition"], 0.051)
        self.assertClose(found["fall_transition"], 0.01)

    def test_slews_that_never_settle(self):
        # each stage maps s to 1.01 - s, so the slews swing between 0.01 and 1
        swinging = Table([0.01, 1.0], [0.001, 0.1], [[1.0, 1.0], [0.01, 0.01]], "swinging")
        with self.assertRaisesRegex(ThruvoError, "do not settle"):
            tables.fo4(swinging, swinging, swinging, swinging, 0.005)

    def test_load_either_side_of_the_table_end(self):
        self.assertClose(self.fo4(capacitance=0.0249)["load"], 0.0996)
        with self.assertRaisesRegex(ThruvoError, "load 0.1004 lies outside"):
            self.fo4(capacitance=0.0251)

    def test_capacitance_not_positive(self):
        for capacitance in (0.0, -0.005):
            with self.subTest(capacitance=capacitance), self.assertRaisesRegex(ThruvoError, "not positive"):
                self.fo4(capacitance=capacitance)


class ArcTables(Case):
    def parsed(self, text=None):
        library = liberty.parse(text or (CASES / "typ.lib").read_text())
        return library, library.one("cell", "inv_ref")

    def test_case_tables(self):
        found = tables.arc_tables(*self.parsed(), "Y", "A")
        for kind in LINEAR:
            with self.subTest(kind=kind):
                self.assertEqual(found[kind].what, f"inv_ref A to Y {kind}")
                self.assertEqual(found[kind].values, linear_table(kind).values)

    def test_template_with_swapped_variables(self):
        library = liberty.read(CASES / "swapped_template.lib")
        with self.assertRaisesRegex(ThruvoError, "template delay_3x3 has variables total_output_net_capacitance"):
            tables.arc_tables(library, library.one("cell", "inv_ref"), "Y", "A")

    def test_template_missing(self):
        text = (CASES / "typ.lib").read_text().replace("cell_fall (delay_3x3)", "cell_fall (delay_4x4)")
        with self.assertRaisesRegex(ThruvoError, "0 lu_table_template \\(delay_4x4\\) groups"):
            tables.arc_tables(*self.parsed(text), "Y", "A")

    def test_arc_count(self):
        text = (CASES / "typ.lib").read_text()
        library, cell = self.parsed(text)
        with self.assertRaisesRegex(ThruvoError, "0 arcs from B to Y"):
            tables.arc_tables(library, cell, "Y", "B")
        start = text.index("      timing () {")
        end = text.index("\n    }\n  }\n}")
        doubled = text[:end] + "\n" + text[start:end] + text[end:]
        with self.assertRaisesRegex(ThruvoError, "2 arcs from A to Y"):
            tables.arc_tables(*self.parsed(doubled), "Y", "A")

    def test_index_of_two_lists(self):
        text = (CASES / "typ.lib").read_text().replace(
            'cell_fall (delay_3x3) {\n          index_1 ("0.01, 0.1, 1");',
            'cell_fall (delay_3x3) {\n          index_1 ("0.01, 0.1", "1");')
        with self.assertRaises(ThruvoError):
            tables.arc_tables(*self.parsed(text), "Y", "A")

    def test_table_without_a_template_name(self):
        text = (CASES / "typ.lib").read_text().replace("cell_fall (delay_3x3)", "cell_fall ()")
        with self.assertRaises(ThruvoError):
            tables.arc_tables(*self.parsed(text), "Y", "A")


class Specify(Folder):
    def other(self, **kinds):
        """typ.lib with the values of each named table replaced, written as other.lib."""
        text = (CASES / "typ.lib").read_text()
        for kind, rows in kinds.items():
            text = with_values(text, kind, rows)
        path = self.folder / "other.lib"
        path.write_text(text)
        return path

    def write(self, source):
        typical = CASES / "typ.lib"
        return specify.write("inv_ref", typical, [typical], source=source, folder=self.folder / "out")

    def test_block_of_the_case_library(self):
        typical = CASES / "typ.lib"
        self.assertEqual(specify.specify_lines(typical, [typical], "inv_ref"), [
            "  specify",
            "    // Generated by thruvo verilog (thruvo/specify.py) from typ.lib, delays at fanout of four; "
            "do not edit.",
            SPECIFY_LINE,
            "  endspecify",
        ])

    def test_delay_either_side_of_another_library_range(self):
        typical = CASES / "typ.lib"
        for kind, value in [("cell_rise", 0.091), ("cell_fall", 0.073)]:
            for least, greatest, inside in [
                (value, 0.6, True),
                (0.005, value, True),
                (value - 1e-4, 0.6, True),
                (value + 1e-4, 0.6, False),
                (0.005, value + 1e-4, True),
                (0.005, value - 1e-4, False),
            ]:
                with self.subTest(kind=kind, least=least, greatest=greatest):
                    other = self.other(**{kind: spanning(least, greatest)})
                    for libraries in ([typical, other], [other, typical]):
                        if inside:
                            self.assertEqual(specify.specify_lines(typical, libraries, "inv_ref")[2], SPECIFY_LINE)
                        else:
                            with self.assertRaisesRegex(ThruvoError, f"lies outside {kind} of other.lib"):
                                specify.specify_lines(typical, libraries, "inv_ref")

    def test_rise_and_fall_ranges_not_swapped(self):
        # 0.091 lies in the rise range only and 0.073 in the fall range only
        typical = CASES / "typ.lib"
        other = self.other(cell_rise=spanning(0.09, 0.1), cell_fall=spanning(0.07, 0.08))
        self.assertEqual(specify.specify_lines(typical, [typical, other], "inv_ref")[2], SPECIFY_LINE)

    def test_write_replaces_the_block(self):
        target = self.write(CASES / "inv_ref.v")
        text = target.read_text()
        self.assertEqual(target, self.folder / "out" / "inv_ref.v")
        self.assertEqual(text.count("endspecify"), 1)
        self.assertIn(SPECIFY_LINE, text)
        self.assertNotIn("0.500", text)

        # again from its own output: the same text, the block not doubled
        self.assertEqual(self.write(target).read_text(), text)

    def test_write_inserts_a_block(self):
        plain = (CASES / "inv_ref_plain.v").read_text()
        block = "\n".join(specify.specify_lines(CASES / "typ.lib", [CASES / "typ.lib"], "inv_ref"))
        expected = plain.replace("\nendmodule", "\n" + block + "\n\nendmodule")
        self.assertEqual(self.write(CASES / "inv_ref_plain.v").read_text(), expected)
        self.assertEqual(self.write(CASES / "inv_ref.v").read_text(), expected)

    def test_write_refuses(self):
        no_end = self.folder / "no_end.v"
        no_end.write_text("module inv_ref (input wire A, output wire Y);\n  assign Y = ~A;\n")
        for source, message in [
            (CASES / "inv_ref_two_blocks.v", "2 specify blocks"),
            (no_end, "no single endmodule"),
            (CASES / "absent.v", "not found"),
        ]:
            with self.subTest(source=source.name), self.assertRaisesRegex(ThruvoError, message):
                self.write(source)
        with self.assertRaisesRegex(ThruvoError, "0 cell \\(nand2\\) groups"):
            specify.write("nand2", CASES / "typ.lib", [CASES / "typ.lib"], source=CASES / "inv_ref.v",
                          folder=self.folder / "out")

    def test_indented_block_is_replaced(self):
        text = self.write(CASES / "inv_ref_indented.v").read_text()
        self.assertEqual(text.count("endspecify"), 1)


class Study(Case):
    def test_with_midpoints(self):
        self.assertEqual(study.with_midpoints([0.01, 0.02, 0.04]), [0.01, 0.015, 0.02, 0.03, 0.04])
        self.assertEqual(study.with_midpoints([0.0005, 0.002, 0.005]), [0.0005, 0.00125, 0.002, 0.0035, 0.005])
        self.assertEqual(study.with_midpoints([0.08]), [0.08])

    def fine(self, errors):
        """A 3 by 3 table on s + 0.1 c, exact under interpolation, with errors in ns added by (i, j)."""
        index_1, index_2 = [0.1, 0.2, 0.3], [1.0, 2.0, 3.0]
        values = [[s + 0.1 * c + errors.get((i, j), 0.0) for j, c in enumerate(index_2)]
                  for i, s in enumerate(index_1)]
        return Table(index_1, index_2, values, "fine")

    def test_worst_first_in_both_orders(self):
        # (0, 1) sits at 0.3 ns and (2, 1) at 0.5 ns, so their bands are 15 ps and 25 ps
        for first, second in [((0, 1), (2, 1)), ((2, 1), (0, 1))]:
            with self.subTest(first=first):
                found = study.misses(self.fine({first: 0.02, second: 0.01}), "fine")
                self.assertEqual(len(found), 5)
                ratios = [item[0] for item in found]
                self.assertEqual(ratios, sorted(ratios, reverse=True))
                slews = {(0, 1): 0.1, (2, 1): 0.3}
                self.assertEqual((found[0][1], found[0][2]), (slews[first], 2.0))
                self.assertEqual((found[1][1], found[1][2]), (slews[second], 2.0))
                simulated = {(0, 1): 0.3, (2, 1): 0.5}
                self.assertClose(found[0][0], 0.02 / (0.05 * (simulated[first] + 0.02)))
                self.assertClose(found[1][0], 0.01 / (0.05 * (simulated[second] + 0.01)))
                self.assertEqual(ratios[2:], [0.0, 0.0, 0.0])

    def test_band_either_side_of_40_ps(self):
        # 5% of 40 ps is the 2 ps floor; below it the floor holds, above it the share
        index = [0.1, 0.2, 0.3]
        for simulated, band in [(0.039, 0.002), (0.041, 0.05 * 0.041)]:
            with self.subTest(simulated=simulated):
                values = [[0.04] * 3, [0.04, simulated, 0.04], [0.04] * 3]
                ratio, slew, load, interpolated, found = study.misses(Table(index, index, values), "flat")[0]
                self.assertEqual((slew, load, found), (0.2, 0.2, simulated))
                self.assertClose(interpolated, 0.04)
                self.assertClose(ratio, 0.001 / band)

    def test_grid_without_midpoints(self):
        with self.assertRaises(ThruvoError):
            study.misses(Table([0.1, 0.2], [0.1, 0.2], [[1.0, 1.0], [1.0, 1.0]]), "coarse")
        with self.assertRaisesRegex(ThruvoError, "lies outside"):
            study.misses(Table([0.1, 0.2, 0.3, 0.4], [0.1, 0.2, 0.3], [[1.0] * 3] * 4), "even")


# A session of the inverter case: two grid points of one slew, slew in ns and load in pF
SESSION_RUNS = [(0.01, 0.005, "wave_0_0.txt"), (0.01, 0.01, "wave_0_1.txt")]


def inverter():
    return characterise.Setup("cell", "A", {"Y": "!A"}, {"Y": logic.arcs_of("!A", "A")})


class Sessions(Case):
    @staticmethod
    def points(slews, loads, corners=("tt", "ss")):
        return [(corner, i, j) for corner in corners for i in range(slews) for j in range(loads)]

    def test_loads_of_one_slew_share_a_session(self):
        found = characterise.sessions(self.points(2, 8), lambda point: 1.0, count=1)
        self.assertEqual(len(found), 4)
        for session in found:
            with self.subTest(session=session[0]):
                self.assertEqual({point[:2] for point in session}, {session[0][:2]})
                self.assertEqual([point[2] for point in session], list(range(8)))

    def test_sessions_shrink_either_side_of_four_a_worker(self):
        # 32 points on 1 worker make 4 sessions of 8; on 2 workers, 8 sessions of 4
        for count, size in [(1, 8), (2, 4), (8, 1), (64, 1)]:
            with self.subTest(count=count):
                found = characterise.sessions(self.points(2, 8), lambda point: 1.0, count=count)
                self.assertEqual({len(session) for session in found}, {size})
                self.assertEqual(sorted(point for session in found for point in session), sorted(self.points(2, 8)))
        found = characterise.sessions(self.points(2, 8) + [("ff", 0, 0)], lambda point: 1.0, count=2)
        self.assertEqual(max(len(session) for session in found), 4)

    def test_uneven_loads_split_evenly(self):
        # 15 loads of the study grid: sessions of 8 and 7, never over SESSION_POINTS
        found = characterise.sessions(self.points(4, 15, ("tt",)), lambda point: 1.0, count=1)
        self.assertEqual(sorted(len(session) for session in found), [7] * 4 + [8] * 4)

    def test_costliest_first_in_both_orders(self):
        for costly in (0, 1):
            with self.subTest(costly=costly):
                found = characterise.sessions(self.points(2, 16, ("tt",)), lambda point: 2.0 if point[1] == costly
                                              else 1.0, count=1)
                self.assertEqual([session[0][1] for session in found], [costly] * 2 + [1 - costly] * 2)


class SessionDeck(Case):
    CELLS = ("inv_ref", "cml2cmos_x1", "cmlbuf_x1")

    def runs(self, cell):
        setup = characterise.cell_setup(cell)
        netlist = ROOT / "cells" / cell / f"{cell}.cdl"
        points = [(20e-12, 0.5e-15, "wave_1_0.txt"), (20e-12, 10e-15, "wave_1_3.txt"), (20e-12, 80e-15, "wave_1_7.txt")]
        share = characterise.step_share_of(cell)
        body, windows = characterise.session_body(setup, netlist, points, VDD, share)
        singles = [characterise.timing_body(setup, netlist, slew, load, share) for slew, load, _ in points]
        return setup, points, body, windows, singles

    def test_each_point_keeps_its_tran_window_and_drive(self):
        for cell in self.CELLS:
            setup, points, body, windows, singles = self.runs(cell)
            marks = body.split("echo thruvo point ")[1:]
            self.assertEqual(len(marks), len(points))
            for index, (mark, (single, single_windows)) in enumerate(zip(marks, singles)):
                with self.subTest(cell=cell, point=index):
                    self.assertEqual(windows[index], single_windows)
                    (tran,) = re.findall(r"(?m)^tran .*$", single)
                    self.assertIn(f"\n{tran}\n", mark)
                    self.assertIn(f"wrdata {points[index][2]} ", mark)
                    if index == 0:
                        self.assertNotIn("alter", mark)
                        continue
                    for pin in setup.inputs:
                        (pwl,) = re.findall(rf"(?m)^v{pin.lower()} {pin.lower()} 0 pwl\((.*)\)$", single)
                        (altered,) = re.findall(rf"(?m)^alter @v{pin.lower()}\[pwl\] = \[ (.*) \]$", mark)
                        words, numbers = re.findall(r"{[^}]*}|\S+", pwl), altered.split()
                        self.assertEqual(words[0::2], numbers[0::2])
                        low, high = setup.drive(pin, VDD)
                        levels = {setup.drive_text(pin, False): low, setup.drive_text(pin, True): high}
                        self.assertEqual([levels[word] for word in words[1::2]],
                                         [float(word) for word in numbers[1::2]])
                    for output in setup.outputs:
                        (load,) = re.findall(rf"(?m)^cload_{output.lower()} {output.lower()} 0 (\S+)$", single)
                        self.assertIn(f"alter cload_{output.lower()} = {load}\n", mark)

    def test_first_point_is_the_single_deck(self):
        for cell in self.CELLS:
            with self.subTest(cell=cell):
                _, _, body, _, singles = self.runs(cell)
                circuit = body.split(".control")[0]
                self.assertEqual(circuit, singles[0][0].split(".control")[0])
                self.assertEqual(body.count("destroy all"), 3)


class SessionFailures(Folder):
    def session(self, waves):
        for run, case in zip(SESSION_RUNS, waves):
            if case:
                shutil.copy(CASES / case / characterise.WAVE, self.folder / run[2])
        runs = [run + (WINDOWS,) for run in SESSION_RUNS]
        return characterise.measure_session(self.folder, runs, inverter(), LEAKAGE, None)

    def test_every_point_measured(self):
        found = self.session(["wave_inverter", "wave_inverter"])
        self.assertEqual(len(found), 2)
        self.assertClose(found[1]["Y"]["fall"]["delay_ns"], INVERTER["fall"]["delay_ns"])

    def test_missing_wave_fails_naming_the_point(self):
        for waves, named in [(["wave_inverter", None], 1), ([None, "wave_inverter"], 0)]:
            with self.subTest(waves=waves):
                for wave in self.folder.iterdir():
                    wave.unlink()
                slew, load, wave = SESSION_RUNS[named]
                with self.assertRaisesRegex(ThruvoError, f"{wave}, slew {slew} ns, load {load} pF: .*not found"):
                    self.session(waves)

    def test_garbled_or_truncated_wave_fails_naming_the_point(self):
        for case, message in [("wave_garbled", "line 7 does not parse"), ("wave_truncated", "does not end with")]:
            with self.subTest(case=case):
                with self.assertRaisesRegex(ThruvoError, f"wave_0_1.txt, slew 0.01 ns, load 0.01 pF: .*{message}"):
                    self.session(["wave_inverter", case])

    def test_wave_end_either_side_of_the_stop(self):
        shutil.copy(CASES / "wave_inverter" / characterise.WAVE, self.folder / characterise.WAVE)
        first, second, stop = WINDOWS
        for share, ends in [(0.9e-6, True), (1.1e-6, False), (-0.9e-6, True), (-1.1e-6, False)]:
            with self.subTest(share=share):
                windows = (first, second, stop * (1 + share))
                if ends:
                    characterise.measure_outputs(self.folder, windows, LOAD_PF, inverter(), "rise", LEAKAGE)
                else:
                    with self.assertRaisesRegex(ThruvoError, "the run stopped early"):
                        characterise.measure_outputs(self.folder, windows, LOAD_PF, inverter(), "rise", LEAKAGE)

    def test_log_error_names_its_point(self):
        for failing in (0, 1):
            with self.subTest(failing=failing):
                lines = []
                for index in range(2):
                    lines.append(f"thruvo point {index}")
                    if index == failing:
                        lines.append("doAnalyses: TRAN:  Timestep too small; time = 1.2e-21")
                (self.folder / "ngspice.log").write_text("\n".join(lines) + "\n")
                for run in SESSION_RUNS:
                    (self.folder / run[2]).write_text("time\n")
                self.assertEqual(characterise.failed_point(self.folder, SESSION_RUNS),
                                 characterise.point_name(SESSION_RUNS[failing]))

    def test_crash_names_the_first_point_without_a_wave(self):
        (self.folder / "ngspice.log").write_text("thruvo point 0\n")
        (self.folder / SESSION_RUNS[0][2]).write_text("time\n")
        self.assertEqual(characterise.failed_point(self.folder, SESSION_RUNS),
                         characterise.point_name(SESSION_RUNS[1]))
        (self.folder / SESSION_RUNS[1][2]).write_text("time\n")
        self.assertEqual(characterise.failed_point(self.folder, SESSION_RUNS), "slew 0.01 ns, loads 0.005 to 0.01 pF")


class SessionAgainstSingleRuns(Folder):
    """ngspice: a session of three grid points against the same points run one a process."""

    def test_same_figures(self):
        corner = kit.corners()["ss"]
        for cell in ("inv_ref", "cml2cmos_x1"):
            setup = characterise.cell_setup(cell)
            netlist = ROOT / "cells" / cell / f"{cell}.cdl"
            netlists = characterise.included(netlist, True, setup.fixture)
            share = characterise.step_share_of(cell)
            runs = [(0.04, 0.0005, "wave_2_0.txt"), (0.04, 0.02, "wave_2_4.txt"), (0.04, 0.005, "wave_2_2.txt")]
            body, windows = characterise.session_body(setup, netlist, [(slew * 1e-9, load * 1e-12, wave)
                                                                     for slew, load, wave in runs], corner.vdd, share)
            sim.run_deck(self.folder / cell, f"{cell} session; written by tests/test_characterise.py", corner,
                         netlists, body)
            together = characterise.measure_session(self.folder / cell, [run + (times,) for run, times
                                                                          in zip(runs, windows)], setup, LEAKAGE, None)
            for (slew, load, wave), found in zip(runs, together):
                folder = self.folder / f"{cell}_{wave}"
                single, times = characterise.timing_body(setup, netlist, slew * 1e-9, load * 1e-12, share)
                sim.run_deck(folder, f"{cell} single; written by tests/test_characterise.py", corner, netlists, single)
                characterise.drop_repeated_end(folder / characterise.WAVE)
                alone = characterise.measure_outputs(folder, times, load, setup, "rise", LEAKAGE)
                for sense, figures in alone["Y"].items():
                    for key, value in figures.items():
                        with self.subTest(cell=cell, load=load, sense=sense, figure=key):
                            self.assertClose(found["Y"][sense][key], value, share=1e-9)


if __name__ == "__main__":
    unittest.main()
