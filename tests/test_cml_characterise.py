import functools
import json
import math
import re
import unittest
from pathlib import Path
from unittest import mock

from thruvo import characterise, liberty, sim, specify, tables, timing
from thruvo.errors import ThruvoError
from thruvo.kit import ROOT, corners, kit_path
from tests import Case, Folder, run_module
from tests.test_characterise import FO4_FALL_TRANSITION, FO4_RISE_TRANSITION, LOADS, SLEWS, TYPICAL
from tests.test_measure import ramp, triangle

CASES = ROOT / "tests" / "cases" / "characterise"
CONFIGS = CASES / "config"
CDL = ROOT / "cells" / "cmos2cml_x1" / "cmos2cml_x1.cdl"
VDD = 1.2

# The CML case: levels in V, windows in s, the input's 50% crossings at 150 and 1150 ps
LOW, HIGH = 0.82, 1.2
WINDOWS = (50e-12, 1050e-12, 2050e-12)
STATIC = 2.4e-4
LEAKAGE = {"low": STATIC, "high": STATIC}
RESTS = {"low": {"Y": LOW, "Y_N": HIGH}, "high": {"Y": HIGH, "Y_N": LOW}}
LOAD_PF = 0.01

# Each output edge of the case: its middle after the input's, and its width
EDGES = {("Y", "rise"): (40e-12, 50e-12), ("Y_N", "fall"): (30e-12, 20e-12),
         ("Y", "fall"): (35e-12, 30e-12), ("Y_N", "rise"): (45e-12, 60e-12)}

# The CML case library: loads of its own in pF, and input capacitance of A in pF
CML_LOADS = (0.005, 0.02, 0.08)
CML_INPUT = 0.018
CML_LINEAR = {
    ("Y", "cell_rise"): lambda s, c: 0.03 + 0.2 * s + 1.3 * c,
    ("Y", "cell_fall"): lambda s, c: 0.035 + 0.3 * s + 1.2 * c,
    ("Y_N", "cell_rise"): lambda s, c: 0.02 - 0.1 * s + 1.3 * c,
    ("Y_N", "cell_fall"): lambda s, c: 0.025 + 0.4 * s + 1.25 * c,
}

# The CML load case: cmlbuf_x1 with pin A at 8.2 fF rising and 7.8 fF falling, so its
# Liberty capacitance, the mean, is 8.0 fF and not the 7.2 fF that once stood for it
CMLBUF = CASES / "cmlbuf_tt.json"
AREAS = {"inv_ref": 27.216, "cmos2cml_x1": 212.28, "cmlbuf_x1": 201.4}
OLD_CML_INPUT = 0.0072


def setup(config="entry.toml"):
    return characterise.cell_setup("cmos2cml_x1", CONFIGS / config)


def grid(stop, step=1e-12):
    return [index * step for index in range(round(stop / step) + 1)]


def cml_wave(folder, swap=False):
    """The CML case as a wave file: A rises at 100 ps and falls at 1100 ps, each over 100 ps.

    Each output is a linear ramp between LOW and HIGH with the middle and width of EDGES.
    The supply holds STATIC, and the driver moves 20 fC on each input edge. With swap, Y
    and Y_N trade columns.
    """
    times = grid(2050e-12)
    vin = [ramp(t, 100e-12, 100e-12, 0.0, VDD) - ramp(t, 1100e-12, 100e-12, 0.0, VDD) for t in times]
    outputs = {}
    for output in ("Y", "Y_N"):
        values = []
        for t in times:
            first = "rise" if output == "Y" else "fall"
            second = "fall" if output == "Y" else "rise"
            (delay, width), (back, back_width) = EDGES[(output, first)], EDGES[(output, second)]
            level = ramp(t, 150e-12 + delay - width / 2, width, 0.0, 1.0)
            level -= ramp(t, 1150e-12 + back - back_width / 2, back_width, 0.0, 1.0)
            values.append(LOW + (HIGH - LOW) * (level if output == "Y" else 1 - level))
        outputs[output] = values
    if swap:
        outputs = {"Y": outputs["Y_N"], "Y_N": outputs["Y"]}
    driver = [-triangle(t, 100e-12, 100e-12, 20e-15) + triangle(t, 1100e-12, 100e-12, 20e-15) for t in times]
    rows = zip(times, vin, outputs["Y"], outputs["Y_N"], [VDD] * len(times), [-STATIC / VDD] * len(times), driver)
    columns = characterise.wave_columns(setup())
    text = " ".join(columns) + "\n" + "".join(" ".join(f"{value:.12e}" for value in row) + "\n" for row in rows)
    (Path(folder) / characterise.WAVE).write_text(text)


def cml_data():
    """A characterisation of cmos2cml_x1 at tt on the case grid, its delays linear."""
    data = {
        "cell": "cmos2cml_x1", "corner": "tt", "vdd": 1.2, "temp": 25.0, "netlist": "build/extracted/cmos2cml_x1.spice",
        "slews_ns": list(SLEWS), "loads_pf": list(CML_LOADS),
        "pins": {"A": {"direction": "input", "rise_capacitance_pf": CML_INPUT, "fall_capacitance_pf": CML_INPUT},
                 "Y": {"direction": "output", "function": "A"},
                 "Y_N": {"direction": "output", "function": "!A"},
                 "VBN": {"direction": "input", "bias": "open"}},
        "arcs": [],
        "leakage_pw": [{"when": "A", "value": 2.4e8}, {"when": "!A", "value": 2.4e8}],
    }
    for pin, sense in (("Y", "positive_unate"), ("Y_N", "negative_unate")):
        arc = {"related_pin": "A", "pin": pin, "timing_sense": sense}
        for kind in characterise.ARC_TABLES:
            function = CML_LINEAR.get((pin, kind), lambda s, c: 0.02 + 0.1 * s + c)
            arc[kind] = [[round(function(s, c), 9) for c in CML_LOADS] for s in SLEWS]
        data["arcs"].append(arc)
    return data


def cml_load():
    """Four inputs of the case's cmlbuf_x1, in pF."""
    pin = characterise.load(CMLBUF)["pins"]["A"]
    return 4 * (pin["rise_capacitance_pf"] + pin["fall_capacitance_pf"]) / 2


class Volts(Case):
    def test_forms(self):
        for text, expected in [("vdd - 0.3", 0.9), ("vdd-0.1", 1.1), ("0.5 * vdd", 0.6), ("VDD / 2", 0.6),
                               ("-0.2 + vdd", 1.0), ("(vdd - 0.2) * 1", 1.0), (0.9, 0.9), ("1", 1.0)]:
            with self.subTest(text=text):
                self.assertClose(characterise.volts(text, VDD, "level"), expected)

    def test_garbled(self):
        for text in ("vdd -", "vddio - 0.1", "vdd ** 2", "vdd / 0", "", "open", "__import__('os')", True):
            with self.subTest(text=text), self.assertRaisesRegex(ThruvoError, "not a voltage"):
                characterise.volts(text, VDD, "level")


class Entry(Case):
    def test_entry_of_the_configuration(self):
        found = setup()
        self.assertEqual(found.pin, "A")
        self.assertEqual(found.outputs, ["Y", "Y_N"])
        self.assertEqual(found.cml, ["Y", "Y_N"])
        self.assertEqual(found.bias, {"VBN": "open"})
        self.assertEqual(found.fixture.splitlines()[0], "Iref VDD VBN 50u")
        self.assertEqual({output: arc["sense"] for output, arc in found.arcs.items()},
                         {"Y": "positive_unate", "Y_N": "negative_unate"})
        for output in ("Y", "Y_N"):
            low, high = found.bounds(output, 1.08)
            self.assertClose(low, 0.78)
            self.assertClose(high, 0.98)
        self.assertEqual(characterise.grid_of(found), (characterise.CML_SLEWS_NS, characterise.CML_LOADS_PF))

    def test_the_project_entry_reads(self):
        found = characterise.cell_setup("cmos2cml_x1")
        self.assertEqual((found.cml, found.bias), (["Y", "Y_N"], {"VBN": "open"}))

    def test_a_cell_without_an_entry(self):
        found = characterise.cell_setup("inv_ref", CONFIGS / "entry.toml")
        self.assertEqual((found.cml, found.bias, found.fixture), ([], {}, ""))
        self.assertEqual(characterise.grid_of(found), (characterise.SLEWS_NS, characterise.LOADS_PF))

    def test_missing_entry_leaves_vbn_undriven(self):
        found = setup("no_entry.toml")
        with self.assertRaisesRegex(ThruvoError, "has ports VBN that the bench does not drive"):
            characterise.fixture(found, CDL, "0")

    def test_missing_levels_make_the_outputs_cmos(self):
        found = setup("no_levels.toml")
        self.assertEqual(found.cml, [])
        with self.assertRaisesRegex(ThruvoError, "Y rests at 0.82 V, where a CMOS 0 is at most 0.12 V"):
            characterise.check_levels(found, RESTS, VDD)

    def test_garbled_entries(self):
        for name, message in [
            ("unparsed.toml", "does not parse"),
            ("absent.toml", "not found"),
            ("two_entries.toml", "2 \\[\\[cell\\]\\] entries for cmos2cml_x1"),
            ("nameless.toml", "a \\[\\[cell\\]\\] has no name"),
            ("unknown_key.toml", "unknown key swing"),
            ("legal.toml", "legal pairs A with A_N, a CML input pair, and levels has no A and A_N"),
            ("one_level.toml", "levels.Y of cmos2cml_x1 is not \\[low, high\\]"),
            ("levels_swapped.toml", "with high above low"),
            ("levels_garbled.toml", "'vdd -', not a voltage"),
            ("levels_unknown_name.toml", "'vddio - 0.1', not a voltage"),
            ("levels_on_input.toml", "a CML input needs legal to pair it with its complement"),
            ("levels_of_no_pin.toml", "Z, which is no pin"),
            ("levels_one_output.toml", "CML and CMOS outputs together"),
            ("bias_garbled.toml", "'half', not a voltage"),
            ("bias_on_output.toml", "bias names Y, which is a signal"),
            ("bias_not_a_table.toml", "bias of cmos2cml_x1 is not a table"),
            ("fixture_not_text.toml", "fixture of cmos2cml_x1 is not a string"),
        ]:
            with self.subTest(case=name), self.assertRaisesRegex(ThruvoError, message):
                setup(name)

    def test_cell_without_a_function(self):
        with self.assertRaisesRegex(ThruvoError, "no function for cmlbias"):
            characterise.cell_setup("cmlbias", CONFIGS / "entry.toml")


class Decks(Case):
    def test_cell_supply_apart_from_the_fixture(self):
        found = setup()
        body, windows = characterise.timing_body(found, CDL, 20e-12, 10e-15)
        lines = body.splitlines()
        self.assertEqual(lines[0], "xdut a y y_n vbn vdd_cell vss cmos2cml_x1")
        self.assertIn("vvdd vdd_cell 0 {vdd}", lines)
        self.assertIn("vfixture vdd 0 {vdd}", lines)
        self.assertIn("Iref VDD VBN 50u", lines)
        self.assertIn("cload_y y 0 1.000000e-14", lines)
        self.assertIn("cload_y_n y_n 0 1.000000e-14", lines)
        self.assertIn("wrdata wave.txt v(a) v(y) v(y_n) v(vdd_cell) i(vvdd) i(va)", lines)
        self.assertClose(windows[1] - windows[0], timing.ramp_time(20e-12) + 0.75e-9 + 15e3 * 30e-15)

    def test_bias_voltage(self):
        found = characterise.Setup("cmos2cml_x1", "A", {"Y": "A", "Y_N": "!A"}, setup().arcs, {"VBN": "vdd - 0.8"})
        self.assertIn("vvbn vbn 0 {vdd - 0.8}", characterise.fixture(found, CDL, "0"))

    def test_leakage_deck_prints_the_levels(self):
        body = characterise.leakage_body(setup(), CDL, True)
        self.assertIn("va a 0 {vdd}", body.splitlines())
        for line in ("print supply_current", "print level_y", "print level_y_n"):
            self.assertIn(line, body.splitlines())


class Levels(Case):
    def test_rest_either_side_of_each_bound(self):
        # a 0 is at most vdd - 0.3 and a 1 at least vdd - 0.1
        found = setup()
        for output, state, level, holds in [
            ("Y", "low", 0.8999, True), ("Y", "low", 0.9001, False),
            ("Y", "high", 1.1001, True), ("Y", "high", 1.0999, False),
            ("Y_N", "high", 0.8999, True), ("Y_N", "high", 0.9001, False),
            ("Y_N", "low", 1.1001, True), ("Y_N", "low", 1.0999, False),
        ]:
            with self.subTest(output=output, state=state, level=level):
                rests = {key: dict(value) for key, value in RESTS.items()}
                rests[state][output] = level
                if holds:
                    characterise.check_levels(found, rests, VDD)
                else:
                    with self.assertRaisesRegex(ThruvoError, f"{output} rests at {level:g} V, where a CML"):
                        characterise.check_levels(found, rests, VDD)


class Thresholds(Case):
    BOUNDS = (0.9, 1.1)

    def test_rails_are_the_levels_of_the_edge(self):
        self.assertEqual(timing.cml_rails(0.82, 1.2, self.BOUNDS, "rise"), (0.82, 1.2))
        self.assertEqual(timing.cml_rails(1.19, 0.85, self.BOUNDS, "fall"), (0.85, 1.19))

    def test_levels_just_past_each_bound(self):
        for start, end, sense, message in [
            (0.9001, 1.2, "rise", "at 0.9001 V as a 0, above the most that a 0 may be, 0.9 V"),
            (0.82, 1.0999, "rise", "at 1.0999 V as a 1, below the least that a 1 may be, 1.1 V"),
            (1.2, 0.9001, "fall", "as a 0, above"),
            (1.0999, 0.82, "fall", "as a 1, below"),
        ]:
            with self.subTest(start=start, end=end), self.assertRaisesRegex(ThruvoError, message):
                timing.cml_rails(start, end, self.BOUNDS, sense)
        for start, end, sense in [(0.9, 1.1, "rise"), (1.1, 0.9, "fall")]:
            with self.subTest(start=start, end=end):
                self.assertEqual(sorted(timing.cml_rails(start, end, self.BOUNDS, sense)), [0.9, 1.1])

    def test_edge_in_the_wrong_sense(self):
        with self.assertRaisesRegex(ThruvoError, "makes a fall from 1.2 to 0.82 V where a rise was due"):
            timing.cml_rails(1.2, 0.82, self.BOUNDS, "rise")

    def test_thresholds_are_shares_of_the_swing(self):
        # the output swings 0.82 to 1.2 V: its 50% is 1.01 V, not VDD/2 nor the middle of the bounds
        times = grid(400e-12)
        vin = [ramp(t, 100e-12, 100e-12, 0.0, VDD) for t in times]
        vout = [ramp(t, 170e-12, 100e-12, LOW, HIGH) for t in times]
        delay, transition, switch = timing.edge_timing(times, vin, vout, VDD, "rise", "rise", (LOW, HIGH))
        self.assertClose(delay, 70e-12)
        self.assertClose(transition, 60e-12)
        self.assertClose(switch, 220e-12)

    def test_a_step_just_past_each_threshold(self):
        # Y holds at a share of its swing before its main ramp, as its pair does while AN lags A
        def figures(share):
            times = grid(400e-12)
            vin = [ramp(t, 100e-12, 100e-12, 0.0, VDD) for t in times]
            shares = [max(ramp(t, 100e-12, 10e-12, 0.0, share), ramp(t, 200.5e-12, 100e-12, 0.0, 1.0)) for t in times]
            vout = [LOW + (HIGH - LOW) * level for level in shares]
            delay, transition, _ = timing.edge_timing(times, vin, vout, VDD, "rise", "rise", (LOW, HIGH))
            return {"delay": delay, "transition": transition}

        for threshold, kind in [(0.2, "transition"), (0.5, "delay"), (0.8, "transition")]:
            with self.subTest(threshold=threshold):
                short, just_short, past = (figures(threshold + offset) for offset in (-0.01, -0.001, 0.001))
                self.assertLess(abs(just_short[kind] - short[kind]), 1e-12)
                self.assertGreater(abs(past[kind] - just_short[kind]), 10e-12)

    def test_cmos_thresholds_unchanged_without_rails(self):
        times = grid(400e-12)
        vin = [ramp(t, 100e-12, 100e-12, 0.0, VDD) for t in times]
        vout = [ramp(t, 170e-12, 100e-12, 0.0, VDD) for t in times]
        self.assertEqual(timing.edge_timing(times, vin, vout, VDD, "rise", "rise"),
                         timing.edge_timing(times, vin, vout, VDD, "rise", "rise", (0.0, VDD)))

    def test_settled_either_side_of_one_percent_of_the_swing(self):
        # 1% of a 0.38 V swing is 3.8 mV
        for end, settles in [(0.8237, True), (0.8239, False), (0.8163, True), (0.8161, False)]:
            with self.subTest(end=end):
                if settles:
                    timing.settled_at([HIGH, end], 0.82, (0.82, HIGH), "fall")
                else:
                    with self.assertRaisesRegex(ThruvoError, "too short"):
                        timing.settled_at([HIGH, end], 0.82, (0.82, HIGH), "fall")


class TwoOutputs(Folder):
    def measure(self, **changes):
        cml_wave(self.folder, **changes)
        return characterise.measure_outputs(self.folder, WINDOWS, LOAD_PF, setup(), "rise", LEAKAGE, RESTS)

    def test_both_outputs_in_opposite_senses(self):
        found = self.measure()
        for (output, sense), (delay, width) in EDGES.items():
            with self.subTest(output=output, sense=sense):
                self.assertClose(found[output][sense]["delay_ns"], delay * 1e9)
                self.assertClose(found[output][sense]["transition_ns"], 0.6 * width * 1e9)
        # the supply holds its static current, so each rise takes off the load's C VDD^2 alone
        self.assertClose(found["Y"]["rise"]["energy_pj"], -LOAD_PF * VDD * VDD, 1e-3)
        self.assertAlmostEqual(found["Y_N"]["fall"]["energy_pj"], 0.0, delta=1e-7)
        self.assertClose(found["Y"]["rise"]["rise_capacitance_pf"], 20e-3 / VDD)
        self.assertClose(found["Y_N"]["rise"]["fall_capacitance_pf"], 20e-3 / VDD)

    def test_swapped_outputs_fail(self):
        with self.assertRaisesRegex(ThruvoError, "Y makes a fall from 1.2 to 0.82 V where a rise was due"):
            self.measure(swap=True)

    def test_pair_of_the_same_sense_fails(self):
        functions = dict(characterise.FUNCTIONS, cmos2cml_x1={"Y": "A", "Y_N": "A"})
        with mock.patch.dict(characterise.FUNCTIONS, functions), \
                self.assertRaisesRegex(ThruvoError, "are a pair and must be each other's inverse"):
            setup()

    def test_cml_output_needs_its_levels(self):
        cml_wave(self.folder)
        with self.assertRaisesRegex(ThruvoError, "measured against its DC levels"):
            characterise.measure_outputs(self.folder, WINDOWS, LOAD_PF, setup(), "rise", LEAKAGE)

    def test_level_after_the_edge_either_side_of_settled(self):
        for level, settles in [(HIGH - 0.0037, True), (HIGH - 0.0039, False)]:
            with self.subTest(level=level):
                rests = {key: dict(value) for key, value in RESTS.items()}
                rests["high"]["Y"] = level
                cml_wave(self.folder)
                if settles:
                    characterise.measure_outputs(self.folder, WINDOWS, LOAD_PF, setup(), "rise", LEAKAGE, rests)
                else:
                    with self.assertRaisesRegex(ThruvoError, "Y ends its rise window"):
                        characterise.measure_outputs(self.folder, WINDOWS, LOAD_PF, setup(), "rise", LEAKAGE, rests)

    def test_repeated_last_time_is_dropped_once(self):
        cml_wave(self.folder)
        path = self.folder / characterise.WAVE
        lines = path.read_text().splitlines()
        path.write_text("\n".join(lines + [lines[-1]]) + "\n")
        characterise.drop_repeated_end(path)
        self.assertEqual(path.read_text().splitlines(), lines)
        self.measure()

        # a repeated time before the end is the reader's to refuse
        path.write_text("\n".join(lines[:5] + [lines[4]] + lines[5:]) + "\n")
        characterise.drop_repeated_end(path)
        with self.assertRaisesRegex(ThruvoError, "does not increase"):
            characterise.measure_outputs(self.folder, WINDOWS, LOAD_PF, setup(), "rise", LEAKAGE, RESTS)


class CmlLiberty(Folder):
    def write(self, *cells, grid=(SLEWS, LOADS)):
        inverter = characterise.load(CASES / "inv_tt.json")
        areas = {"inv_ref": 27.216, "cmos2cml_x1": 212.28}
        return liberty.write(TYPICAL, [inverter, *cells], areas, folder=self.folder, grid=grid)

    def test_pins_arcs_and_own_loads(self):
        library = liberty.read(self.write(cml_data()))
        cell = library.one("cell", "cmos2cml_x1")
        self.assertEqual(sorted(pin.names[0] for pin in cell.find("pin")), ["A", "VBN", "Y", "Y_N"])
        self.assertEqual(sorted(pin.names[0] for pin in cell.find("pg_pin")), ["VDD", "VSS"])

        # VBN is a bias: a direction and nothing to time
        bias = cell.one("pin", "VBN")
        self.assertEqual(bias.attributes, {"direction": "input"})
        self.assertClose(float(cell.one("pin", "A").attribute("capacitance")), CML_INPUT)

        for pin, function, sense in (("Y", "A", "positive_unate"), ("Y_N", "!A", "negative_unate")):
            with self.subTest(pin=pin):
                output = cell.one("pin", pin)
                self.assertEqual(output.attribute("function"), function)
                self.assertEqual(output.one("timing").attribute("timing_sense"), sense)
                self.assertClose(float(output.attribute("max_capacitance")), CML_LOADS[-1])
                for kind, table in tables.arc_tables(library, cell, pin, "A").items():
                    self.assertEqual((table.index_1, table.index_2), (list(SLEWS), list(CML_LOADS)))

        # the templates keep the library's grid, as inv_ref's tables do
        template = library.one("lu_table_template", "delay_3x3")
        self.assertEqual(template.numbers("index_2"), [list(LOADS)])
        inverter = library.one("cell", "inv_ref")
        self.assertEqual(tables.arc_tables(library, inverter, "Y", "A")["cell_rise"].index_2, list(LOADS))

    def test_shared_energy_is_stated(self):
        text = self.write(cml_data()).read_text()
        self.assertIn("/* Y and Y_N switch on every edge and share its internal energy equally. */", text)
        self.assertEqual(text.count("share its internal energy"), 1)

    def test_inverter_alone_is_unchanged_by_the_grid(self):
        inverter = characterise.load(CASES / "inv_tt.json")
        plain = liberty.write(TYPICAL, [inverter], {"inv_ref": 27.216}, folder=self.folder / "plain")
        given = liberty.write(TYPICAL, [inverter], {"inv_ref": 27.216}, folder=self.folder / "given",
                              grid=(SLEWS, LOADS))
        self.assertEqual(plain.read_text(), given.read_text())

    def test_another_size_gets_templates_of_its_own(self):
        data = cml_data()
        data["loads_pf"] = [0.005, 0.08]
        for arc in data["arcs"]:
            for kind in characterise.ARC_TABLES:
                arc[kind] = [row[::2] for row in arc[kind]]
        library = liberty.read(self.write(data))
        self.assertEqual([group.names[0] for group in library.find("lu_table_template")], ["delay_3x3", "delay_3x2"])
        self.assertEqual([group.names[0] for group in library.find("power_lut_template")],
                         ["energy_3x3", "energy_3x2"])
        self.assertEqual(library.one("lu_table_template", "delay_3x2").numbers("index_2"), [[0.005, 0.08]])
        cell = library.one("cell", "cmos2cml_x1")
        found = tables.arc_tables(library, cell, "Y", "A")["cell_rise"]
        self.assertEqual((found.index_1, found.index_2), (list(SLEWS), [0.005, 0.08]))


class PairSteps(unittest.TestCase):
    """The largest step of cmlpair_x1's and cml2cmos_x1's runs follows the load, not the ramp."""

    @staticmethod
    def step(cell, slew, load):
        setup = characterise.cell_setup(cell)
        netlist = ROOT / "cells" / cell / f"{cell}.cdl"
        body, _ = characterise.timing_body(setup, netlist, slew, load, characterise.step_share_of(cell))
        (found,) = re.findall(r"(?m)^tran (\S+) ", body)
        return float(found)

    def test_output_bound_step(self):
        for cell in ("cmlpair_x1", "cml2cmos_x1"):
            for slew in (10e-12, 160e-12):
                with self.subTest(cell=cell, slew=slew):
                    self.assertAlmostEqual(self.step(cell, slew, 0.5e-15), 3e3 * 5.5e-15 / 10, delta=1e-16)
                    self.assertAlmostEqual(self.step(cell, slew, 0.16e-12), 5e-12, delta=1e-16)

    def test_other_cells_follow_the_ramp(self):
        fast, slow = self.step("cmos2cml_x1", 10e-12, 5e-15), self.step("cmos2cml_x1", 160e-12, 5e-15)
        self.assertLess(fast, slow)


class PairSpecify(unittest.TestCase):
    """cmlpair_x1's specify block at 40 fF, on the committed Liberty of both corners."""

    TYPICAL = ROOT / "lib" / "thruvo_typ_1p20V_25C.lib"
    SLOW = ROOT / "lib" / "thruvo_slow_1p08V_125C.lib"

    def setUp(self):
        self.library = liberty.read(self.TYPICAL)
        self.tables = tables.arc_tables(self.library, self.library.one("cell", "cmlpair_x1"), "Y", "A")
        self.rising, self.falling = specify.reference_slews(self.library)

    def test_line_at_the_point(self):
        lines = specify.specify_lines(self.TYPICAL, [self.TYPICAL, self.SLOW], "cmlpair_x1")
        self.assertIn("delays at 40 fF, driven by the edges of inv_ref at fanout of four", lines[1])
        rise = self.tables["cell_rise"].at(self.rising, 0.04)
        fall = self.tables["cell_fall"].at(self.falling, 0.04)
        self.assertEqual(lines[2], f"    (A => Y) = ({rise:.3f}, {fall:.3f});")
        self.assertNotEqual(lines[2], f"    (A => Y) = ({self.tables['cell_rise'].at(self.falling, 0.04):.3f}, "
                                      f"{self.tables['cell_fall'].at(self.rising, 0.04):.3f});")

    def test_four_inverter_inputs_lie_under_the_slow_tables(self):
        # why the point is 40 fF: at four inv_ref inputs and at 20 fF the typical fall is
        # faster than any entry of the slow library, which the range check refuses
        slow = liberty.read(self.SLOW)
        least = tables.arc_tables(slow, slow.one("cell", "cmlpair_x1"), "Y", "A")["cell_fall"].least()
        inputs = 4 * self.library.one("cell", "inv_ref").one("pin", "A").number("capacitance")
        self.assertLess(round(self.tables["cell_fall"].at(self.falling, inputs), 3), least)
        self.assertLess(round(self.tables["cell_fall"].at(self.falling, 0.02), 3), least)
        self.assertGreater(round(self.tables["cell_fall"].at(self.falling, 0.04), 3), least)


class CmlSpecify(Folder):
    """The specify block of a CML output at four cmlbuf_x1 inputs, on a case library."""

    def setUp(self):
        super().setUp()
        patch = mock.patch.dict(specify.CML_LOAD_INPUTS, clear=True)
        patch.start()
        self.addCleanup(patch.stop)

    def library(self, *cells):
        inverter = characterise.load(CASES / "inv_tt.json")
        cells = cells or (cml_data(), characterise.load(CMLBUF))
        return liberty.write(TYPICAL, [inverter, *cells], AREAS, folder=self.folder, grid=(SLEWS, LOADS))

    @staticmethod
    def expected(load):
        """The lines of A to Y and Y_N at load, from the reference inverter's edges."""
        # A rises with the reference inverter's rise transition, and Y_N rises as A falls
        rising, falling = FO4_RISE_TRANSITION, FO4_FALL_TRANSITION
        delays = [
            (CML_LINEAR[("Y", "cell_rise")](rising, load), CML_LINEAR[("Y", "cell_fall")](falling, load)),
            (CML_LINEAR[("Y_N", "cell_rise")](falling, load), CML_LINEAR[("Y_N", "cell_fall")](rising, load)),
        ]
        return [f"    (A => {pin}) = ({rise:.3f}, {fall:.3f});" for pin, (rise, fall) in zip(("Y", "Y_N"), delays)]

    def test_arcs_at_four_cml_inputs_from_the_reference_edges(self):
        path = self.library()
        load = cml_load()
        self.assertClose(load, 0.032)
        lines = specify.specify_lines(path, [path], "cmos2cml_x1", cml=("Y", "Y_N"))
        self.assertIn("of cmlbuf_x1 inputs for Y and Y_N", lines[1])
        self.assertEqual(lines[2:4], self.expected(load))
        self.assertEqual(lines[2:4], ["    (A => Y) = (0.087, 0.094);", "    (A => Y_N) = (0.055, 0.096);"])

        # four inputs at the old 7.2 fF give other numbers throughout
        self.assertEqual(self.expected(4 * OLD_CML_INPUT), ["    (A => Y) = (0.083, 0.090);",
                                                            "    (A => Y_N) = (0.051, 0.092);"])

    def test_reference_cells_from_another_library(self):
        # a core cell's library holds the cell alone, central's the reference cells
        own = liberty.write(TYPICAL, [dict(cml_data(), slews_ns=list(SLEWS))], AREAS, folder=self.folder / "own")
        reference = self.library()
        lines = specify.specify_lines(own, [own], "cmos2cml_x1", cml=("Y", "Y_N"), reference=reference)
        self.assertEqual(lines[2:4], self.expected(cml_load()))

    def test_reference_cells_missing_from_both_libraries(self):
        own = liberty.write(TYPICAL, [dict(cml_data(), slews_ns=list(SLEWS))], AREAS, folder=self.folder / "own")
        with self.assertRaisesRegex(ThruvoError, "0 cell \\(inv_ref\\) groups"):
            specify.specify_lines(own, [own], "cmos2cml_x1", cml=("Y", "Y_N"))
        reference = liberty.write(TYPICAL, [dict(cml_data(), slews_ns=list(SLEWS)), characterise.load(CMLBUF)], AREAS,
                                  folder=self.folder / "reference")
        with self.assertRaisesRegex(ThruvoError, "0 cell \\(inv_ref\\) groups"):
            specify.specify_lines(own, [own], "cmos2cml_x1", cml=("Y", "Y_N"), reference=reference)

    def test_eight_inputs_for_a_cell_of_twice_the_drive(self):
        path = self.library()
        with mock.patch.dict(specify.CML_LOAD_INPUTS, {"cmos2cml_x1": 8}):
            lines = specify.specify_lines(path, [path], "cmos2cml_x1", cml=("Y", "Y_N"))
        self.assertIn("delays at 8 cmlbuf_x1 inputs for Y and Y_N, driven by the edges of inv_ref", lines[1])
        self.assertEqual(lines[2:4], self.expected(2 * cml_load()))
        self.assertNotEqual(lines[2:4], self.expected(cml_load()))

    def test_swapped_reference_edges_give_other_delays(self):
        path = self.library()
        swapped = CML_LINEAR[("Y", "cell_rise")](FO4_FALL_TRANSITION, cml_load())
        line = specify.specify_lines(path, [path], "cmos2cml_x1", cml=("Y", "Y_N"))[2]
        self.assertNotIn(f"({swapped:.3f},", line)

    def test_reference_inverter_missing(self):
        path = liberty.write(TYPICAL, [dict(cml_data(), slews_ns=list(SLEWS)), characterise.load(CMLBUF)], AREAS,
                             folder=self.folder)
        with self.assertRaisesRegex(ThruvoError, "0 cell \\(inv_ref\\) groups"):
            specify.specify_lines(path, [path], "cmos2cml_x1", cml=("Y", "Y_N"))

    def test_load_cell_missing(self):
        path = self.library(cml_data())
        with self.assertRaisesRegex(ThruvoError, "0 cell \\(cmlbuf_x1\\) groups"):
            specify.specify_lines(path, [path], "cmos2cml_x1", cml=("Y", "Y_N"))

    def load_pin(self, line):
        """The case library with the capacitance line of cmlbuf_x1's pin A replaced by line."""
        path = self.library()
        text = path.read_text()
        start = text.index("    pin (A) {", text.index("  cell (cmlbuf_x1) {"))
        end = text.index("\n    }\n", start)
        group = text[start:end]
        self.assertEqual(group.count("      capacitance : 0.008;\n"), 1)
        path.write_text(text[:start] + group.replace("      capacitance : 0.008;\n", line) + text[end:])
        return path

    def test_load_capacitance_missing(self):
        path = self.load_pin("")
        with self.assertRaisesRegex(ThruvoError, "pin \\(A\\) has no capacitance"):
            specify.specify_lines(path, [path], "cmos2cml_x1", cml=("Y", "Y_N"))

    def test_load_capacitance_garbled(self):
        path = self.load_pin("      capacitance : 8fF;\n")
        with self.assertRaisesRegex(ThruvoError, "pin \\(A\\) capacitance is '8fF', not a number"):
            specify.specify_lines(path, [path], "cmos2cml_x1", cml=("Y", "Y_N"))

    def test_cmos_arc_of_positive_sense_chains_each_edge(self):
        # read as CMOS, Y's FO4 chain passes each edge on as it is
        path = self.library()
        load = 4 * CML_INPUT
        rise, fall = 0.01, 0.01
        for _ in range(200):
            rise = 0.02 + 0.1 * rise + load
            fall = 0.02 + 0.1 * fall + load
        expected = (CML_LINEAR[("Y", "cell_rise")](rise, load), CML_LINEAR[("Y", "cell_fall")](fall, load))
        self.assertEqual(specify.specify_lines(path, [path], "cmos2cml_x1")[2],
                         f"    (A => Y) = ({expected[0]:.3f}, {expected[1]:.3f});")


class ExtractedOnly(Folder):
    def test_library_refuses_a_schematic_characterisation(self):
        top = self.folder / "characterise"
        (top / "inv_ref").mkdir(parents=True)
        data = characterise.load(CASES / "inv_tt.json")
        data["netlist"] = "cells/inv_ref/inv_ref.cdl"
        (top / "inv_ref" / "tt.json").write_text(json.dumps(data))
        with mock.patch.object(characterise, "CHARACTERISED", top), \
                mock.patch.object(characterise, "library_cells", lambda config: ["inv_ref"]), \
                mock.patch.object(liberty, "area", lambda lef, cell: 27.216), \
                self.assertRaisesRegex(ThruvoError, "characterised on cells/inv_ref/inv_ref.cdl, not on "
                                                    "build/extracted/inv_ref.spice"):
            characterise.write_libraries([TYPICAL])


class CommandLine(Case):
    def test_schematic_runs_fail_plainly(self):
        for args, message in [
            (["nocell"], "unknown cell 'nocell'"),
            (["cmlbias"], "no function for cmlbias"),
            (["cmos2cml_x1", "--corner", "nokit"], "unknown corner 'nokit'"),
        ]:
            with self.subTest(args=args):
                result = run_module("thruvo", "characterise", *args, "--schematic")
                self.assertEqual(result.returncode, 1)
                self.assertIn(message, result.stderr)

    def test_step_share_of_each_cell(self):
        self.assertEqual(characterise.step_share_of("cmlbuf_x1"), 1 / 25)
        for cell in ("cml2cmos_x1", "cmlpair_x1"):
            with self.subTest(cell=cell):
                self.assertEqual(characterise.step_share_of(cell), 1 / 10)
                self.assertIn(cell, characterise.OUTPUT_STEP_MOST)
        for cell in ("inv_ref", "cmos2cml_x1"):
            with self.subTest(cell=cell):
                self.assertEqual(characterise.step_share_of(cell), characterise.STEP_SHARE)

    def test_study_flags(self):
        for args in (["cmos2cml_x1", "--fast"], ["cmos2cml_x1", "--step", "--step"], ["--step"], [],
                     ["cmos2cml_x1", "--step", "--window"]):
            with self.subTest(args=args):
                result = run_module("thruvo.study", *args)
                self.assertEqual(result.returncode, 2)
                self.assertIn("usage: python3 -m thruvo.study CELL [--step | --window] [--schematic]", result.stderr)


# The second opinion on one CML delay: Y_N falls as A rises, at the fastest slew and 50 fF
HAND_SLEW_NS = 0.01
HAND_LOAD_PF = 0.05
HAND_BAND = 0.25


def hand_resistance(res):
    """The kit's rppd by hand: the corner's sheet resistance over the effective width, and
    its two heads of rzspec / w, rzspec being 35e-6 Ohm m."""
    text = kit_path("libs.tech", "ngspice", "models", "cornerRES.lib").read_text()
    section = re.search(rf"^\.LIB res_{res}\s*$(.*?)^\.ENDL", text, re.M | re.S | re.I)
    sheet = float(re.search(r"rsh_rppd\s*=\s*([\d.]+)", section.group(1)).group(1))
    fields = next(line.split() for line in CDL.read_text().splitlines() if line.split()[:1] == ["XRYN"])
    size = {key: float(value.rstrip("u")) for key, value in (field.split("=") for field in fields if "=" in field)}
    return sheet * size["l"] / (size["w"] + 0.006) + 2 * 35e-6 / (size["w"] * 1e-6)


def wiring(net):
    """Capacitance of the extracted netlist's capacitors on the pieces of a net, in F."""
    total = 0.0
    for line in sim.cell_netlist("cmos2cml_x1", schematic=False).read_text().splitlines():
        fields = line.split()
        if fields and fields[0][0] in "Cc" and len(fields) >= 4:
            if any(node.split("__")[0] == net for node in fields[1:3]):
                total += float(fields[3])
    return total


@functools.cache
def pair_device():
    """Junction and overlap capacitance of the Y_N side's pair device, on at Y_N's middle level."""
    fields = next(line.split() for line in CDL.read_text().splitlines() if line.split()[:1] == ["XMA"])
    corner = corners()["tt"]
    folder = ROOT / "build" / "sim" / "second_opinion" / "cmos2cml_x1_pair"
    log = sim.run_deck(folder, "pair device at tt; written by tests/test_cml_characterise.py", corner, CDL, "\n".join([
        f"xma d g s 0 {' '.join(fields[5:])}",
        "vd d 0 {vdd - 0.19}",
        "vg g 0 {vdd}",
        "vs s 0 0.5",
        ".control",
        "set num_threads=1",
        "op",
        "let junction = @n.xma.nsg13_lv_nmos[cjd]",
        "let overlap = @n.xma.nsg13_lv_nmos[cgdol]",
        "print junction overlap",
        ".endc",
        ".end",
    ]))
    return dict(sim.parse_figures(log, folder / "ngspice.log"))


class HandDelay(Case):
    """t = ramp / 2 + 0.69 R (C_load + C_out) for Y_N's fall at tt.

    The tail current moves into Y_N's side once A is high, half the ramp after its 50%
    crossing, and Y_N then settles through its load R. C_out is the pair device's drain
    junction and gate overlap and the extracted wiring of Y_N.
    """

    # Since cmos2cml_x1 took its splitter, A reaches XMA's gate through two inverters, which
    # the hand figure leaves out: the table reads 115.6 ps against 82.0 ps by hand (+40.9%).
    @unittest.expectedFailure
    def test_delay_against_hand(self):
        corner = corners()["tt"]
        library = liberty.read(liberty.LIB / f"{liberty.library_name(corner)}.lib")
        cell = library.one("cell", "cmos2cml_x1")
        table = tables.arc_tables(library, cell, "Y_N", "A")["cell_fall"]
        characterised = table.at(HAND_SLEW_NS, HAND_LOAD_PF) * 1e-9

        device = pair_device()
        own = device["junction"] + device["overlap"] + wiring("Y_N")
        resistance = hand_resistance(corner.res)
        hand = timing.ramp_time(HAND_SLEW_NS * 1e-9) / 2 + math.log(2) * resistance * (HAND_LOAD_PF * 1e-12 + own)
        error = characterised / hand - 1
        print(f"\nY_N fall at tt, {HAND_SLEW_NS} ns and {HAND_LOAD_PF * 1e3:g} fF: "
              f"table {characterised * 1e12:.1f} ps, "
              f"hand {hand * 1e12:.1f} ps ({error:+.1%}), R {resistance:.0f} Ohm, C_out {own * 1e15:.2f} fF")
        self.assertLess(abs(error), HAND_BAND)


if __name__ == "__main__":
    unittest.main()
