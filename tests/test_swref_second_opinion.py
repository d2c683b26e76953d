import shutil
import unittest

from tests import Folder
from thruvo.datasheet import SWINGS, post_figures, read_library
from thruvo.errors import ThruvoError
from thruvo.kit import ROOT

RUN = ROOT / "build" / "signoff" / "central"
CASES = ROOT / "tests" / "cases" / "datasheet" / "run"
CORNERS = [corner.name for corner in read_library().corners]

# Replica drop and each cmlbuf_x1 swing must agree within this share, which a factor of 2 leaves
BAND = 0.10

# The drop, VDD - SWREF, across cmlbias's replica load
DROP_BENCH = "cmlbias_dc"
DROP_FIGURE = "swref_mv"

# The extracted cmlbuf_x1's swing, each output on each edge
SWING_BENCH = "cmlbuf_x1_tran"
SWING_FIGURE = "swing_mv"


def ratios(run, corner):
    """(drop, [(swing, swing / drop)]) at a corner, from the post.log files of a sign-off run."""
    (drop,) = post_figures(run, DROP_BENCH, corner, DROP_FIGURE, count=1)
    if not drop > 0:
        raise ThruvoError(f"{DROP_FIGURE} at {corner} is {drop!r}, not a positive drop")
    swings = post_figures(run, SWING_BENCH, corner, SWING_FIGURE, count=SWINGS)
    return drop, [(swing, swing / drop) for swing in swings]


def within(swing, drop, band=BAND):
    return abs(swing - drop) <= band * drop


class SignoffRun(unittest.TestCase):
    """The replica's drop against the extracted cmlbuf_x1's swing, from the last sign-off run."""

    def test_each_swing_within_the_band_of_the_drop(self):
        if not RUN.is_dir():
            self.fail(f"no sign-off run in {RUN.relative_to(ROOT)}; run make signoff first")
        for corner in CORNERS:
            drop, found = ratios(RUN, corner)
            for swing, ratio in found:
                with self.subTest(corner=corner, swing=swing):
                    self.assertTrue(within(swing, drop), f"swing {swing:.1f} mV against a drop of {drop:.1f} mV "
                                    f"at {corner} is {ratio:.4f} of it, outside 1 +- {BAND:g}")


class Band(unittest.TestCase):
    def test_factor_of_two_falls_outside(self):
        for drop in (385.8, 398.3):
            for swing in (drop / 2, drop * 2):
                with self.subTest(drop=drop, swing=swing):
                    self.assertFalse(within(swing, drop))

    def test_edges_of_the_band(self):
        drop = 400.0
        for swing, inside in ((drop * (1 + BAND) - 0.01, True), (drop * (1 + BAND) + 0.01, False),
                              (drop * (1 - BAND) + 0.01, True), (drop * (1 - BAND) - 0.01, False)):
            with self.subTest(swing=swing):
                self.assertEqual(within(swing, drop), inside)


class GarbledLogs(Folder):
    """A copy of the synthetic run with cmlbuf_x1_tran's post.log beside cmlbias_dc's."""

    SWINGS = "swing_mv = 390.1\nswing_mv = 390.4\nswing_mv = 391.2\nswing_mv = 391.3\ntail_ua = 201\n"

    def setUp(self):
        super().setUp()
        self.run = self.folder / "run"
        shutil.copytree(CASES, self.run)
        for corner in CORNERS:
            (self.run / "spec" / SWING_BENCH / corner).mkdir(parents=True, exist_ok=True)
        self.restore()

    def restore(self):
        for corner in CORNERS:
            (self.run / "spec" / SWING_BENCH / corner / "post.log").write_text(self.SWINGS)
            shutil.copy(CASES / "spec" / DROP_BENCH / corner / "post.log",
                        self.run / "spec" / DROP_BENCH / corner / "post.log")

    def write(self, bench, text):
        (self.run / "spec" / bench / "tt" / "post.log").write_text(text)

    def test_synthetic_run_reads(self):
        drop, found = ratios(self.run, "tt")
        self.assertEqual(drop, 390.5)
        self.assertAlmostEqual(found[0][1], 390.1 / 390.5, places=12)

    def test_missing_log(self):
        (self.run / "spec" / SWING_BENCH / "ss" / "post.log").unlink()
        with self.assertRaisesRegex(ThruvoError, "post.log not found; run make signoff first"):
            ratios(self.run, "ss")

    def test_log_without_the_figure(self):
        cases = {DROP_BENCH: ("tail_ua = 183\nknee_mv = 478\n", "has no swref_mv"),
                 SWING_BENCH: ("tail_ua = 201\n", "has no swing_mv")}
        for bench, (text, message) in cases.items():
            with self.subTest(bench=bench):
                self.restore()
                self.write(bench, text)
                with self.assertRaisesRegex(ThruvoError, message):
                    ratios(self.run, "tt")

    def test_garbled_figures(self):
        cases = {
            "a drop that is not a number": (DROP_BENCH, "swref_mv = 390.5mV\n", "'390.5mV', not a number"),
            "a drop of nan": (DROP_BENCH, "swref_mv = nan\n", "figure swref_mv is nan"),
            "a drop of zero": (DROP_BENCH, "swref_mv = 0\n", "not a positive drop"),
            "three swings": (SWING_BENCH, "swing_mv = 390.1\nswing_mv = 390.4\nswing_mv = 391.2\n",
                             "has 3 swing_mv values, not 4"),
            "an infinite swing": (SWING_BENCH, self.SWINGS.replace("391.3", "inf"), "figure swing_mv is inf"),
        }
        for name, (bench, text, message) in cases.items():
            with self.subTest(case=name):
                self.restore()
                self.write(bench, text)
                with self.assertRaisesRegex(ThruvoError, message):
                    ratios(self.run, "tt")


if __name__ == "__main__":
    unittest.main()
