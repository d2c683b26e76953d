import tempfile
import unittest
from pathlib import Path

from tests import run_module
from thruvo import liberty
from thruvo.datasheet import figures
from thruvo.errors import ThruvoError
from thruvo.kit import Corner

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


if __name__ == "__main__":
    unittest.main()
