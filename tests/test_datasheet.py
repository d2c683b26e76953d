import os
import shutil
import tempfile
import unittest
from pathlib import Path
from unittest import mock

from tests import Folder, run_module
from thruvo import liberty
from thruvo.characterise import KIT_LEF, LOADS_PF, SLEWS_NS
from thruvo.datasheet import (DELAY_LOAD_PF, DELAY_SLEW_NS, KIT_INVERTER, Libraries, arc_delays, figures,
                              generate, greatest_rate, greatest_swing, kit_figures, least_rate, least_swing, met,
                              read_library)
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


# The datasheet: synthetic inputs, and the committed one against the last sign-off run
CASES = ROOT / "tests" / "cases" / "datasheet"
CASE_CONFIG = CASES / "central.toml"
CASE_SWREF = CASES / "swref.toml"
CASE_RUN = CASES / "run"
SIGNOFF_RUN = ROOT / "build" / "signoff" / "central"
DOC = ROOT / "doc" / "datasheet.rst"

# Our typical Liberty, which holds no cmlpair_x1 yet

# Rows and corners of the project's configuration and its locked limits
LIBRARY = read_library()
ROWS = LIBRARY.rows
CORNERS = {corner.name: corner for corner in LIBRARY.corners}
TT, SS = CORNERS["tt"], CORNERS["ss"]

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
            generate(config, self.run)


class ValuesFile(Run):
    VALUES = "spec/values.csv"

    def test_synthetic_run_reads(self):
        self.assertIn("cmlpair_x1", generate(CASE_CONFIG, self.run))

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
            generate(CASE_CONFIG, self.folder / "nothing_here")

    def test_missing_report(self):
        (self.run / "report.json").unlink()
        self.fails("report.json not found; run make signoff first")

    def test_garbled_report(self):
        self.edit("report.json", '"verdict": "PASS",', '"verdict": "PASS"')
        self.fails("report.json does not parse")

    def test_run_of_another_configuration(self):
        self.edit("report.json", '"name": "central"', '"name": "core"')
        self.fails("is a run of core, not of central")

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
        self.assertEqual(generate(CASE_CONFIG, CASE_RUN), (CASES / "two_cells.rst").read_text())

    def test_swref_section(self):
        text = generate(CASE_SWREF, CASE_RUN)
        self.assertEqual(text[text.index("cmlbias\n-------\n"):], (CASES / "swref_section.rst").read_text())

    def test_same_twice(self):
        self.assertEqual(generate(CASE_SWREF, CASE_RUN), generate(CASE_SWREF, CASE_RUN))


class CommittedDatasheet(unittest.TestCase):
    """doc/datasheet.rst against the one generated from the last sign-off run and lib/."""

    def test_equals_last_run(self):
        if not (SIGNOFF_RUN / "report.json").is_file():
            self.fail(f"no sign-off run in {SIGNOFF_RUN.relative_to(ROOT)}; run make signoff first")
        with tempfile.TemporaryDirectory() as folder:
            out = Path(folder) / "datasheet.rst"
            result = run_module("thruvo", "datasheet", "--doc", str(out))
            self.assertEqual(result.returncode, 0, result.stderr)
            generated = out.read_text()
        self.assertEqual(DOC.read_text(), generated, "doc/datasheet.rst differs from the last sign-off run; "
                         "run make datasheet")

    def test_command_without_run(self):
        with tempfile.TemporaryDirectory() as folder:
            result = run_module("thruvo", "datasheet", "--doc", str(Path(folder) / "datasheet.rst"),
                                "--run", str(Path(folder) / "nothing_here"))
        self.assertEqual(result.returncode, 1)
        self.assertIn("not found; run make signoff first", result.stderr)


if __name__ == "__main__":
    unittest.main()
