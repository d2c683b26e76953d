import json
import os
import re
import shutil
import tempfile
import tomllib
import unittest
from pathlib import Path
from unittest import mock

from tests import Folder, run_module
from thruvo import liberty
from thruvo.characterise import KIT_LEF, LOADS_PF, SLEWS_NS
from thruvo.datasheet import (DELAY_LOAD_PF, DELAY_SLEW_NS, KIT_INVERTER, RATE, RATE_DRIVES, SWING, SWINGS,
                              Libraries, Library, Row, arc_delays, figures, generate, greatest_rate, greatest_swing,
                              kit_figures, least_rate, least_swing, met, picks, point_delays, rate_floor,
                              read_library, swing_floor)
from thruvo.errors import ThruvoError
from thruvo.kit import ROOT, Corner, kit_path

CORNER = Corner(name="tt", process="tt", vdd=1.2, temp=25.0)
SLEWS = (0.01, 0.02, 0.04, 0.08, 0.16)
LOADS = (0.001, 0.005, 0.01, 0.02, 0.04)
AREA = 5.4432

# Tables linear in slew s (ns) and load c (pF), which bilinear interpolation reproduces exactly
LINEAR = {
    "cell_rise": (0.01, 0.25, 3.0),
    "cell_fall": (0.008, 0.2, 2.0),
    "rise_transition": (0.02, 0.5, 2.0),
    "fall_transition": (0.01, 0.25, 1.0),
    "rise_power": (0.001, 0.01, 0.05),
    "fall_power": (0.0008, 0.01, 0.02),
}

# Rise and fall capacitance 4 and 6 fF, so capacitance 5 fF and the FO4 load 0.02 pF
LOAD = 0.02


def linear(kind, slew, load):
    base, per_slew, per_load = LINEAR[kind]
    return base + per_slew * slew + per_load * load


def characterisation(sense="negative_unate", function="!A"):
    arc = {"related_pin": "A", "pin": "Y", "timing_sense": sense}
    for kind in LINEAR:
        arc[kind] = [[linear(kind, slew, load) for load in LOADS] for slew in SLEWS]
    return {
        "cell": "small",
        "corner": CORNER.name,
        "vdd": CORNER.vdd,
        "temp": CORNER.temp,
        "slews_ns": list(SLEWS),
        "loads_pf": list(LOADS),
        "pins": {"A": {"direction": "input", "rise_capacitance_pf": 0.004, "fall_capacitance_pf": 0.006},
                 "Y": {"direction": "output", "function": function}},
        "arcs": [arc],
        "leakage_pw": [{"when": "A", "value": 40.0}, {"when": "!A", "value": 60.0}],
    }


def small_library(folder, **kinds):
    return liberty.write(CORNER, [characterisation(**kinds)], {"small": AREA}, folder=folder)


class HandFigures(unittest.TestCase):
    def test_inverter(self):
        # FO4 fixed point: r = 0.02 + 0.5 f + 2 c, f = 0.01 + 0.25 r + c, c = 0.02,
        # so r = 0.075 / 0.875 and f = 0.03 + 0.25 r
        rise = 0.075 / 0.875
        fall = 0.03 + 0.25 * rise
        with tempfile.TemporaryDirectory() as folder:
            found = figures(small_library(folder), "small")
        expected = {
            "area_um2": AREA,
            "input_capacitance_ff": 5.0,
            "fo4_load_ff": 20.0,
            "fo4_rise_delay_ps": linear("cell_rise", fall, LOAD) * 1e3,
            "fo4_fall_delay_ps": linear("cell_fall", rise, LOAD) * 1e3,
            "fo4_rise_transition_ps": rise * 1e3,
            "fo4_fall_transition_ps": fall * 1e3,
            "leakage_pw": 50.0,
            "energy_fj": (linear("rise_power", fall, LOAD) + linear("fall_power", rise, LOAD)) * 1e3,
        }
        expected["fo4_delay_ps"] = (expected["fo4_rise_delay_ps"] + expected["fo4_fall_delay_ps"]) / 2
        self.assertEqual(set(found), set(expected))
        for name, value in expected.items():
            with self.subTest(figure=name):
                self.assertAlmostEqual(found[name], value, delta=1e-6 * abs(value))

        # worked by hand: 82.857 and 65.143 ps, 4.5714 fJ
        self.assertAlmostEqual(found["fo4_rise_delay_ps"], 82.857, places=3)
        self.assertAlmostEqual(found["fo4_fall_delay_ps"], 65.143, places=3)
        self.assertAlmostEqual(found["energy_fj"], 4.5714, places=4)

    def test_buffer(self):
        # each edge feeds its own: r = 0.02 + 0.5 r + 2 c, f = 0.01 + 0.25 f + c
        with tempfile.TemporaryDirectory() as folder:
            found = figures(small_library(folder, sense="positive_unate", function="A"), "small")
        self.assertAlmostEqual(found["fo4_rise_transition_ps"], 120.0, places=4)
        self.assertAlmostEqual(found["fo4_fall_transition_ps"], 40.0, places=4)
        self.assertAlmostEqual(found["fo4_rise_delay_ps"], 100.0, places=4)
        self.assertAlmostEqual(found["fo4_fall_delay_ps"], 56.0, places=4)
        self.assertAlmostEqual(found["energy_fj"], (0.0032 + 0.0016) * 1e3, places=4)

    def test_area_from_lef(self):
        with tempfile.TemporaryDirectory() as folder:
            lef = Path(folder) / "small.lef"
            lef.write_text("MACRO small\n  CLASS CORE ;\n  SIZE 2.4 BY 11.34 ;\nEND small\n")
            found = figures(small_library(folder), "small", lef)
        self.assertAlmostEqual(found["area_um2"], 27.216, places=6)

    def test_command_line(self):
        with tempfile.TemporaryDirectory() as folder:
            result = run_module("thruvo", "datasheet", str(small_library(folder)), "small")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("fo4_delay_ps = 74", result.stdout)
        self.assertIn("leakage_pw = 50\n", result.stdout)


class Failures(unittest.TestCase):
    def test_missing_file(self):
        with self.assertRaisesRegex(ThruvoError, "not found"):
            figures("tests/cases/datasheet/nothing_here.lib", "small")

    def test_missing_cell(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaisesRegex(ThruvoError, "0 cells named other"):
                figures(small_library(folder), "other")

    def test_missing_lef(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaisesRegex(ThruvoError, "not found"):
                figures(small_library(folder), "small", Path(folder) / "nothing_here.lef")

    def test_garbled_file(self):
        with tempfile.TemporaryDirectory() as folder:
            path = small_library(folder)
            text = path.read_text()
            path.write_text(text[: text.index("    pin (Y) {")])
            with self.assertRaisesRegex(ThruvoError, "group cell is not closed"):
                figures(path, "small")

    def test_garbled_table(self):
        with tempfile.TemporaryDirectory() as folder:
            path = small_library(folder)
            text = path.read_text()
            row = '"0.0155, 0.0275, 0.0425, 0.0725, 0.1325", \\'
            self.assertIn(row, text)
            path.write_text(text.replace(row, '"0.0155, 0.0275, 0.0425, 0.0725", \\', 1))
            with self.assertRaisesRegex(ThruvoError, "values are not 5 by 5"):
                figures(path, "small")

    def test_power_template_with_swapped_axes(self):
        with tempfile.TemporaryDirectory() as folder:
            path = small_library(folder)
            text = path.read_text()
            template = ("    variable_1 : input_transition_time;\n"
                        "    variable_2 : total_output_net_capacitance;")
            self.assertIn(template, text)
            path.write_text(text.replace(template, "    variable_1 : total_output_net_capacitance;\n"
                                                   "    variable_2 : input_transition_time;"))
            with self.assertRaisesRegex(ThruvoError, "template energy_5x5 has variables"):
                figures(path, "small")


# The datasheet: synthetic inputs, and the committed one against the last sign-off runs
CASES = ROOT / "tests" / "cases" / "datasheet"
CASE_CONFIG = CASES / "central.toml"
CASE_SWREF = CASES / "swref.toml"
CASE_RUN = CASES / "run"
CASE_CORE = CASES / "core.toml"
SIGNOFF_RUN = ROOT / "build" / "signoff" / "central"
SIGNOFF_CORE_RUN = ROOT / "build" / "signoff" / "core"
DOC = ROOT / "doc" / "datasheet.rst"

# Rows and corners of the project's configurations and their locked limits
LIBRARY = read_library()
ROWS = LIBRARY.rows
CORNERS = {corner.name: corner for corner in LIBRARY.corners}
TT, SS = CORNERS["tt"], CORNERS["ss"]
CORE_CONFIG = ROOT / "signoff" / "core.toml"
CORE_LIMITS = ROOT / "signoff" / "core.limits.toml"
CORE_LIBRARY = read_library(CORE_CONFIG)


def central(run=CASE_RUN, config=CASE_CONFIG):
    """The datasheet of the synthetic central run alone."""
    return generate([(config, run)])


def library(core_run, central_run=CASE_RUN):
    """The datasheet of a synthetic central run and a synthetic core run."""
    return generate([(CASE_CONFIG, central_run), (CASE_CORE, core_run)])


def core_part(text):
    return text[text.index("Core cells\n==========\n"):]

# Just past a limit, in the row's unit
PAST = 0.01


def swings(tt, ss):
    return [("tt", value) for value in tt] + [("ss", value) for value in ss]


class RatePicks(unittest.TestCase):
    def test_least_in_both_orders(self):
        values = [("tt", 8.0), ("ss", 5.0)]
        self.assertEqual(least_rate(values, LIBRARY.corners), ("ss", 5.0))
        self.assertEqual(least_rate(values[::-1], LIBRARY.corners), ("ss", 5.0))

    def test_greatest_in_both_orders(self):
        values = [("tt", 8.0), ("ss", 5.0)]
        self.assertEqual(greatest_rate(values, LIBRARY.corners), ("tt", 8.0))
        self.assertEqual(greatest_rate(values[::-1], LIBRARY.corners), ("tt", 8.0))

    def test_ties_keep_the_first(self):
        values = [("tt", 5.0), ("ss", 5.0)]
        for pick in (least_rate, greatest_rate):
            with self.subTest(pick=pick.__name__):
                self.assertEqual(pick(values, LIBRARY.corners), ("tt", 5.0))
                self.assertEqual(pick(values[::-1], LIBRARY.corners), ("ss", 5.0))

    def test_just_under_each_floor(self):
        for name in ("cmlpair_x1_rate", "cmos2cml_x1_rate"):
            row = ROWS[name]
            for values in ([("tt", row.minimum), ("ss", row.minimum - PAST)],
                           [("tt", row.minimum - PAST), ("ss", row.minimum)]):
                with self.subTest(row=name, values=values):
                    low = least_rate(values, LIBRARY.corners)
                    high = greatest_rate(values, LIBRARY.corners)
                    self.assertEqual(low[1], row.minimum - PAST)
                    self.assertFalse(met(row, low[1], high[1]))
            on_floor = [("tt", row.minimum), ("ss", row.minimum)]
            self.assertTrue(met(row, least_rate(on_floor, LIBRARY.corners)[1],
                                greatest_rate(on_floor, LIBRARY.corners)[1]))

    def test_garbled_values(self):
        cases = {
            "no values": ([], "no max_rate_gbps at tt"),
            "a corner missing": ([("tt", 8.0)], "no max_rate_gbps at ss"),
            "an unknown corner": ([("tt", 8.0), ("ss", 5.0), ("ff", 10.0)], "corner 'ff'"),
            "two at a corner": ([("tt", 8.0), ("tt", 6.4), ("ss", 5.0)], "2 max_rate_gbps values at tt, not 1"),
            "nan": ([("tt", float("nan")), ("ss", 5.0)], "not a finite number"),
            "text": ([("tt", "8"), ("ss", 5.0)], "not a finite number"),
        }
        for name, (values, message) in cases.items():
            for pick in (least_rate, greatest_rate):
                with self.subTest(case=name, pick=pick.__name__):
                    with self.assertRaisesRegex(ThruvoError, message):
                        pick(values, LIBRARY.corners)


class SwingPicks(unittest.TestCase):
    def test_least_in_both_orders(self):
        values = swings([383.6, 382.9, 383.0, 383.6], [398.2, 399.0, 398.6, 380.5])
        self.assertEqual(least_swing(values, LIBRARY.corners), ("ss", 380.5))
        self.assertEqual(least_swing(values[::-1], LIBRARY.corners), ("ss", 380.5))

    def test_greatest_in_both_orders(self):
        values = swings([383.6, 412.0, 383.0, 383.6], [398.2, 399.0, 398.6, 398.3])
        self.assertEqual(greatest_swing(values, LIBRARY.corners), ("tt", 412.0))
        self.assertEqual(greatest_swing(values[::-1], LIBRARY.corners), ("tt", 412.0))

    def test_ties_keep_the_first(self):
        values = swings([380.0, 390.0, 390.0, 420.0], [420.0, 400.0, 400.0, 380.0])
        for pick, value in ((least_swing, 380.0), (greatest_swing, 420.0)):
            with self.subTest(pick=pick.__name__):
                self.assertEqual(pick(values, LIBRARY.corners), ("tt", value))
                self.assertEqual(pick(values[::-1], LIBRARY.corners), ("ss", value))

    def test_just_past_each_side_of_the_band(self):
        for name in ("cmos2cml_x1_swing", "cmlbuf_x1_swing"):
            row = ROWS[name]
            inside = [row.minimum + 50, row.minimum + 60, row.maximum - 60, row.maximum - 50]
            cases = {
                "under the floor": (swings(inside, inside[:3] + [row.minimum - PAST]), least_swing,
                                    ("ss", row.minimum - PAST)),
                "over the ceiling": (swings([row.maximum + PAST] + inside[1:], inside), greatest_swing,
                                     ("tt", row.maximum + PAST)),
            }
            for case, (values, pick, expected) in cases.items():
                with self.subTest(row=name, case=case):
                    self.assertEqual(pick(values, LIBRARY.corners), expected)
                    self.assertEqual(pick(values[::-1], LIBRARY.corners), expected)
                    self.assertFalse(met(row, least_swing(values, LIBRARY.corners)[1],
                                         greatest_swing(values, LIBRARY.corners)[1]))
            on_edges = swings([row.minimum] * 4, [row.maximum] * 4)
            self.assertTrue(met(row, least_swing(on_edges, LIBRARY.corners)[1],
                                greatest_swing(on_edges, LIBRARY.corners)[1]))

    def test_garbled_values(self):
        good = [390.0, 391.0, 392.0, 393.0]
        cases = {
            "three at a corner": (swings(good[:3], good), "3 swing_mv values at tt, not 4"),
            "a corner missing": (swings(good, []), "no swing_mv at ss"),
            "an unknown corner": (swings(good, good) + [("ff", 390.0)], "corner 'ff'"),
            "nan": (swings(good[:3] + [float("nan")], good), "not a finite number"),
            "infinite": (swings(good, good[:3] + [float("inf")]), "not a finite number"),
        }
        for name, (values, message) in cases.items():
            for pick in (least_swing, greatest_swing):
                with self.subTest(case=name, pick=pick.__name__):
                    with self.assertRaisesRegex(ThruvoError, message):
                        pick(values, LIBRARY.corners)


class Run(Folder):
    """A copy of the synthetic run in a scratch folder, to garble."""

    def setUp(self):
        super().setUp()
        self.run = self.folder / "run"
        shutil.copytree(CASE_RUN, self.run)

    def edit(self, name, old, new):
        path = self.run / name
        text = path.read_text()
        self.assertIn(old, text)
        path.write_text(text.replace(old, new, 1))

    def fails(self, message, config=CASE_CONFIG):
        with self.assertRaisesRegex(ThruvoError, message):
            central(self.run, config)


class ValuesFile(Run):
    VALUES = "spec/values.csv"

    def test_synthetic_run_reads(self):
        self.assertIn("cmlpair_x1", central(self.run))

    def test_missing_file(self):
        (self.run / self.VALUES).unlink()
        self.fails("values.csv not found; run make signoff first")

    def test_bad_header(self):
        self.edit(self.VALUES, "row,where,value,unit,netlist", "row,corner,value,unit,netlist")
        self.fails("starts with 'row,corner,value,unit,netlist'")

    def test_empty_file(self):
        (self.run / self.VALUES).write_text("")
        self.fails("starts with 'nothing'")

    def test_not_a_number(self):
        self.edit(self.VALUES, "cmlpair_x1_rate,ss,4.0", "cmlpair_x1_rate,ss,four")
        self.fails("value 'four' is not a number")

    def test_not_finite(self):
        for word in ("nan", "inf"):
            with self.subTest(word=word):
                shutil.copy(CASE_RUN / self.VALUES, self.run / self.VALUES)
                self.edit(self.VALUES, "cmlbuf_x1_swing,tt,391.2", f"cmlbuf_x1_swing,tt,{word}")
                self.fails(f"value '{word}' is not finite")

    def test_unknown_corner(self):
        self.edit(self.VALUES, "cmlpair_x1_rate,ss", "cmlpair_x1_rate,ff")
        self.fails("corner 'ff' is not one of tt, ss")

    def test_corner_missing(self):
        self.edit(self.VALUES, "cmlpair_x1_rate,ss,4.0,Gb/s,layout\n", "")
        self.fails("row cmlpair_x1_rate of cmlpair_x1 has no value at ss")

    def test_row_of_no_limits_file(self):
        self.edit(self.VALUES, "cmlpair_x1_rate,ss", "cmlpair_x1_speed,ss")
        self.fails("row 'cmlpair_x1_speed' stands in no limits file")

    def test_short_line(self):
        self.edit(self.VALUES, "cmlpair_x1_rate,ss,4.0,Gb/s,layout", "cmlpair_x1_rate,ss,4.0,Gb/s")
        self.fails("has 4 fields, not 5")

    def test_wrong_unit(self):
        self.edit(self.VALUES, "cmlbuf_x1_delay,tt,24.0,ps", "cmlbuf_x1_delay,tt,24.0,ns")
        self.fails("unit 'ns', but row cmlbuf_x1_delay is in 'ps'")

    def test_schematic_value(self):
        self.edit(self.VALUES, "cmlpair_x1_rate,ss,4.0,Gb/s,layout", "cmlpair_x1_rate,ss,4.0,Gb/s,schematic")
        self.fails("netlist 'schematic', not the extracted one")

    def test_two_rates_at_a_corner(self):
        self.edit(self.VALUES, "cmlpair_x1_rate,ss,4.0,Gb/s,layout", "cmlpair_x1_rate,ss,4.0,Gb/s,layout\n"
                  "cmlpair_x1_rate,ss,5.0,Gb/s,layout")
        self.fails("2 max_rate_gbps values at ss, not 1")


class ReportAndLogs(Run):
    def test_missing_run(self):
        with self.assertRaisesRegex(ThruvoError, "not found; run make signoff first"):
            central(self.folder / "nothing_here")

    def test_missing_report(self):
        (self.run / "report.json").unlink()
        self.fails("report.json not found; run make signoff first")

    def test_garbled_report(self):
        self.edit("report.json", '"verdict": "PASS",', '"verdict": "PASS"')
        self.fails("report.json does not parse")

    def test_run_of_another_configuration(self):
        self.edit("report.json", '"name": "central"', '"name": "core"')
        self.fails("is a run of core, not of central")

    def test_report_without_checks(self):
        self.edit("report.json", '"checks"', '"checked"')
        self.fails("report.json has no checks")

    def test_failed_run(self):
        for verdict in ("FAIL", "PARTIAL"):
            with self.subTest(verdict=verdict):
                shutil.copy(CASE_RUN / "report.json", self.run / "report.json")
                self.edit("report.json", '"verdict": "PASS"', f'"verdict": "{verdict}"')
                self.fails(f"is of a SIGNOFF {verdict} run; the datasheet reads SIGNOFF PASS and SIGNOFF OPEN runs")

    def test_failed_item_in_a_passing_run(self):
        self.edit("report.json", '"name": "cmlpair_x1_rate", "status": "pass"',
                  '"name": "cmlpair_x1_rate", "status": "fail"')
        self.fails("item spec cmlpair_x1_rate is 'fail', neither passed nor open, in a SIGNOFF PASS run")

    def test_open_run_without_open_items(self):
        self.edit("report.json", '"verdict": "PASS"', '"verdict": "OPEN"')
        self.fails("is of a SIGNOFF OPEN run, but holds no open item")

    def test_missing_area(self):
        self.edit("report.json", '"cmlpair_x1.area_um2": 413.6832,', "")
        self.fails("has no figure cmlpair_x1.area_um2")

    def test_missing_post_log(self):
        (self.run / "spec" / "cmlbias_dc" / "ss" / "post.log").unlink()
        self.fails("post.log not found; run make signoff first", CASE_SWREF)

    def test_post_log_without_the_figure(self):
        self.edit("spec/cmlbias_dc/tt/post.log", "swref_mv = 390.5\n", "")
        self.fails("post.log has no swref_mv", CASE_SWREF)

    def test_post_log_with_a_garbled_figure(self):
        for word, message in (("nan", "figure swref_mv is nan"), ("390.5mV", "'390.5mV', not a number")):
            with self.subTest(word=word):
                shutil.copy(CASE_RUN / "spec/cmlbias_dc/tt/post.log", self.run / "spec/cmlbias_dc/tt/post.log")
                self.edit("spec/cmlbias_dc/tt/post.log", "swref_mv = 390.5", f"swref_mv = {word}")
                self.fails(message, CASE_SWREF)

    def test_post_log_with_two_figures(self):
        self.edit("spec/cmlbias_dc/tt/post.log", "swref_mv = 390.5\n", "swref_mv = 390.5\nswref_mv = 391.0\n")
        self.fails("has 2 swref_mv values, not 1", CASE_SWREF)


class PairDelays(Folder):
    """cmlpair_x1's delays A to Y from hand-written Liberty, at a point of the CMOS grid."""

    TYPICAL = CASES / "lib" / "pair_typ_1p20V_25C.lib"
    SLOW = CASES / "lib" / "pair_slow_1p08V_125C.lib"

    def test_point_is_on_the_cmos_grid(self):
        self.assertIn(DELAY_SLEW_NS, SLEWS_NS)
        self.assertIn(DELAY_LOAD_PF, LOADS_PF)

    def test_delays(self):
        for corner, path, rise, fall in ((TT, self.TYPICAL, 61.2, 58.7), (SS, self.SLOW, 93.4, 89.1)):
            with self.subTest(corner=corner.name):
                found = arc_delays(Libraries(), [path], corner, "cmlpair_x1", "A", "Y")
                self.assertAlmostEqual(found["rise"], rise, places=9)
                self.assertAlmostEqual(found["fall"], fall, places=9)

    def test_missing_liberty(self):
        with self.assertRaisesRegex(ThruvoError, "nothing_here.lib of corner tt not found"):
            arc_delays(Libraries(), [self.folder / "nothing_here.lib"], TT, "cmlpair_x1", "A", "Y")

    def test_liberty_without_the_cell(self):
        with self.assertRaisesRegex(ThruvoError, "0 cells named cmlbuf_x1_chain in the Liberty of tt"):
            arc_delays(Libraries(), [self.TYPICAL], TT, "cmlbuf_x1_chain", "A", "Y")

    def test_liberty_of_another_corner(self):
        with self.assertRaisesRegex(ThruvoError, "is at 1.08 V and 125 C, not at tt's 1.2 V and 25 C"):
            arc_delays(Libraries(), [self.SLOW], TT, "cmlpair_x1", "A", "Y")

    def test_point_off_the_grid(self):
        path = self.folder / "pair.lib"
        path.write_text(self.TYPICAL.read_text().replace('"0.04, 0.08"', '"0.04, 0.1"'))
        with self.assertRaisesRegex(ThruvoError, "slew 0.08 ns is not a grid point"):
            arc_delays(Libraries(), [path], TT, "cmlpair_x1", "A", "Y")

    def test_garbled_liberty(self):
        path = self.folder / "pair.lib"
        text = self.TYPICAL.read_text()
        path.write_text(text[: text.index("    pin (Y) {")])
        with self.assertRaisesRegex(ThruvoError, "is not closed"):
            arc_delays(Libraries(), [path], TT, "cmlpair_x1", "A", "Y")


class KitInverter(unittest.TestCase):
    def test_kit_liberty_reads(self):
        for corner in LIBRARY.corners:
            with self.subTest(corner=corner.name):
                found = kit_figures(corner)
                self.assertEqual(found["area_um2"], liberty.area(kit_path(*KIT_LEF), KIT_INVERTER))
                self.assertGreater(found["fo4_delay_ps"], 0)

    def test_missing_kit(self):
        with tempfile.TemporaryDirectory() as folder:
            with mock.patch.dict(os.environ, {"PDK_ROOT": folder}):
                with self.assertRaisesRegex(ThruvoError, "kit ihp-sg13g2 not found"):
                    kit_figures(TT)


class GeneratedFile(unittest.TestCase):
    def test_two_cells(self):
        self.assertEqual(central(), (CASES / "two_cells.rst").read_text())

    def test_swref_section(self):
        text = central(config=CASE_SWREF)
        self.assertEqual(text[text.index("cmlbias\n-------\n"):], (CASES / "swref_section.rst").read_text())

    def test_same_twice(self):
        self.assertEqual(central(config=CASE_SWREF), central(config=CASE_SWREF))

    def test_central_and_core(self):
        self.assertEqual(library(CASES / "core_pass"), (CASES / "library.rst").read_text())

    def test_central_part_as_alone(self):
        alone = central()
        self.assertIn(alone[alone.index("Central cells\n=============\n"):], library(CASES / "core_pass"))


# The core part: synthetic core runs beside the synthetic central one, and the x2 rows' picks

class CoreRuns(Folder):
    """The core part from synthetic runs; each run is copied to a scratch folder to garble."""

    def copy(self, name):
        run = self.folder / name
        shutil.copytree(CASES / name, run)
        return run

    def edit(self, run, name, old, new):
        path = run / name
        text = path.read_text()
        self.assertIn(old, text)
        path.write_text(text.replace(old, new, 1))

    def hold_open(self, run, row, reason):
        path = run / "report.json"
        report = json.loads(path.read_text())
        (item,) = [item for item in report["checks"]["spec"]["items"] if item["name"] == row]
        item.update(status="fail", pending=reason)
        path.write_text(json.dumps(report, indent=1) + "\n")

    def fails(self, message, core_run):
        with self.assertRaisesRegex(ThruvoError, message):
            library(core_run)

    def test_both_cells_passing(self):
        text = core_part(library(CASES / "core_pass"))
        self.assertNotIn("missed)", text)
        self.assertIn("whose verdict was SIGNOFF OPEN with 5 items open (see Open items of signoff core)",
                      " ".join(text.split()))

    def test_open_stretch_rows(self):
        text = core_part(library(CASES / "core_open"))
        self.assertEqual(text, (CASES / "core_open_section.rst").read_text())
        delay = text.index("input at VDD/2 to differential output crossing, two cmlbuf_x1 as load")
        self.assertEqual(text[delay:].split("\n")[:6], [
            "input at VDD/2 to differential output crossing, two cmlbuf_x1 as load",
            "     - ps", "     - 33.0 to 36.2", "     - 40.3 to 42.7", "     - at most 35 (stretch, missed)",
            "     - signoff core, bench cmos2cml_x2_tran"])
        self.assertIn("     - at least 4 (met), at least 8 (stretch, missed)", text)

    def test_open_row_that_gates(self):
        run = self.copy("core_open")
        for row in ("cml2cmos_x2_rate", "cml2cmos_x2_rate_target"):
            self.edit(run, "spec/values.csv", f"{row},ss,6.4", f"{row},ss,3.2")
        self.hold_open(run, "cml2cmos_x2_rate", "slow at ss")
        text = core_part(library(run))
        self.assertIn("SIGNOFF OPEN with 6 items open", text)
        self.assertIn("   * - spec\n     - cml2cmos_x2_rate\n     - slow at ss\n", text)
        verdict = "at least 4 (missed, open), at least 8 (stretch, missed)"
        self.assertIn(f"     - 10\n     - 3.2\n     - {verdict}\n", text)
        self.assertIn(f"     - 3.2 at ss\n     - 10 at tt\n     - {verdict}\n", text)

    def test_missed_row_not_held_open(self):
        run = self.copy("core_open")
        for row in ("cml2cmos_x2_rate", "cml2cmos_x2_rate_target"):
            self.edit(run, "spec/values.csv", f"{row},ss,6.4", f"{row},ss,3.2")
        self.fails("row cml2cmos_x2_rate misses its limit in .*values.csv, but .*report.json does not hold it "
                   "open", run)

    def test_open_row_whose_values_meet(self):
        run = self.copy("core_pass")
        self.hold_open(run, "cmos2cml_x2_tail", "tail to be checked")
        self.fails("row cmos2cml_x2_tail stands open in .*report.json, but its values in .*values.csv meet its limit",
                   run)

    def test_value_just_past_a_gating_limit(self):
        run = self.copy("core_pass")
        self.edit(run, "spec/values.csv", "cmos2cml_x2_tail,ss,382.5", "cmos2cml_x2_tail,ss,359.99")
        self.fails("row cmos2cml_x2_tail misses its limit", run)
        self.hold_open(run, "cmos2cml_x2_tail", "tail low at ss")
        self.assertIn("     - 360.0 to 382.6\n     - 360 to 440 (missed, open)\n", core_part(library(run)))

    def test_missing_run(self):
        self.fails("nothing_here not found; run signoff run signoff/core.toml first", self.folder / "nothing_here")

    def test_missing_values(self):
        self.fails("core_no_values/spec/values.csv not found; run signoff run signoff/core.toml first",
                   CASES / "core_no_values")

    def test_garbled_report(self):
        self.fails("core_garbled/report.json does not parse", CASES / "core_garbled")

    def test_report_of_central(self):
        self.fails("core_of_central/report.json is a run of central, not of core", CASES / "core_of_central")

    def test_passing_run_with_open_items(self):
        run = self.copy("core_pass")
        self.edit(run, "report.json", '"verdict": "OPEN"', '"verdict": "PASS"')
        self.fails("is of a SIGNOFF PASS run, but holds 5 open items", run)

    def test_open_item_without_a_reason(self):
        run = self.copy("core_pass")
        self.hold_open(run, "cmos2cml_x2_tail", "")
        self.fails("item spec cmos2cml_x2_tail stands open without failing or without a reason", run)

    def test_missing_core_liberty(self):
        config = self.folder / "core.toml"
        config.write_text(CASE_CORE.read_text().replace("core_slow_1p08V_125C.lib", "nothing_here.lib"))
        with self.assertRaisesRegex(ThruvoError, "Liberty tests/cases/datasheet/lib/nothing_here.lib of corner ss "
                                                 "not found"):
            generate([(CASE_CONFIG, CASE_RUN), (config, CASES / "core_pass")])

    def test_equal_swings_held_once_in_the_values_file(self):
        # sign-off's values file holds each distinct value of a corner once, the bench's log each swing
        run = self.copy("core_pass")
        self.edit(run, "spec/values.csv", "cmos2cml_x2_swing,ss,414.8,mV,layout\n", "")
        self.edit(run, "spec/cmos2cml_x2_tran/ss/post.log", "swing_mv = 414.8", "swing_mv = 415.2")
        text = core_part(library(run))
        self.assertIn("     - 415.2 to 416.0\n", text)
        self.assertIn("     - 401.5 at tt\n     - 416.0 at ss\n", text)

    def test_swing_pick_from_the_log(self):
        # a swing just under the row's floor in the log alone is picked and misses the row
        run = self.copy("core_pass")
        self.edit(run, "spec/cmos2cml_x2_tran/tt/post.log", "swing_mv = 401.5", "swing_mv = 299.9")
        self.fails("row cmos2cml_x2_swing misses its limit", run)

    def test_missing_swing_in_the_log(self):
        run = self.copy("core_pass")
        self.edit(run, "spec/cmos2cml_x2_tran/ss/post.log", "swing_mv = 416.0\n", "")
        self.fails("cmos2cml_x2_tran/ss/post.log has 3 swing_mv values, not 4", run)

    def test_missing_swing_log(self):
        run = self.copy("core_pass")
        (run / "spec" / "cmos2cml_x2_tran" / "tt" / "post.log").unlink()
        self.fails("cmos2cml_x2_tran/tt/post.log", run)


class RateDrives(Folder):
    """Each rate bench's drive, and the cases known to fail beyond it, in the core part."""

    TYPICAL = CASES / "lib" / "core_typ_1p20V_25C.lib"
    SLOW = CASES / "lib" / "core_slow_1p08V_125C.lib"
    STRETCH = "cmos2cml_x2 meets its stretch target of 8 Gb/s at ss only with its bench's drive"

    def config(self, typical, slow):
        """The synthetic core configuration on edited copies of its Liberty."""
        paths = {}
        for source, text in ((self.TYPICAL, typical), (self.SLOW, slow)):
            paths[source.name] = self.folder / source.name
            paths[source.name].write_text(text)
        config = self.folder / "core.toml"
        text = CASE_CORE.read_text()
        for name, path in paths.items():
            text = text.replace(f"tests/cases/datasheet/lib/{name}", str(path))
        config.write_text(text)
        return config

    def max_transition(self, path, value):
        text = path.read_text()
        self.assertEqual(text.count("      max_transition : 0.16;\n"), 1)
        return text.replace("      max_transition : 0.16;\n", value)

    def core(self, config, run=CASES / "core_pass"):
        return " ".join(core_part(generate([(CASE_CONFIG, CASE_RUN), (config, run)])).split())

    def test_every_rate_bench_named_and_drawn(self):
        decks = {}
        for config in (ROOT / "signoff" / "central.toml", CORE_CONFIG):
            decks.update({bench["name"]: ROOT / bench["deck"] for bench in tomllib.loads(config.read_text())["bench"]})
        for library in (LIBRARY, CORE_LIBRARY):
            for row in library.rows.values():
                if row.measured == RATE and row.cell in library.cells:
                    with self.subTest(row=row.name):
                        self.assertTrue(row.bench in RATE_DRIVES or "driven" in row.about)
        for bench, drive in RATE_DRIVES.items():
            with self.subTest(bench=bench):
                text = decks[bench].read_text()
                self.assertRegex(text, r"(?m)^\.param edge=20p$")
                self.assertIn("ideal 20 ps edges", drive.source)
                for cell in drive.cells:
                    self.assertRegex(text, rf"(?m)^x\S+ .* {cell}$")

    def test_failures_beside_the_rate_rows(self):
        text = self.core(CASE_CORE)
        self.assertIn("In bench cmos2cml_x2_rate, A comes from the kit's sg13g2_inv_4 fed by ideal 20 ps edges, "
                      "and the rate row holds with that drive. Slower edges on A, still within the 0.16 ns "
                      "max_transition of A in our Liberty, can fail the floor of 5 Gb/s at ss. The stretch target "
                      "of 8 Gb/s is met at ss only with that drive", text)
        self.assertIn(self.STRETCH, text)
        self.assertIn("In bench cml2cmos_x2_rate, A and A_N come from a cmlbuf_x1 behind a cmos2cml_x1", text)

    def test_stretch_sentence_only_where_met(self):
        run = self.folder / "run"
        shutil.copytree(CASES / "core_pass", run)
        values = run / "spec" / "values.csv"
        text = values.read_text()
        for row in ("cmos2cml_x2_rate", "cmos2cml_x2_rate_target"):
            self.assertIn(f"{row},ss,8.0,", text)
            text = text.replace(f"{row},ss,8.0,", f"{row},ss,7.99,")
        values.write_text(text)
        found = self.core(CASE_CORE, run)
        self.assertIn("at least 5 (met), at least 8 (stretch, missed)", found)
        self.assertNotIn("stretch target", found)
        self.assertIn("can fail the floor of 5 Gb/s at ss", found)

    def test_max_transition_from_the_liberty(self):
        typical = self.max_transition(self.TYPICAL, "      max_transition : 0.32;\n")
        slow = self.max_transition(self.SLOW, "      max_transition : 0.32;\n")
        self.assertIn("still within the 0.32 ns max_transition of A", self.core(self.config(typical, slow)))

    def test_max_transition_unequal_in_both_orders(self):
        for first, second in (("0.16", "0.32"), ("0.32", "0.16")):
            with self.subTest(typical=first, slow=second):
                config = self.config(self.max_transition(self.TYPICAL, f"      max_transition : {first};\n"),
                                     self.max_transition(self.SLOW, f"      max_transition : {second};\n"))
                with self.assertRaisesRegex(ThruvoError, "cmos2cml_x2 A has max_transition 0.16 and 0.32 ns at "
                                                         "its corners, not one value"):
                    self.core(config)

    def test_missing_max_transition(self):
        config = self.config(self.TYPICAL.read_text(), self.max_transition(self.SLOW, ""))
        with self.assertRaisesRegex(ThruvoError, "cmos2cml_x2 A has no max_transition in .*core_slow_1p08V_125C.lib"):
            self.core(config)

    def test_garbled_max_transition(self):
        config = self.config(self.max_transition(self.TYPICAL, "      max_transition : fast;\n"),
                             self.SLOW.read_text())
        with self.assertRaisesRegex(ThruvoError, "max_transition is 'fast', not a number"):
            self.core(config)


def rate_row(name, minimum, stretch=False):
    return Row(name=name, figure="cell_rate.max_rate_gbps", cell="cell", unit="Gb/s", about="", minimum=minimum,
               maximum=None, stretch=stretch)


def swing_library(floors):
    rows = {f"swing_{index}": Row(name=f"swing_{index}", figure=f"bench_{index}.{SWING}", cell="cell", unit="mV",
                                  about="", minimum=floor, maximum=500.0, stretch=False)
            for index, floor in enumerate(floors)}
    return Library(name="central", cells=["cell"], rows=rows, corners=[], libs={}, parasitics={})


class DriveFloors(unittest.TestCase):
    def test_rate_floor_beside_a_stretch_row(self):
        for rows in ([rate_row("rate", 5.0), rate_row("target", 8.0, True)],
                     [rate_row("target", 8.0, True), rate_row("rate", 5.0)]):
            with self.subTest(first=rows[0].name):
                self.assertEqual(rate_floor(rows), 5.0)

    def test_rate_floors_not_one(self):
        for rows, found in (([rate_row("target", 8.0, True)], 0), ([rate_row("rate", 5.0), rate_row("other", 4.0)], 2)):
            with self.subTest(floors=found):
                with self.assertRaisesRegex(ThruvoError, f"has {found} floors that gate, not 1"):
                    rate_floor(rows)

    def test_swing_floor_of_the_specification(self):
        self.assertEqual(swing_floor(LIBRARY), 300.0)
        self.assertEqual(swing_floor(swing_library([300.0, 300.0])), 300.0)

    def test_swing_floors_unequal_in_both_orders(self):
        for floors in ([300.0, 299.99], [299.99, 300.0]):
            with self.subTest(floors=floors):
                with self.assertRaisesRegex(ThruvoError, "have floors 299.99, 300, not one"):
                    swing_floor(swing_library(floors))

    def test_swing_rows_without_a_floor(self):
        for floors, shown in (([], "none"), ([None], "none")):
            with self.subTest(floors=floors):
                with self.assertRaisesRegex(ThruvoError, f"have floors {shown}, not one"):
                    swing_floor(swing_library(floors))


def at_corners(tt, ss):
    return [("tt", value) for value in tt] + [("ss", value) for value in ss]


class CorePicks(unittest.TestCase):
    """Picks and verdicts of the x2 rows at the limits of signoff/core.limits.toml."""

    NAMES = [name for name, row in CORE_LIBRARY.rows.items() if row.cell in CORE_LIBRARY.cells]

    def count(self, row):
        return {"max_rate_gbps": 1, "swing_mv": SWINGS}.get(row.measured, 2)

    def inside(self, row):
        if row.minimum is not None and row.maximum is not None:
            return (row.minimum + row.maximum) / 2
        return row.minimum * 1.1 if row.minimum is not None else row.maximum * 0.9

    def test_rows_of_the_locked_limits(self):
        with open(CORE_LIMITS, "rb") as file:
            locked = {entry["name"]: entry for entry in tomllib.load(file)["spec"]}
        self.assertEqual(len(self.NAMES), 10)
        for name in self.NAMES:
            with self.subTest(row=name):
                row = CORE_LIBRARY.rows[name]
                self.assertEqual(row.minimum, locked[name].get("min"))
                self.assertEqual(row.maximum, locked[name].get("max"))

    def test_unequal_values_in_both_orders(self):
        corners = CORE_LIBRARY.corners
        cases = {
            "cmos2cml_x2_rate": (at_corners([10.0], [8.0]), ("ss", 8.0), ("tt", 10.0)),
            "cml2cmos_x2_rate": (at_corners([6.4], [8.0]), ("tt", 6.4), ("ss", 8.0)),
            "cmos2cml_x2_swing": (at_corners([402.1, 401.5, 403.0, 402.4], [415.2, 414.8, 416.0, 415.5]),
                                  ("tt", 401.5), ("ss", 416.0)),
            "cmos2cml_x2_tail": (at_corners([401.2, 401.3], [382.6, 382.5]), ("ss", 382.5), ("tt", 401.3)),
            "cml2cmos_x2_gain_low": (at_corners([0.142], [0.088]), ("ss", 0.088), ("tt", 0.142)),
            "cml2cmos_x2_delay": (at_corners([48.2, 44.6], [57.5, 59.1]), ("tt", 44.6), ("ss", 59.1)),
        }
        for name, (values, low, high) in cases.items():
            row = CORE_LIBRARY.rows[name]
            for order in (values, values[::-1]):
                with self.subTest(row=name, first=order[0]):
                    self.assertEqual(picks(row.measured, order, corners), (low, high))

    def test_just_past_each_limit(self):
        corners = CORE_LIBRARY.corners
        for name in self.NAMES:
            row = CORE_LIBRARY.rows[name]
            count = self.count(row)
            inside = [self.inside(row)] * count
            sides = [(limit, past) for limit, past in ((row.minimum, -PAST), (row.maximum, PAST)) if limit is not None]
            for limit, past in sides:
                for values in (at_corners(inside, inside[1:] + [limit + past]),
                               at_corners([limit + past] + inside[1:], inside)):
                    for order in (values, values[::-1]):
                        with self.subTest(row=name, limit=limit, first=order[0]):
                            low, high = picks(row.measured, order, corners)
                            self.assertEqual((low if past < 0 else high)[1], limit + past)
                            self.assertFalse(met(row, low[1], high[1]))
                on_limit = at_corners([limit] * count, inside)
                with self.subTest(row=name, limit=limit, on_limit=True):
                    low, high = picks(row.measured, on_limit, corners)
                    self.assertTrue(met(row, low[1], high[1]))

    def test_garbled_values(self):
        corners = CORE_LIBRARY.corners
        row = CORE_LIBRARY.rows["cmos2cml_x2_swing"]
        good = [402.1, 401.5, 403.0, 402.4]
        cases = {
            "three at a corner": (at_corners(good[:3], good), "3 swing_mv values at tt, not 4"),
            "a corner missing": (at_corners(good, []), "no swing_mv at ss"),
            "nan": (at_corners(good[:3] + [float("nan")], good), "not a finite number"),
        }
        for name, (values, message) in cases.items():
            with self.subTest(case=name):
                with self.assertRaisesRegex(ThruvoError, message):
                    picks(row.measured, values, corners)


class CoreDelays(Folder):
    """The x2 converters' delays from hand-made Liberty, tables linear in slew and load."""

    CORE = {"tt": CASES / "lib" / "core_typ_1p20V_25C.lib", "ss": CASES / "lib" / "core_slow_1p08V_125C.lib"}
    REFERENCE = {"tt": CASES / "lib" / "pair_typ_1p20V_25C.lib", "ss": CASES / "lib" / "pair_slow_1p08V_125C.lib"}

    def delays(self, corner, cell, core=None, reference=None):
        return point_delays(Libraries(), [core or self.CORE[corner.name]], [reference or self.REFERENCE[corner.name]],
                            corner, cell)

    def test_cmos_input(self):
        # inv_ref at FO4 into 4 x 5 fF: r = 0.02 + 0.5 f + 2 (0.02), f = 0.01 + 0.25 r + 0.5 (0.02),
        # so 80 and 40 ps at tt; at ss 120 and 60 ps. The load is two cmlbuf_x1 A inputs, 7.5 and 8 fF.
        # A to Y rises with A: 5 + 0.1 (80) + 15 = 28 ps; Y_N rises as A falls: 6 + 0.1 (40) + 15 = 25 ps.
        expected = {"tt": ({"A": {"rise": 80.0, "fall": 40.0}}, 15.0,
                           {("A", "Y"): (28.0, 23.0), ("A", "Y_N"): (25.0, 30.0)}),
                    "ss": ({"A": {"rise": 120.0, "fall": 60.0}}, 16.0,
                           {("A", "Y"): (38.0, 30.0), ("A", "Y_N"): (31.0, 39.0)})}
        for corner in (TT, SS):
            edges, load, arcs = expected[corner.name]
            with self.subTest(corner=corner.name):
                found = self.delays(corner, "cmos2cml_x2")
                self.assertPoint(found, edges, load, arcs)

    def test_cml_inputs(self):
        # cmos2cml_x1 at inv_ref's edges into four cmlbuf_x1: Y 60 and 50 ps, Y_N 52 and 64 ps at tt.
        # A to Y rises with A: 10 + 0.2 (60) + 1.5 (20) = 52 ps; A_N to Y rises as A_N falls:
        # 12 + 0.2 (64) + 30 = 54.8 ps.
        expected = {"tt": ({"A": {"rise": 60.0, "fall": 50.0}, "A_N": {"rise": 52.0, "fall": 64.0}}, 20.0,
                           {("A", "Y"): (52.0, 48.0), ("A_N", "Y"): (54.8, 49.4)}),
                    "ss": ({"A": {"rise": 82.0, "fall": 67.0}, "A_N": {"rise": 69.0, "fall": 86.0}}, 20.0,
                           {("A", "Y"): (66.4, 59.4), ("A_N", "Y"): (69.2, 61.8)})}
        for corner in (TT, SS):
            edges, load, arcs = expected[corner.name]
            with self.subTest(corner=corner.name):
                self.assertPoint(self.delays(corner, "cml2cmos_x2"), edges, load, arcs)

    def assertPoint(self, found, edges, load, arcs):
        self.assertEqual(set(found["edges"]), set(edges))
        for pin, both in edges.items():
            for edge, value in both.items():
                self.assertAlmostEqual(found["edges"][pin][edge], value, places=6)
        self.assertAlmostEqual(found["load_ff"], load, places=9)
        self.assertEqual([(pin, output) for pin, output, _ in found["arcs"]], list(arcs))
        for pin, output, delays in found["arcs"]:
            rise, fall = arcs[(pin, output)]
            self.assertAlmostEqual(delays["rise"], rise, places=6)
            self.assertAlmostEqual(delays["fall"], fall, places=6)

    def test_reference_without_the_driver(self):
        path = self.folder / "reference.lib"
        text = self.REFERENCE["tt"].read_text()
        path.write_text(text.replace("cell (cmos2cml_x1)", "cell (cmos2cml_x9)"))
        with self.assertRaisesRegex(ThruvoError, "cmos2cml_x1"):
            self.delays(TT, "cml2cmos_x2", reference=path)

    def test_reference_of_another_corner(self):
        with self.assertRaisesRegex(ThruvoError, "is at 1.08 V and 125 C, not at tt's 1.2 V and 25 C"):
            self.delays(TT, "cmos2cml_x2", reference=self.REFERENCE["ss"])

    def test_point_off_the_table(self):
        path = self.folder / "core.lib"
        text = self.CORE["tt"].read_text()
        self.assertIn('index_2 ("0.005, 0.08");', text)
        path.write_text(text.replace('index_2 ("0.005, 0.08");', 'index_2 ("0.02, 0.08");'))
        with self.assertRaisesRegex(ThruvoError, "load 0.015 lies outside 0.02 to 0.08"):
            self.delays(TT, "cmos2cml_x2", core=path)

    def test_cell_without_a_point(self):
        with self.assertRaisesRegex(ThruvoError, "cmlpair_x1 has no delay point"):
            point_delays(Libraries(), [self.REFERENCE["tt"]], [self.REFERENCE["tt"]], TT, "cmlpair_x1")


class CommittedDatasheet(unittest.TestCase):
    """doc/datasheet.rst against the one generated from the last sign-off runs and lib/."""

    def test_equals_last_runs(self):
        for run in (SIGNOFF_RUN, SIGNOFF_CORE_RUN):
            if not (run / "report.json").is_file():
                self.fail(f"no sign-off run in {run.relative_to(ROOT)}")
        with tempfile.TemporaryDirectory() as folder:
            out = Path(folder) / "datasheet.rst"
            result = run_module("thruvo", "datasheet", "--doc", str(out))
            self.assertEqual(result.returncode, 0, result.stderr)
            generated = out.read_text()
        self.assertEqual(DOC.read_text(), generated, "doc/datasheet.rst differs from the last sign-off runs; "
                         "run make datasheet")

    def test_central_part_equals_last_run(self):
        if not (SIGNOFF_RUN / "report.json").is_file():
            self.fail(f"no sign-off run in {SIGNOFF_RUN.relative_to(ROOT)}; run make signoff first")
        text = generate([(ROOT / "signoff" / "central.toml", SIGNOFF_RUN)])
        part = text[text.index("This datasheet gives the figures of the central cells"):]
        self.assertIn(part, DOC.read_text(), "the central part of doc/datasheet.rst differs from the last sign-off "
                      "run; run make datasheet")

    def test_command_without_runs(self):
        with tempfile.TemporaryDirectory() as folder:
            result = run_module("thruvo", "datasheet", "--doc", str(Path(folder) / "datasheet.rst"),
                                "--runs", str(Path(folder) / "nothing_here"))
        self.assertEqual(result.returncode, 1)
        self.assertIn("nothing_here/central not found; run make signoff first", result.stderr)

    def test_command_without_core_run(self):
        with tempfile.TemporaryDirectory() as folder:
            runs = Path(folder) / "runs"
            runs.mkdir()
            (runs / "central").symlink_to(CASE_RUN)
            result = run_module("thruvo", "datasheet", "--doc", str(Path(folder) / "datasheet.rst"),
                                "--runs", str(runs), "--config", str(CASE_CONFIG), "--config", str(CASE_CORE))
        self.assertEqual(result.returncode, 1)
        self.assertIn("runs/core not found; run signoff run signoff/core.toml first", result.stderr)


if __name__ == "__main__":
    unittest.main()
