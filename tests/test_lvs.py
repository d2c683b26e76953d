import io
import os
import shutil
import subprocess
import sys
import tempfile
import unittest
from contextlib import redirect_stdout
from pathlib import Path

from thruvo.errors import ThruvoError
from thruvo.kit import ROOT
from thruvo.lvs import FOLDER, deck_verdict, judge, lvsdb_verdict, translate, write_schematic
from thruvo.tools import run
from tests import run_module

CASES = ROOT / "tests" / "cases" / "lvs"
BUILT = ROOT / "build" / "gds" / "inv_ref.gds"
RUN = FOLDER / "inv_ref"


def thruvo(*args, env=None):
    return run_module("thruvo", "lvs", *args, env=env)


def outside_build():
    """git status of the paths outside build/ that thruvo lvs reads from or runs in."""
    done = subprocess.run(
        ["git", "status", "--porcelain", "--untracked-files=all"], cwd=ROOT, capture_output=True, text=True, check=True
    )
    lines = []
    for line in done.stdout.splitlines():
        path = line[3:]
        if "/" not in path or path.startswith(("cells/", "tests/cases/lvs/")):
            lines.append(line)
    return lines


def case_lines(name):
    text, _ = translate((CASES / name).read_text(), name)
    return text.splitlines()


class Translation(unittest.TestCase):
    def test_mos_call_becomes_an_m_line(self):
        self.assertIn("MN Y A VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1", case_lines("translate.cdl"))

    def test_continuation_lines_join_and_keep_their_comment(self):
        lines = case_lines("translate.cdl")
        at = lines.index("MP Y A VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1")
        self.assertEqual(lines[at + 1], "* a comment inside the statement")
        self.assertNotIn("+ w=1.5u l=0.13u", lines)

    def test_rppd_call_becomes_an_r_line_with_its_substrate(self):
        self.assertIn("RL VDD Y VSS rppd w=0.5u l=2u b=0 m=1", case_lines("translate.cdl"))

    def test_spaced_parameters(self):
        self.assertIn("MHV Z A VSS VSS sg13_hv_nmos w=1u l=0.45u", case_lines("translate.cdl"))

    def test_own_cell_call_and_other_lines_unchanged(self):
        source = (CASES / "translate.cdl").read_text()
        text, changed = translate(source)
        self.assertIn("XINV Y Z\n+ VDD VSS inv_ref\n", text)
        for line in (".SUBCKT load_pair A Y Z VDD VSS", ".ENDS load_pair", source.splitlines()[0]):
            self.assertIn(line, text.splitlines())
        self.assertEqual(changed, 6)

    def test_copy_says_what_wrote_it(self):
        with tempfile.TemporaryDirectory() as scratch:
            target = Path(scratch) / "inv_ref.cdl"
            changed = write_schematic(ROOT / "cells" / "inv_ref" / "inv_ref.cdl", target)
            first = target.read_text().splitlines()[0]
        self.assertEqual(changed, 2)
        self.assertTrue(first.startswith("* written by thruvo lvs"))
        self.assertIn("from the hand-written CDL cells/inv_ref/inv_ref.cdl", first)

    def test_forms_not_handled_fail(self):
        for name, message in (
            ("cap_cmim.cdl", "calls kit device cap_cmim"),
            ("mos_three_nodes.cdl", "3 nodes, not 4"),
            ("rppd_bracketed.cdl", r"calls kit device \$\[rppd\]"),
            ("name_clash.cdl", "XMN becomes MN"),
        ):
            with self.subTest(name=name), self.assertRaisesRegex(ThruvoError, message):
                translate((CASES / name).read_text(), name)

    def test_missing_cdl_fails(self):
        with tempfile.TemporaryDirectory() as scratch, self.assertRaisesRegex(ThruvoError, "not found"):
            write_schematic(CASES / "nothing_here.cdl", Path(scratch) / "out.cdl")


class CalledCells(unittest.TestCase):
    """A cell that calls another cell of ours: the callee's CDL follows the copy."""

    def copy(self, name, cells=ROOT / "cells"):
        with tempfile.TemporaryDirectory() as scratch:
            target = Path(scratch) / "out.cdl"
            changed = write_schematic(CASES / name, target, cells)
            return target.read_text(), changed

    def test_callee_follows_translated(self):
        text, changed = self.copy("translate.cdl")
        lines = text.splitlines()
        self.assertIn("and cells/inv_ref/inv_ref.cdl", lines[0])
        self.assertEqual(lines.count(".SUBCKT inv_ref A Y VDD VSS"), 1)
        at = lines.index(".SUBCKT inv_ref A Y VDD VSS")
        self.assertEqual(lines[at + 1], "MN Y A VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1")
        self.assertEqual(changed, 8)

    def test_callee_defined_in_the_file_is_not_added(self):
        text, changed = self.copy("defines_inv_ref.cdl")
        self.assertEqual(text.splitlines().count(".SUBCKT inv_ref A Y VDD VSS"), 1)
        self.assertNotIn(" and cells/", text.splitlines()[0])
        self.assertEqual(changed, 2)

    def test_callee_without_cdl_fails(self):
        with tempfile.TemporaryDirectory() as empty:
            with self.assertRaisesRegex(ThruvoError, "inv_ref.cdl not found, which tests/cases/lvs/translate.cdl calls"):
                self.copy("translate.cdl", cells=empty)


class Verdict(unittest.TestCase):
    def test_pass_log(self):
        self.assertEqual(deck_verdict(CASES / "deck_pass.txt"), ("PASS", "Comparison mode: PASS (netlists match)."))

    def test_fail_log(self):
        self.assertEqual(
            deck_verdict(CASES / "deck_fail.txt"), ("FAIL", "Comparison mode: FAIL (netlists do not match).")
        )

    def test_log_without_status_fails(self):
        with self.assertRaisesRegex(ThruvoError, "no Status line"):
            deck_verdict(CASES / "deck_no_status.txt")

    def test_garbled_status_fails(self):
        with self.assertRaisesRegex(ThruvoError, "cannot read the Status line"):
            deck_verdict(CASES / "deck_garbled_status.txt")

    def test_two_summaries_fail_in_either_order(self):
        texts = [(CASES / name).read_text() for name in ("deck_pass.txt", "deck_fail.txt")]
        with tempfile.TemporaryDirectory() as scratch:
            log = Path(scratch) / "run_lvs.txt"
            for first, second in (texts, texts[::-1]):
                log.write_text(first + second)
                with self.subTest(first=first.splitlines()[0]), self.assertRaisesRegex(ThruvoError, "2 Status lines"):
                    deck_verdict(log)

    def test_missing_log_fails(self):
        with self.assertRaisesRegex(ThruvoError, "not found"):
            deck_verdict(CASES / "nothing_here.txt")

    def test_missing_lvsdb_fails(self):
        with self.assertRaisesRegex(ThruvoError, "wrote no lvsdb"):
            lvsdb_verdict(CASES / "nothing_here.lvsdb")

    def test_garbled_lvsdb_fails(self):
        with tempfile.TemporaryDirectory() as scratch:
            lvsdb = Path(scratch) / "inv_ref.lvsdb"
            lvsdb.write_text("#%lvsdb-klayout\nJ(\n W(inv_ref\n")
            with self.assertRaisesRegex(ThruvoError, "cannot read"):
                lvsdb_verdict(lvsdb)


class CommandLine(unittest.TestCase):
    def assert_plain_failure(self, done, message):
        self.assertEqual(done.returncode, 1, done.stdout + done.stderr)
        self.assertIn(message, done.stderr)
        self.assertNotIn("Traceback", done.stderr)

    def test_unknown_cell(self):
        before = outside_build()
        done = thruvo("no_such_cell")
        self.assert_plain_failure(done, "unknown cell 'no_such_cell'")
        self.assertFalse((FOLDER / "no_such_cell").exists())
        self.assertEqual(outside_build(), before)

    def test_missing_gds(self):
        before = outside_build()
        done = thruvo("inv_ref", "--gds", "build/lvs/nothing_here.gds")
        self.assert_plain_failure(done, "build/lvs/nothing_here.gds not found")
        self.assertEqual(outside_build(), before)

    def test_gds_inside_the_run_folder(self):
        done = thruvo("inv_ref", "--gds", "build/lvs/inv_ref/inv_ref.gds")
        self.assert_plain_failure(done, "which thruvo lvs empties before the run")

    def test_gds_without_the_cell(self):
        import klayout.db as db

        with tempfile.TemporaryDirectory(dir=ROOT / "build") as scratch:
            layout = db.Layout()
            layout.create_cell("other")
            gds = Path(scratch) / "other.gds"
            layout.write(str(gds))
            done = thruvo("inv_ref", "--gds", str(gds))
        self.assert_plain_failure(done, "the kit's LVS deck did not run")
        self.assertIn("Cell name inv_ref not found", done.stderr)

    def test_kit_not_found(self):
        before = outside_build()
        with tempfile.TemporaryDirectory() as scratch:
            done = thruvo("inv_ref", env=dict(os.environ, PDK="nokit", PDK_ROOT=scratch))
            self.assertEqual(list(Path(scratch).iterdir()), [])
        self.assert_plain_failure(done, "kit ihp-sg13g2 not found under PDK_ROOT=")
        self.assertEqual(outside_build(), before)

    def test_klayout_missing(self):
        with tempfile.TemporaryDirectory() as scratch:
            (Path(scratch) / "python3").symlink_to(sys.executable)
            done = thruvo("inv_ref", env=dict(os.environ, PATH=scratch, PYTHON_EXE=""))
        self.assert_plain_failure(done, "klayout not found on PATH")

    def test_python_without_klayout_module(self):
        # the same Python without its site-packages, where the klayout module lives
        with tempfile.TemporaryDirectory() as scratch:
            bare = Path(scratch) / "python3"
            bare.write_text(f'#!/bin/sh\nexec {sys.executable} -S "$@"\n')
            bare.chmod(0o755)
            done = thruvo("inv_ref", env=dict(os.environ, PYTHON_EXE=str(bare)))
        self.assert_plain_failure(done, "cannot import klayout.db")


class RealRuns(unittest.TestCase):
    """The deck on inv_ref: its own CDL matches, a PMOS one 5 nm grid step wider does not."""

    @classmethod
    def setUpClass(cls):
        if not BUILT.is_file():
            raise AssertionError("no build/gds/inv_ref.gds; run make build first")
        cls.kept = Path(tempfile.mkdtemp(dir=ROOT / "build"))

        cls.mismatch = thruvo("inv_ref", "--cdl", str(CASES / "inv_ref_wide_pmos.cdl"))
        shutil.copy(RUN / "inv_ref.lvsdb", cls.kept / "mismatch.lvsdb")

        # design review R1: the machine's PDK=sky130A must not reach the deck
        cls.match = thruvo("inv_ref", env=dict(os.environ, PDK="sky130A"))
        cls.console = (RUN / "run_lvs.txt").read_text()
        shutil.copy(RUN / "inv_ref.lvsdb", cls.kept / "match.lvsdb")

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.kept, ignore_errors=True)

    def test_inv_ref_matches(self):
        done = self.match
        self.assertEqual(done.returncode, 0, done.stdout + done.stderr)
        self.assertIn("inv_ref: schematic cells/inv_ref/inv_ref.cdl translated into build/lvs/inv_ref/inv_ref.cdl, 2 lines changed", done.stdout)
        self.assertIn("inv_ref: deck Status PASS", done.stdout)
        self.assertIn("inv_ref: lvsdb cross-reference PASS", done.stdout)
        self.assertIn("inv_ref: LVS PASS", done.stdout)
        self.assertNotIn("sky130A", self.console)

    def test_wider_pmos_fails(self):
        done = self.mismatch
        self.assertEqual(done.returncode, 1, done.stdout + done.stderr)
        self.assertIn("inv_ref: deck Status FAIL", done.stdout)
        self.assertIn("inv_ref: lvsdb cross-reference FAIL", done.stdout)
        self.assertIn("device $2 sg13_lv_pmos L=0.13 W=1.5 against P sg13_lv_pmos L=0.13 W=1.505", done.stdout)
        self.assertIn("layout and schematic do not match", done.stderr)

    def test_readings_that_disagree_fail_in_either_order(self):
        for log, lvsdb, message in (
            ("deck_pass.txt", "mismatch.lvsdb", "the deck says PASS but its lvsdb cross-reference says FAIL"),
            ("deck_fail.txt", "match.lvsdb", "the deck says FAIL but its lvsdb cross-reference says PASS"),
        ):
            with self.subTest(log=log), self.assertRaisesRegex(ThruvoError, message), redirect_stdout(io.StringIO()):
                judge("inv_ref", CASES / log, self.kept / lvsdb)

    def test_readings_that_agree(self):
        with redirect_stdout(io.StringIO()):
            self.assertEqual(judge("inv_ref", CASES / "deck_pass.txt", self.kept / "match.lvsdb"), "PASS")
            with self.assertRaisesRegex(ThruvoError, "do not match"):
                judge("inv_ref", CASES / "deck_fail.txt", self.kept / "mismatch.lvsdb")


class CallingCellRuns(unittest.TestCase):
    """The deck's verdicts on cml2cmos_x1 and cmlpair_x1, whose CDLs call our other cells and
    whose layouts place them as instances, from the design-time lvs stage.

    make test runs thruvo lvs on every cell ahead of the unit tests, so these read its run
    folders in place of running the deck on the two cells again.
    """

    CALLED = {
        "cml2cmos_x1": ["cells/inv_ref/inv_ref.cdl"],
        "cmlpair_x1": ["cells/cmos2cml_x1/cmos2cml_x1.cdl", "cells/cml2cmos_x1/cml2cmos_x1.cdl",
                       "cells/inv_ref/inv_ref.cdl"],
    }

    def test_calling_cells_match(self):
        for cell, called in self.CALLED.items():
            with self.subTest(cell=cell):
                folder, gds = FOLDER / cell, ROOT / "build" / "gds" / f"{cell}.gds"
                lvsdb, console = folder / f"{cell}.lvsdb", folder / "run_lvs.txt"
                for path in (gds, lvsdb, console):
                    if not path.is_file():
                        raise AssertionError(f"{path.relative_to(ROOT)} not found; run make lvs first")
                if lvsdb.stat().st_mtime < gds.stat().st_mtime:
                    raise AssertionError(f"{lvsdb.relative_to(ROOT)} is older than its GDS; run make lvs again")
                with redirect_stdout(io.StringIO()):
                    self.assertEqual(judge(cell, console, lvsdb), "PASS")
                copy = (folder / f"{cell}.cdl").read_text().splitlines()
                for path in called:
                    self.assertIn(f"and {path}", copy[0])


if __name__ == "__main__":
    unittest.main()
