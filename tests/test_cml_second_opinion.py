import unittest

from tests import rppd_resistance
from thruvo import sim
from thruvo.kit import ROOT, corners

CELL = "cmos2cml_x1"
FOLDER = ROOT / "build" / "sim" / "second_opinion" / CELL

# Hand and bench swing must agree within this share, which a factor of 2 leaves
BAND = 0.10

def load_size():
    """w and l of the Y load in the schematic, in um."""
    for line in sim.cell_netlist(CELL, schematic=True).read_text().splitlines():
        fields = line.split()
        if fields and fields[0].upper() == "XRY":
            params = dict(field.split("=") for field in fields if "=" in field)
            return float(params["w"].rstrip("u")), float(params["l"].rstrip("u"))
    raise AssertionError(f"no XRY in the {CELL} schematic")


def hand_resistance(res):
    """The Y load's resistance by hand, from its schematic size."""
    return rppd_resistance(res, *load_size())


class HandSwing(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        (entry,) = sim.load_benches(CELL, ["cmos2cml_x1_tran"])
        cls.figures = {}
        for name, corner in corners().items():
            rows = sim.run_bench(entry, corner, sim.cell_netlist(CELL, False), FOLDER / name, "extracted")
            cls.figures[name] = rows

    def ratios(self):
        """Each swing over the hand figure, tail current times load resistance, by corner."""
        found = {}
        for name, corner in corners().items():
            rows = self.figures[name]
            swings = [value for figure, value in rows if figure == "swing_mv"]
            tails = [value for figure, value in rows if figure == "tail_ua"]
            hand = sum(tails) / len(tails) * 1e-6 * hand_resistance(corner.res) * 1e3
            found[name] = [swing / hand for swing in swings]
        return found

    def test_swing_is_tail_times_load(self):
        for name, ratios in self.ratios().items():
            with self.subTest(corner=name):
                self.assertEqual(len(ratios), 4)
                for ratio in ratios:
                    self.assertAlmostEqual(ratio, 1.0, delta=BAND)

    def test_band_catches_a_factor_of_two(self):
        for name, ratios in self.ratios().items():
            for ratio in ratios:
                for wrong in (ratio * 2, ratio / 2):
                    self.assertGreater(abs(wrong - 1.0), BAND, msg=name)

    def test_hand_resistance_of_each_corner(self):
        # 260 and 286 Ohm per square, 3.3 um over 0.506 um, and 2 times 70 Ohm
        self.assertAlmostEqual(hand_resistance("typ"), 260 * 3.3 / 0.506 + 140, places=6)
        self.assertAlmostEqual(hand_resistance("wcs"), 286 * 3.3 / 0.506 + 140, places=6)
