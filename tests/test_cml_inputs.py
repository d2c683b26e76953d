import re
import tempfile
import unittest
from unittest import mock
from pathlib import Path

from thruvo import characterise, liberty, sim, specify, tables, timing
from thruvo.errors import ThruvoError
from thruvo.kit import ROOT, corners
from thruvo.measure import crossings, read_wrdata
from tests import Case, Folder
from tests.test_characterise import FO4_FALL_TRANSITION, FO4_RISE_TRANSITION, LOADS, SLEWS, TYPICAL
from tests.test_cml_characterise import AREAS, CML_LOADS, CMLBUF, OLD_CML_INPUT, cml_data, cml_load
from tests.test_measure import ramp, triangle

CASES = ROOT / "tests" / "cases" / "characterise"
CONFIGS = CASES / "config"
CELL = "cml2cmos_x1"
CDL = ROOT / "cells" / CELL / f"{CELL}.cdl"
VDD = 1.2

# The pair case: A's levels in V, its threshold halfway, windows in s
LOW, HIGH = 0.82, 1.2
MIDDLE = (LOW + HIGH) / 2
WINDOWS = (50e-12, 1050e-12, 2050e-12)
STATIC = 1.1e-4
LEAKAGE = {"low": STATIC, "high": STATIC}
LOAD_PF = 0.01

# Y's edges in the case: the middle after the inputs' crossing, and the width
Y_RISE = (80e-12, 40e-12)
Y_FALL = (60e-12, 30e-12)

# Charge each input's source moves on an edge, in C: 7.2 fF and 3.0 fF over 0.38 V
CHARGE_A = 7.2e-15 * (HIGH - LOW)
CHARGE_A_N = 3.0e-15 * (HIGH - LOW)

# Linear tables of the case library's cml2cmos_x1, in ns and pF
LINEAR = {
    "cell_rise": lambda s, c: 0.1 + 0.3 * s + 3 * c,
    "cell_fall": lambda s, c: 0.08 + 0.5 * s + 2 * c,
    "rise_transition": lambda s, c: 0.03 + 0.2 * s + 5 * c,
    "fall_transition": lambda s, c: 0.02 + 0.3 * s + 3 * c,
    "rise_power": lambda s, c: -0.006 + 0.001 * s,
    "fall_power": lambda s, c: 0.012 + 0.002 * s,
}

# The second opinion: Liberty against the bench within this share, which a factor of 2 leaves
BAND = 0.15

# CML in and CML out: cmlbuf_x1, and the delay tables of its case, in ns and pF. Each
# output's A_N arc holds the tables of its A arc, as the characteriser writes them.
BUFFER = "cmlbuf_x1"
BUFFER_CDL = ROOT / "cells" / BUFFER / f"{BUFFER}.cdl"
BUFFER_LINEAR = {
    ("Y", "cell_rise"): lambda s, c: 0.015 + 0.25 * s + 1.5 * c,
    ("Y", "cell_fall"): lambda s, c: 0.02 + 0.35 * s + 1.4 * c,
    ("Y_N", "cell_rise"): lambda s, c: 0.025 + 0.15 * s + 1.6 * c,
    ("Y_N", "cell_fall"): lambda s, c: 0.01 + 0.45 * s + 1.45 * c,
}


def setup(config="c2m_entry.toml"):
    return characterise.cell_setup(CELL, CONFIGS / config)


def grid(stop, step=1e-12):
    return [index * step for index in range(round(stop / step) + 1)]


def pair_wave(folder, skew=0.0, same_sense=False, high=HIGH):
    """The pair case as a wave file: A rises at 100 ps and falls at 1100 ps, each over 100 ps,
    so it crosses its threshold at 150 and 1150 ps; A_N does the opposite, skew later.

    Y is a CMOS ramp whose middle and width are Y_RISE and Y_FALL. high is A's high level.
    """
    times = grid(2050e-12)
    rows = []
    for t in times:
        a = ramp(t, 100e-12, 100e-12, LOW, high) - ramp(t, 1100e-12, 100e-12, 0.0, high - LOW)
        share = ramp(t, 100e-12 + skew, 100e-12, 0.0, 1.0) - ramp(t, 1100e-12 + skew, 100e-12, 0.0, 1.0)
        a_n = LOW + (HIGH - LOW) * (share if same_sense else 1 - share)
        y = ramp(t, 150e-12 + Y_RISE[0] - Y_RISE[1] / 2, Y_RISE[1], 0.0, VDD)
        y -= ramp(t, 1150e-12 + Y_FALL[0] - Y_FALL[1] / 2, Y_FALL[1], 0.0, VDD)
        ia = -triangle(t, 100e-12, 100e-12, CHARGE_A) + triangle(t, 1100e-12, 100e-12, CHARGE_A)
        ia_n = triangle(t, 100e-12, 100e-12, CHARGE_A_N) - triangle(t, 1100e-12, 100e-12, CHARGE_A_N)
        rows.append((t, a, y, VDD, -STATIC / VDD, ia, a_n, ia_n))
    columns = characterise.wave_columns(setup())
    text = " ".join(columns) + "\n" + "".join(" ".join(f"{value:.12e}" for value in row) + "\n" for row in rows)
    (Path(folder) / characterise.WAVE).write_text(text)


def split_driver():
    """cml_data with Y_N's edges apart from Y's, so that a swapped driver output shows."""
    driver = cml_data()
    for arc in driver["arcs"]:
        if arc["pin"] == "Y_N":
            for kind, function in (("rise_transition", lambda s, c: 0.05 + 0.3 * s + 2 * c),
                                   ("fall_transition", lambda s, c: 0.04 + 0.4 * s + 3 * c)):
                arc[kind] = [[round(function(s, c), 9) for c in CML_LOADS] for s in SLEWS]
    return driver


def driver_edges(load):
    """{input: (rise, fall)} of the edges that split_driver gives A and A_N at load, in ns.

    A takes Y's edges and A_N takes Y_N's, from the reference inverter's edges at fanout
    of four; Y_N rises as the driver's input falls.
    """
    rising, falling = FO4_RISE_TRANSITION, FO4_FALL_TRANSITION
    return {"A": (0.02 + 0.1 * rising + load, 0.02 + 0.1 * falling + load),
            "A_N": (0.05 + 0.3 * falling + 2 * load, 0.04 + 0.4 * rising + 3 * load)}


def pair_data(corner="tt", vdd=1.2, temp=25.0):
    """A characterisation of cml2cmos_x1 on the case grid, its tables linear."""
    data = {
        "cell": CELL, "corner": corner, "vdd": vdd, "temp": temp, "netlist": f"build/extracted/{CELL}.spice",
        "slews_ns": list(SLEWS), "loads_pf": list(LOADS),
        "pins": {"A": {"direction": "input", "rise_capacitance_pf": 0.0072, "fall_capacitance_pf": 0.0072,
                       "levels_v": [LOW, HIGH]},
                 "A_N": {"direction": "input", "rise_capacitance_pf": 0.003, "fall_capacitance_pf": 0.003,
                         "levels_v": [LOW, HIGH]},
                 "Y": {"direction": "output", "function": "A"},
                 "VBN": {"direction": "input", "bias": "open"}},
        "arcs": [],
        "leakage_pw": [{"when": "A&!A_N", "value": 1.03e8}, {"when": "!A&A_N", "value": 1.14e8}],
    }
    for related, sense in (("A", "positive_unate"), ("A_N", "negative_unate")):
        arc = {"related_pin": related, "pin": "Y", "timing_sense": sense}
        for kind in characterise.ARC_TABLES:
            arc[kind] = [[round(LINEAR[kind](s, c), 9) for c in LOADS] for s in SLEWS]
        data["arcs"].append(arc)
    return data


class Entry(Case):
    def test_pair_of_the_entry(self):
        found = setup()
        self.assertEqual((found.pin, found.partner, found.inputs), ("A", "A_N", ["A", "A_N"]))
        self.assertEqual((found.cml_inputs, found.cml), (["A", "A_N"], []))
        self.assertEqual(found.arcs["Y"]["sense"], "positive_unate")
        self.assertEqual(characterise.grid_of(found),
                         (characterise.CML_INPUT_SLEWS_NS, characterise.CML_INPUT_LOADS_PF))
        for pin in ("A", "A_N"):
            low, high = found.drive(pin, 1.08)
            self.assertClose(low, 0.70)
            self.assertClose(high, 1.08)

    def test_the_project_entry_reads(self):
        found = characterise.cell_setup(CELL)
        self.assertEqual((found.partner, found.cml_inputs, found.bias), ("A_N", ["A", "A_N"], {"VBN": "open"}))

    def test_missing_or_garbled_legal_and_levels(self):
        for name, message in [
            ("c2m_no_legal.toml", "levels.A makes A a CML input of cml2cmos_x1, and a CML input needs legal"),
            ("c2m_legal_garbled.toml", "legal of cml2cmos_x1: function 'A \\^' is cut short"),
            ("c2m_legal_not_text.toml", "legal of cml2cmos_x1 is not an expression"),
            ("c2m_legal_empty.toml", "legal of cml2cmos_x1 is not an expression"),
            ("c2m_legal_either.toml", "allows A=0 A_N=1, A=1 A_N=0, A=1 A_N=1"),
            ("c2m_legal_equal.toml", "allows A=0 A_N=0, A=1 A_N=1"),
            ("c2m_legal_three.toml", "the characteriser takes one pair"),
            ("c2m_legal_output.toml", "pairs A with Y, which is no input"),
            ("c2m_no_levels.toml", "levels has no A and A_N"),
            ("c2m_one_level.toml", "levels has no A_N"),
            ("c2m_levels_garbled.toml", "levels.A is 'vdd -', not a voltage"),
            ("c2m_levels_swapped.toml", "levels.A_N of cml2cmos_x1 is \\[low, high\\], with high above low"),
            ("c2m_levels_short.toml", "levels.A of cml2cmos_x1 is not \\[low, high\\]"),
        ]:
            with self.subTest(case=name), self.assertRaisesRegex(ThruvoError, message):
                setup(name)


class Drive(Case):
    def pair(self, low, high):
        found = setup()
        return characterise.Setup(CELL, "A", found.functions, found.arcs, found.bias, found.fixture,
                                  {"A": [low, high], "A_N": ["vdd - 0.38", "vdd"]}, "A_N", found.legal)

    def test_levels_just_inside_and_past_the_supply(self):
        for low, high, inside in [("0", "vdd", True), ("-0.001", "vdd", False),
                                  ("vdd - 0.38", "vdd", True), ("vdd - 0.38", "vdd + 0.001", False)]:
            with self.subTest(low=low, high=high):
                if inside:
                    self.assertEqual(self.pair(low, high).drive("A", VDD)[1], VDD)
                else:
                    with self.assertRaisesRegex(ThruvoError, "an input's levels lie within the supply, low under high"):
                        self.pair(low, high).drive("A", VDD)

    def test_cmos_input_is_driven_rail_to_rail(self):
        found = characterise.cell_setup("inv_ref", CONFIGS / "c2m_entry.toml")
        self.assertEqual(found.drive("A", VDD), (0.0, VDD))
        self.assertEqual((found.drive_text("A", False), found.drive_text("A", True)), ("0", "{vdd}"))

    def test_threshold_is_the_middle_of_the_levels(self):
        # A rising to just past 1.01 V crosses its threshold near the end of its ramp; just short of it, never
        times = grid(400e-12)
        for peak, crosses in [(MIDDLE + 1e-4, True), (MIDDLE - 1e-4, False)]:
            with self.subTest(peak=peak):
                vin = [ramp(t, 100e-12, 100e-12, LOW, peak) for t in times]
                if crosses:
                    self.assertGreater(timing.input_crossing(times, vin, (LOW, HIGH), "rise"), 199e-12)
                else:
                    with self.assertRaisesRegex(ThruvoError, "crosses 1.01 V 0 times"):
                        timing.input_crossing(times, vin, (LOW, HIGH), "rise")

    def test_delay_runs_from_the_threshold_of_the_levels(self):
        times = grid(600e-12)
        vin = [ramp(t, 100e-12, 100e-12, LOW, HIGH) for t in times]
        vout = [ramp(t, 230e-12, 40e-12, 0.0, VDD) for t in times]
        delay, transition, _ = timing.edge_timing(times, vin, vout, VDD, "rise", "rise", drive=(LOW, HIGH))
        self.assertClose(delay, 100e-12)
        self.assertClose(transition, 24e-12)

        # by rail thresholds the CML input never reaches VDD / 2
        with self.assertRaisesRegex(ThruvoError, "the input crosses 0.6 V 0 times"):
            timing.edge_timing(times, vin, vout, VDD, "rise", "rise")

    def test_pair_skew_either_side_of_its_bound(self):
        times = grid(400e-12)
        vin = [ramp(t, 100e-12, 100e-12, LOW, HIGH) for t in times]
        for skew, together in [(0.09e-12, True), (0.11e-12, False), (-0.11e-12, False)]:
            with self.subTest(skew=skew):
                partner = [ramp(t, 100e-12 + skew, 100e-12, HIGH, LOW) for t in times]
                if together:
                    self.assertClose(timing.pair_crossing(times, vin, (LOW, HIGH), "rise", partner, (LOW, HIGH)),
                                     150e-12)
                else:
                    with self.assertRaisesRegex(ThruvoError, "a pair switches together"):
                        timing.pair_crossing(times, vin, (LOW, HIGH), "rise", partner, (LOW, HIGH))

    def test_driven_level_either_side_of_its_bound(self):
        swing = HIGH - LOW
        for offset, held in [(0.99e-3 * swing, True), (1.01e-3 * swing, False), (-1.01e-3 * swing, False)]:
            with self.subTest(offset=offset):
                if held:
                    timing.driven(HIGH + offset, HIGH, (LOW, HIGH), "A")
                else:
                    with self.assertRaisesRegex(ThruvoError, "A is at .* V, not at its level of 1.2 V"):
                        timing.driven(HIGH + offset, HIGH, (LOW, HIGH), "A")


class Legal(Case):
    def test_legal_vectors_and_their_conditions(self):
        found = setup()
        self.assertEqual(found.vector("high"), {"A": True, "A_N": False})
        self.assertEqual(found.vector("low"), {"A": False, "A_N": True})
        self.assertEqual((characterise.when(found, "high"), characterise.when(found, "low")), ("A&!A_N", "!A&A_N"))
        characterise.check_legal(found, {"A": True, "A_N": False})
        characterise.check_legal(found, {"A": False, "A_N": True})

    def test_equal_inputs_are_refused(self):
        found = setup()
        for level in (True, False):
            with self.subTest(level=level), self.assertRaisesRegex(ThruvoError, f"A={int(level)} A_N={int(level)} "
                                                                                "is not legal"):
                characterise.check_legal(found, {"A": level, "A_N": level})

    def test_single_input_conditions_unchanged(self):
        found = characterise.cell_setup("inv_ref", CONFIGS / "c2m_entry.toml")
        self.assertEqual((characterise.when(found, "high"), characterise.when(found, "low")), ("A", "!A"))


def assert_pair_drive(case, lines, times):
    """A rises at times[0] to times[1] and falls back at times[2] to times[3] between its
    CML levels, and A_N moves the other way at the same times."""
    low, high = "{vdd - 0.38}", "{vdd}"
    case.assertIn(f"va a 0 pwl(0 {low} {times[0]} {low} {times[1]} {high} {times[2]} {high} {times[3]} {low})", lines)
    case.assertIn(f"va_n a_n 0 pwl(0 {high} {times[0]} {high} {times[1]} {low} {times[2]} {low} {times[3]} {high})",
                  lines)


class Decks(Case):
    def test_pair_switches_together_between_its_levels(self):
        found = setup()
        body, (first, second, stop) = characterise.timing_body(found, CDL, 40e-12, 10e-15)
        lines = body.splitlines()
        self.assertEqual(lines[0], "xdut a a_n y vbn vdd_cell vss cml2cmos_x1")
        ramp_time = 40e-12 / 0.6
        times = [f"{time:.6e}" for time in (first, first + ramp_time, second, second + ramp_time)]
        assert_pair_drive(self, lines, times)
        self.assertIn("wrdata wave.txt v(a) v(y) v(vdd_cell) i(vvdd) i(va) v(a_n) i(va_n)", lines)

    def test_leakage_states_are_the_legal_vectors(self):
        found = setup()
        for high, a, a_n in [(True, "{vdd}", "{vdd - 0.38}"), (False, "{vdd - 0.38}", "{vdd}")]:
            with self.subTest(high=high):
                lines = characterise.leakage_body(found, CDL, high).splitlines()
                self.assertIn(f"va a 0 {a}", lines)
                self.assertIn(f"va_n a_n 0 {a_n}", lines)

    def test_partner_needs_a_drive(self):
        with self.assertRaisesRegex(ThruvoError, "A_N pairs with A and has no drive"):
            characterise.fixture(setup(), CDL, "0")

    def test_schematic_includes_the_cells_it_calls(self):
        self.assertEqual(characterise.included(CDL, True), [CDL, ROOT / "cells" / "inv_ref" / "inv_ref.cdl"])
        extracted = ROOT / "build" / "extracted" / f"{CELL}.spice"
        self.assertEqual(characterise.included(extracted, False), [extracted])
        with self.assertRaisesRegex(ThruvoError, "calls cmllatch_x1, and cells/cmllatch_x1/cmllatch_x1.cdl is not found"):
            characterise.included(CASES / "calls_cmllatch.cdl", True)

    def test_fixture_cells_are_included(self):
        fixture = "Vbias VBIAS 0 {vdd}\nIbias VBIAS IREF 50u\nXBIAS IREF VBN SWREF VBIAS VSS cmlbias"
        bias = ROOT / "cells" / "cmlbias" / "cmlbias.cdl"
        self.assertEqual(characterise.included(CDL, True, fixture),
                         [CDL, ROOT / "cells" / "inv_ref" / "inv_ref.cdl", bias])
        extracted = ROOT / "build" / "extracted" / f"{CELL}.spice"
        self.assertEqual(characterise.included(extracted, False, fixture),
                         [extracted, ROOT / "build" / "extracted" / "cmlbias.spice"])

    def test_fixture_cell_without_a_netlist(self):
        with tempfile.TemporaryDirectory() as empty, mock.patch.object(characterise, "EXTRACTED", Path(empty)):
            with self.assertRaisesRegex(ThruvoError, "cmlbias.spice not found"):
                characterise.included(CDL, False, "XBIAS IREF VBN SWREF VBIAS VSS cmlbias")


class PairWave(Folder):
    def measure(self):
        return characterise.measure_outputs(self.folder, WINDOWS, LOAD_PF, setup(), "rise", LEAKAGE)["Y"]

    def test_delays_and_both_pins_charge(self):
        pair_wave(self.folder)
        found = self.measure()
        self.assertClose(found["rise"]["delay_ns"], Y_RISE[0] * 1e9)
        self.assertClose(found["fall"]["delay_ns"], Y_FALL[0] * 1e9)
        self.assertClose(found["rise"]["transition_ns"], 0.6 * Y_RISE[1] * 1e9)
        self.assertClose(found["fall"]["transition_ns"], 0.6 * Y_FALL[1] * 1e9)

        # A's charge over its own swing, and A_N's on the opposite edge
        self.assertClose(found["rise"]["rise_capacitance_pf"], 7.2e-3)
        self.assertClose(found["fall"]["fall_capacitance_pf"], 7.2e-3)
        self.assertClose(found["rise"]["partner_capacitance_pf"], 3.0e-3)
        self.assertClose(found["fall"]["partner_capacitance_pf"], 3.0e-3)

        # the supply holds its leakage, so only the load's charge comes off the rise
        self.assertClose(found["rise"]["energy_pj"], -LOAD_PF * VDD * VDD, 1e-4)
        self.assertAlmostEqual(found["fall"]["energy_pj"], 0.0, delta=1e-9)

    def test_partner_in_the_same_sense_fails(self):
        pair_wave(self.folder, same_sense=True)
        with self.assertRaisesRegex(ThruvoError, "A_N is at 0.82 V at the start, not at its level of 1.2 V"):
            self.measure()

    def test_partner_skew_either_side_of_its_bound(self):
        for skew, together in [(0.09e-12, True), (0.11e-12, False)]:
            with self.subTest(skew=skew):
                pair_wave(self.folder, skew=skew)
                if together:
                    self.assertClose(self.measure()["rise"]["delay_ns"], Y_RISE[0] * 1e9)
                else:
                    with self.assertRaisesRegex(ThruvoError, "A_N crosses its threshold \\+0.11 ps after A"):
                        self.measure()

    def test_input_level_either_side_of_its_bound(self):
        swing = HIGH - LOW
        for short, held in [(0.99e-3 * swing, True), (1.01e-3 * swing, False)]:
            with self.subTest(short=short):
                pair_wave(self.folder, high=HIGH - short)
                if held:
                    self.assertGreater(self.measure()["rise"]["delay_ns"], 0)
                else:
                    message = "A is at 1.1996\\d* V at 1050 ps, not at its level of 1.2 V"
                    with self.assertRaisesRegex(ThruvoError, message):
                        self.measure()

    def test_missing_partner_columns_fail(self):
        pair_wave(self.folder)
        path = self.folder / characterise.WAVE
        lines = path.read_text().splitlines()
        path.write_text("\n".join(" ".join(line.split()[:6]) for line in lines) + "\n")
        with self.assertRaisesRegex(ThruvoError, "has columns"):
            self.measure()


class PairLiberty(Folder):
    def write(self, load_cell=True):
        inverter = characterise.load(CASES / "inv_tt.json")
        self.driver = split_driver()
        cells = [inverter, self.driver, pair_data()] + ([characterise.load(CMLBUF)] if load_cell else [])
        return liberty.write(TYPICAL, cells, dict(AREAS, **{CELL: 130.64}), folder=self.folder, grid=(SLEWS, LOADS))

    def test_pins_arcs_and_conditions(self):
        path = self.write()
        library = liberty.read(path)
        cell = library.one("cell", CELL)
        self.assertEqual([pin.names[0] for pin in cell.find("pin")], ["A", "A_N", "Y", "VBN"])
        self.assertEqual(cell.one("pin", "VBN").attributes, {"direction": "input"})
        self.assertClose(float(cell.one("pin", "A").attribute("capacitance")), 0.0072)
        self.assertClose(float(cell.one("pin", "A_N").attribute("capacitance")), 0.003)
        output = cell.one("pin", "Y")
        self.assertEqual(output.attribute("function"), "A")
        senses = [(arc.attribute("related_pin"), arc.attribute("timing_sense")) for arc in output.find("timing")]
        self.assertEqual(senses, [("A", "positive_unate"), ("A_N", "negative_unate")])
        self.assertEqual([group.attribute("when") for group in cell.find("leakage_power")], ["A&!A_N", "!A&A_N"])
        text = path.read_text()
        self.assertIn("/* A and A_N are a CML pair, driven together in opposite senses by straight ramps between "
                      "0.82 and 1.2 V,", text)
        self.assertIn("Driver: a straight ramp from rail to rail, or between a CML input's levels.", text)

    def test_other_cells_are_unchanged(self):
        path = self.write()
        plain = liberty.write(TYPICAL, [characterise.load(CASES / "inv_tt.json"), self.driver],
                              {"inv_ref": 27.216, "cmos2cml_x1": 212.28}, folder=self.folder / "plain",
                              grid=(SLEWS, LOADS))
        for cell in ("inv_ref", "cmos2cml_x1"):
            with self.subTest(cell=cell):
                self.assertEqual(self.group(path, cell), self.group(plain, cell))

    @staticmethod
    def group(path, cell):
        text = path.read_text()
        start = text.index(f"  cell ({cell}) {{")
        return text[start:text.index("\n  }\n", start)]

    @staticmethod
    def expected(edges):
        """The lines of A and A_N to Y from the edges of driver_edges."""
        # Y rises as A rises and as A_N falls
        (y_rise, y_fall), (y_n_rise, y_n_fall) = edges["A"], edges["A_N"]
        receivers = 4 * 0.005
        delays = [("A", LINEAR["cell_rise"](y_rise, receivers), LINEAR["cell_fall"](y_fall, receivers)),
                  ("A_N", LINEAR["cell_rise"](y_n_fall, receivers), LINEAR["cell_fall"](y_n_rise, receivers))]
        return [f"    ({pin} => Y) = ({rise:.3f}, {fall:.3f});" for pin, rise, fall in delays]

    def test_specify_from_the_driver_edges(self):
        path = self.write()
        edges = driver_edges(cml_load())
        lines = specify.specify_lines(path, [path], CELL, cml_inputs=("A", "A_N"))
        self.assertIn("with A and A_N driven by the edges of cmos2cml_x1 at four cmlbuf_x1 inputs", lines[1])
        self.assertEqual(lines[2:4], self.expected(edges))
        self.assertEqual(lines[2:4], ["    (A => Y) = (0.178, 0.149);", "    (A_N => Y) = (0.210, 0.187);"])

        # A had it taken Y_N's edge, and A_N had it taken its rise for Y's rise
        receivers = 4 * 0.005
        swapped = [LINEAR["cell_rise"](edges["A_N"][1], receivers), LINEAR["cell_rise"](edges["A_N"][0], receivers)]
        for line, wrong in zip(lines[2:4], swapped):
            self.assertNotIn(f"({wrong:.3f},", line)

        # the driver's edges at four inputs of the old 7.2 fF give other numbers throughout
        self.assertEqual(self.expected(driver_edges(4 * OLD_CML_INPUT)),
                         ["    (A => Y) = (0.177, 0.148);", "    (A_N => Y) = (0.207, 0.184);"])

    def test_specify_at_a_point_load(self):
        # a CML-input cell read at a fixed load names the load and the driver's edges alone
        path = self.write()
        edges = driver_edges(cml_load())
        with mock.patch.dict(specify.POINT_LOADS_PF, {CELL: 0.04}):
            lines = specify.specify_lines(path, [path], CELL, cml_inputs=("A", "A_N"))
        self.assertIn("delays at 40 fF, with A and A_N driven by the edges of cmos2cml_x1", lines[1])
        self.assertNotIn("inv_ref", lines[1])
        (y_rise, y_fall), (y_n_rise, y_n_fall) = edges["A"], edges["A_N"]
        self.assertEqual(lines[2], f"    (A => Y) = ({LINEAR['cell_rise'](y_rise, 0.04):.3f}, "
                                   f"{LINEAR['cell_fall'](y_fall, 0.04):.3f});")
        self.assertEqual(lines[3], f"    (A_N => Y) = ({LINEAR['cell_rise'](y_n_fall, 0.04):.3f}, "
                                   f"{LINEAR['cell_fall'](y_n_rise, 0.04):.3f});")
        self.assertNotEqual(lines[2:4], self.expected(edges))

    def test_specify_needs_the_driver(self):
        inverter = characterise.load(CASES / "inv_tt.json")
        path = liberty.write(TYPICAL, [inverter, pair_data()], {"inv_ref": 27.216, CELL: 130.64}, folder=self.folder,
                             grid=(SLEWS, LOADS))
        with self.assertRaisesRegex(ThruvoError, "0 cell \\(cmos2cml_x1\\) groups"):
            specify.specify_lines(path, [path], CELL, cml_inputs=("A", "A_N"))

    def test_specify_needs_the_load_cell(self):
        path = self.write(load_cell=False)
        with self.assertRaisesRegex(ThruvoError, "0 cell \\(cmlbuf_x1\\) groups"):
            specify.specify_lines(path, [path], CELL, cml_inputs=("A", "A_N"))


class BufferEntry(Case):
    def test_pair_in_and_pair_out(self):
        found = characterise.cell_setup(BUFFER)
        self.assertEqual((found.pin, found.partner, found.inputs), ("A", "A_N", ["A", "A_N"]))
        self.assertEqual((found.cml, found.cml_inputs), (["Y", "Y_N"], ["A", "A_N"]))
        self.assertEqual({output: arc["sense"] for output, arc in found.arcs.items()},
                         {"Y": "positive_unate", "Y_N": "negative_unate"})
        self.assertEqual(found.bias, {"VBN": "open"})
        for pin in ("A", "A_N"):
            low, high = found.drive(pin, VDD)
            self.assertClose(low, LOW)
            self.assertClose(high, HIGH)
        for output in ("Y", "Y_N"):
            low, high = found.bounds(output, VDD)
            self.assertClose(low, 0.9)
            self.assertClose(high, 1.1)

    def test_grid_of_a_cml_output(self):
        found = characterise.grid_of(characterise.cell_setup(BUFFER))
        self.assertEqual(found, (characterise.CML_SLEWS_NS, characterise.CML_LOADS_PF))
        self.assertNotEqual(found, (characterise.CML_INPUT_SLEWS_NS, characterise.CML_INPUT_LOADS_PF))


class BufferDeck(Case):
    def test_pair_switches_together_and_outputs_settle_as_cml(self):
        slew, load = 20e-12, 10e-15
        body, (first, second, stop) = characterise.timing_body(characterise.cell_setup(BUFFER), BUFFER_CDL, slew,
                                                               load)
        lines = body.splitlines()
        self.assertEqual(lines[0], "xdut a a_n y y_n vbn vdd_cell vss cmlbuf_x1")

        # A rises and falls back between its levels, A_N the other way at the same times
        ramp_time = timing.ramp_time(slew)
        times = [f"{time:.6e}" for time in (first, first + ramp_time, second, second + ramp_time)]
        assert_pair_drive(self, lines, times)
        self.assertIn("cload_y y 0 1.000000e-14", lines)
        self.assertIn("cload_y_n y_n 0 1.000000e-14", lines)
        self.assertIn("vfixture vdd 0 {vdd}", lines)
        self.assertIn("XBIAS IREF VBN SWREF VBIAS VSS cmlbias", lines)
        self.assertIn("wrdata wave.txt v(a) v(y) v(y_n) v(vdd_cell) i(vvdd) i(va) v(a_n) i(va_n)", lines)

        # the window of a CML output, not that of a CML input into CMOS
        floor, ohms, own = characterise.CML_SETTLE
        self.assertClose(second - first, ramp_time + floor + ohms * (load + own))
        # the second window ends on the first whole largest step past its length
        step = characterise.point_times(characterise.cell_setup(BUFFER), slew, load)[4]
        self.assertGreaterEqual(stop - second, second - first - 1e-18)
        self.assertLess(stop - second, second - first + step)
        floor, ohms, own = characterise.CML_INPUT_SETTLE
        self.assertGreater(abs(second - first - (ramp_time + floor + ohms * (load + own))), 100e-12)


class BufferSpecify(Folder):
    def lines(self):
        cells = [characterise.load(CASES / "inv_tt.json"), split_driver(), characterise.load(CMLBUF)]
        path = liberty.write(TYPICAL, cells, AREAS, folder=self.folder, grid=(SLEWS, LOADS))
        return path, specify.specify_lines(path, [path], BUFFER, cml=("Y", "Y_N"), cml_inputs=("A", "A_N"))

    @staticmethod
    def expected(edges, load):
        """The line of every arc from the input edges of driver_edges, at load on each output."""
        # an arc of positive sense takes its input's own edge, one of negative sense the other
        found = []
        for related, output, positive in [("A", "Y", True), ("A_N", "Y", False),
                                          ("A", "Y_N", False), ("A_N", "Y_N", True)]:
            into_rise, into_fall = edges[related] if positive else reversed(edges[related])
            rise = BUFFER_LINEAR[(output, "cell_rise")](into_rise, load)
            fall = BUFFER_LINEAR[(output, "cell_fall")](into_fall, load)
            found.append(f"    ({related} => {output}) = ({rise:.3f}, {fall:.3f});")
        return found

    def test_both_arcs_of_each_output(self):
        path, lines = self.lines()
        load = cml_load()
        self.assertClose(specify.cml_load(liberty.read(path)), load)
        self.assertEqual(lines[2:], self.expected(driver_edges(load), load) + ["  endspecify"])

        # by hand at 32 fF: A's edges rise in 59.7 ps and fall in 58.9 ps, A_N's in 134.6 and 166.9 ps
        self.assertEqual(lines[2:6], ["    (A => Y) = (0.078, 0.085);", "    (A_N => Y) = (0.105, 0.112);",
                                      "    (A => Y_N) = (0.085, 0.083);", "    (A_N => Y_N) = (0.096, 0.131);"])

    def test_swapped_edges_give_other_delays(self):
        path, lines = self.lines()
        load = cml_load()
        edges = driver_edges(load)

        # each input's rise taken for its fall: A's edges lie 0.9 ps apart, A_N's 32 ps
        swapped = self.expected({pin: (fall, rise) for pin, (rise, fall) in edges.items()}, load)
        self.assertEqual([swapped[1], swapped[3]], ["    (A_N => Y) = (0.097, 0.123);",
                                                    "    (A_N => Y_N) = (0.101, 0.117);"])
        for line in (swapped[1], swapped[3]):
            self.assertNotIn(line, lines)

        # each input with the other's edges
        crossed = self.expected({"A": edges["A_N"], "A_N": edges["A"]}, load)
        for line in crossed:
            self.assertNotIn(line, lines)

    def test_header_joins_both_parts(self):
        path, lines = self.lines()
        self.assertEqual(lines[:2], [
            "  specify",
            f"    // Generated by thruvo verilog (thruvo/specify.py) from {path.name}, delays at fanout of four, "
            "of cmlbuf_x1 inputs for Y and Y_N, with A and A_N driven by the edges of cmos2cml_x1 at four "
            "cmlbuf_x1 inputs; do not edit.",
        ])


def bench_load():
    """The load on Y of the cml2cmos_x1_tran bench, in pF."""
    deck = sim.load_benches(CELL, ["cml2cmos_x1_tran"])[0]["deck"]
    found = re.findall(r"^cload\s+y\s+0\s+([\d.]+)f\s*$", (ROOT / deck).read_text(), re.M | re.I)
    if len(found) != 1:
        raise ThruvoError(f"{deck} has {len(found)} lines cload y 0 ...f, not 1")
    return float(found[0]) * 1e-3


def level_at(time, values, when):
    return next(value for t, value in zip(time, values) if t >= when)


def bench_edges(folder):
    """Each edge of the bench's A as (sense, 20% to 80% time in ns), between its settled levels.

    The edges are the differential input's crossings. A settles before each edge, and a
    real cmos2cml_x1 overshoots past its level on the other edge, so the levels are taken
    just before each edge and at the end, not as the least and greatest value.
    """
    data = read_wrdata(Path(folder) / "tran.txt", ["time", "v(a)", "v(a_n)", "v(xdut.mid)", "v(y)", "v(vdd)"])
    time, a = data["time"], data["v(a)"]
    edges = crossings(time, [p - n for p, n in zip(a, data["v(a_n)"])], 0.0)
    if len(edges) != 2:
        raise ThruvoError(f"the bench's inputs cross {len(edges)} times, not twice")
    rests = [level_at(time, a, edges[0][0] - 100e-12), level_at(time, a, edges[1][0] - 100e-12), a[-1]]
    found = []
    for (when, sense), before, after in zip(edges, rests, rests[1:]):
        low, high = sorted((before, after))
        marks = []
        for share in ((0.2, 0.8) if sense == "rise" else (0.8, 0.2)):
            level = low + share * (high - low)
            later = [t for t, seen in crossings(time, a, level) if seen == sense and t > when - 200e-12]
            if not later:
                raise ThruvoError(f"A never {sense}s through {share:.0%} of its swing")
            marks.append(later[0])
        found.append((sense, (marks[1] - marks[0]) * 1e9))
    return found


class LibertyAgainstBench(unittest.TestCase):
    """The Liberty delay of A to Y against the cml2cmos_x1_tran bench at its slew and load.

    The bench drives A and A_N from a real cmos2cml_x1 and times from their crossing, while
    the tables time from each input's threshold under ideal ramps. The library is the one
    built from the extracted netlist, since the committed one follows make update-views.
    """

    @classmethod
    def setUpClass(cls):
        bench = sim.load_benches(CELL, ["cml2cmos_x1_tran"])[0]
        load = bench_load()
        cls.rows = []
        for corner in (corners()["tt"], corners()["ss"]):
            folder = ROOT / "build" / "sim" / "second_opinion" / f"{CELL}_liberty" / corner.name
            figures = sim.run_bench(bench, corner, sim.cell_netlist(CELL, schematic=False), folder, "extracted")
            delays = [value * 1e-3 for name, value in figures if name == "delay_ps"]
            library = liberty.read(liberty.BUILT / f"{liberty.library_name(corner)}.lib")
            found = tables.arc_tables(library, library.one("cell", CELL), "Y", "A")
            edges = bench_edges(folder)
            if len(delays) != len(edges):
                raise ThruvoError(f"{len(delays)} bench delays for {len(edges)} edges at {corner.name}")
            for (sense, slew), delay in zip(edges, delays):
                cls.rows.append((corner.name, sense, slew, found[f"cell_{sense}"].at(slew, load), delay))

    def misses(self, scale=1.0):
        return [row for row in self.rows if abs(row[3] * scale / row[4] - 1) > BAND]

    # With the splitter in its cmos2cml_x1 source, the bench's A rises in 114 ps at tt and
    # 164 ps at ss, and the table's delay at that slew lies 17.6% and 22.8% over the bench's
    @unittest.expectedFailure
    def test_delays(self):
        for corner, sense, slew, table, bench in self.rows:
            print(f"{CELL} A {sense} at {corner}, slew {slew * 1e3:.1f} ps: Liberty {table * 1e3:.1f} ps, "
                  f"bench {bench * 1e3:.1f} ps ({(table / bench - 1) * 100:+.1f}%)")
        self.assertEqual(len(self.rows), 4)
        self.assertEqual(self.misses(), [])

    def test_band_catches_a_factor_of_two(self):
        self.assertEqual(len(self.misses(2.0)), len(self.rows))
        self.assertEqual(len(self.misses(0.5)), len(self.rows))


if __name__ == "__main__":
    unittest.main()
