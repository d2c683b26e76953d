import shutil
import tempfile
import unittest
from pathlib import Path

import klayout.db as db

from thruvo.drc import abutments, run_deck, violations
from thruvo.errors import ThruvoError
from thruvo.kit import ROOT

CASES = ROOT / "tests" / "cases"
BUILT = ROOT / "build" / "gds" / "inv_ref.gds"


def inset_nwell(source, target, inset_um):
    """inv_ref with every NWell shape cut back from both sides (design review R5)."""
    layout = db.Layout()
    layout.read(str(source))
    top = layout.cell("inv_ref")
    top.flatten(True)
    nwell = layout.layer(31, 0)
    region = db.Region(top.shapes(nwell)).merged()
    width = top.bbox().width()
    inset = round(inset_um / layout.dbu)
    kept = region & db.Region(db.Box(inset, -10**6, width - inset, 10**6))
    top.shapes(nwell).clear()
    top.shapes(nwell).insert(kept)
    layout.write(str(target))


class ReportTest(unittest.TestCase):
    def test_counts_by_rule(self):
        self.assertEqual(violations(CASES / "drc_two_rules.lyrdb"), {"NW.b": 2, "M1.b": 1})

    def test_clean_report(self):
        self.assertEqual(violations(CASES / "drc_clean.lyrdb"), {})

    def test_missing_report_fails(self):
        with self.assertRaises(ThruvoError):
            violations(CASES / "drc_nothing_here.lyrdb")

    def test_truncated_report_fails(self):
        with self.assertRaises(ThruvoError):
            violations(CASES / "drc_truncated.lyrdb")

    def test_report_without_items_fails(self):
        with self.assertRaisesRegex(ThruvoError, "no items section"):
            violations(CASES / "drc_no_items.lyrdb")


class PairsTest(unittest.TestCase):
    def test_every_ordered_pair_and_mirror(self):
        pairs = abutments(["a", "b"])
        self.assertEqual(len(pairs), 12)
        self.assertIn(("b", False, "a", True), pairs)
        self.assertIn(("a", True, "b", False), pairs)


class AbutmentTest(unittest.TestCase):
    """NW.b across the junction: 0.62 um between two cells' n-wells is legal, 0.61 um is not."""

    @classmethod
    def setUpClass(cls):
        if not BUILT.is_file():
            raise AssertionError("no build/gds/inv_ref.gds; run make build first")

    def nwell_spacing_faults(self, inset_um):
        with tempfile.TemporaryDirectory(dir=ROOT / "build") as folder:
            folder = Path(folder)
            inset_nwell(BUILT, folder / "inv_ref.gds", inset_um)
            counts, _ = run_deck(["inv_ref"], gds_folder=folder, folder=folder / "run", tables=["nwell"])
            shutil.rmtree(folder / "run", ignore_errors=True)
        return counts.get("NW.b", 0)

    def test_inset_at_the_rule_passes(self):
        self.assertEqual(self.nwell_spacing_faults(0.31), 0)

    def test_inset_just_short_of_the_rule_fails(self):
        self.assertGreater(self.nwell_spacing_faults(0.305), 0)


if __name__ == "__main__":
    unittest.main()
