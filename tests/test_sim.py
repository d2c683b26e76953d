import csv
import os
import sys
import tempfile
import unittest
from pathlib import Path
from unittest import mock

from thruvo import sim
from thruvo.errors import ThruvoError
from thruvo.kit import ROOT, corners
from thruvo.pex import parse_netlist
from thruvo.tools import run
from tests import Folder, run_module

FIGURES = {
    "inv_ref_dc": ["vm_ratio", "gain"],
    "inv_ref_tran": ["tpd_ps", "tphl_ps", "tplh_ps", "slew_rise_ps", "slew_fall_ps", "energy_fj"],
}


def thruvo(*args, env=None):
    return run_module("thruvo", *args, env=env)


class CommandLine(unittest.TestCase):
    def test_unknown_cell(self):
        done = thruvo("sim", "no_such_cell", "--schematic")
        self.assertEqual(done.returncode, 1)
        self.assertIn("unknown cell 'no_such_cell'", done.stderr)

    def test_unknown_corner(self):
        done = thruvo("sim", "inv_ref", "--corner", "nokit", "--schematic")
        self.assertEqual(done.returncode, 1)
        self.assertIn("unknown corner 'nokit'", done.stderr)

    def test_unknown_kit_cell(self):
        done = thruvo("sim", "inv_ref", "--corner", "tt", "--schematic", "--against", "nokit")
        self.assertEqual(done.returncode, 1)
        self.assertIn("no subckt nokit", done.stderr)

    def test_ngspice_missing(self):
        with tempfile.TemporaryDirectory() as scratch:
            (Path(scratch) / "python3").symlink_to(sys.executable)
            done = thruvo("sim", "inv_ref", "--corner", "tt", "--schematic", env=dict(os.environ, PATH=scratch))
        self.assertEqual(done.returncode, 1)
        self.assertIn("ngspice not found on PATH", done.stderr)

    def test_tt_figures_with_another_kit_in_the_environment(self):
        # design review R1: the machine's PDK=sky130A must not reach ngspice
        done = thruvo("sim", "inv_ref", "--corner", "tt", "--schematic", env=dict(os.environ, PDK="sky130A"))
        self.assertEqual(done.returncode, 0, done.stdout + done.stderr)
        with open(ROOT / "build" / "sim" / "inv_ref" / "figures.csv") as table:
            self.assertTrue(table.readline().startswith("# written by thruvo sim"))
            rows = list(csv.DictReader(table))
        found = {(row["bench"], row["figure"]) for row in rows if row["corner"] == "tt"}
        for bench, names in FIGURES.items():
            for name in names:
                self.assertIn((bench, name), found)
                self.assertIn(f"{bench}.{name}", done.stdout)
        log = (ROOT / "build" / "sim" / "inv_ref" / "inv_ref_dc" / "tt-schematic" / "ngspice.log").read_text()
        self.assertNotIn("sky130A", log)


class Netlists(unittest.TestCase):
    def test_extracted_netlist_missing(self):
        with tempfile.TemporaryDirectory() as scratch, mock.patch.object(sim, "EXTRACTED", Path(scratch)):
            with self.assertRaisesRegex(ThruvoError, "`signoff extract signoff/central.toml inv_ref` makes it"):
                sim.cell_netlist("inv_ref", schematic=False)

    def test_kit_cell_with_other_ports(self):
        with tempfile.TemporaryDirectory() as scratch:
            with self.assertRaisesRegex(ThruvoError, "has ports"):
                sim.kit_wrapper("inv_ref", "sg13g2_nand2_1", Path(scratch), schematic=True)

    def test_kit_wrapper_orders_the_kit_ports(self):
        with tempfile.TemporaryDirectory() as scratch:
            text = sim.kit_wrapper("inv_ref", "sg13g2_inv_1", Path(scratch), schematic=True).read_text()
        self.assertIn(".subckt inv_ref A Y VDD VSS\nxkit Y A VDD VSS sg13g2_inv_1\n", text)
        self.assertTrue(text.startswith("* sg13g2_inv_1"))

    def test_extracted_kit_cell_missing(self):
        with tempfile.TemporaryDirectory() as scratch, mock.patch.object(sim, "EXTRACTED", Path(scratch)):
            with self.assertRaisesRegex(ThruvoError, "signoff extract signoff/central.toml sg13g2_inv_1"):
                sim.kit_wrapper("inv_ref", "sg13g2_inv_1", Path(scratch), schematic=False)

    def test_unknown_bench(self):
        with self.assertRaisesRegex(ThruvoError, "no bench nokit"):
            sim.load_benches("inv_ref", ["nokit"])


class Decks(unittest.TestCase):
    def test_deck_as_signoff_builds_it(self):
        corner = corners()["ss"]
        text = sim.deck_text("title", corner, "/x/cells.spice", "xdut a y vdd 0 inv_ref\n.end\n")
        self.assertEqual(
            text.splitlines(),
            [
                "* title",
                ".lib cornerMOSlv.lib mos_ss",
                ".lib cornerRES.lib res_wcs",
                ".lib cornerCAP.lib cap_wcs",
                ".option seed=1",
                ".temp 125",
                ".param vdd=1.08",
                ".include /x/cells.spice",
                "xdut a y vdd 0 inv_ref",
                ".end",
            ],
        )

    def test_convergence_failure_is_reported(self):
        with tempfile.TemporaryDirectory() as scratch:
            log = Path(scratch) / "ngspice.log"
            for line in ["doAnalyses: TRAN:  Timestep too small; time = 1e-10", "Error: no such vector v(q)"]:
                with self.subTest(line=line):
                    log.write_text(f"Circuit: * x\n{line}\n")
                    with self.assertRaises(ThruvoError):
                        sim.check_log(log)
            log.write_text("Circuit: * x\nNo. of Data Rows : 1201\n")
            sim.check_log(log)

    def test_figures(self):
        self.assertEqual(sim.parse_figures("vm = 6.03e-01\nNo. of Data Rows : 1201\n", "log"), [("vm", 0.603)])
        for text in ["gain = nan\n", "gain = 1.0x\n", "gain = inf\n"]:
            with self.subTest(text=text), self.assertRaises(ThruvoError):
                sim.parse_figures(text, "log")


class KitCells(Folder):
    """A bench that drives its cell through a kit standard cell gets that cell's netlist last."""

    CELL = "cmos2cml_x2"
    TRAN = {"name": "cmos2cml_x2_tran", "deck": "cells/cmos2cml_x2/bench_tran.sp", "cell": CELL}

    def test_kit_cells_by_model_name(self):
        body = "xdrive a in vdd 0 sg13g2_inv_4\nxflop q q_n 0 y vdd vdd 0 sg13g2_dfrbp_1\nxmore b a vdd 0 sg13g2_inv_4 m=1\n"
        self.assertEqual(sim.kit_cells_used(body), ["sg13g2_inv_4", "sg13g2_dfrbp_1"])
        self.assertEqual(sim.kit_cells_used("xdut a y y_n vbn vdd 0 cmos2cml_x2\n* xdrive a in vdd 0 sg13g2_inv_4\n"), [])

    def test_extracted_run_takes_each_extracted_kit_cell(self):
        with mock.patch.object(sim, "EXTRACTED", self.folder):
            for cell in (self.CELL, "cmlbias", "cmlbuf_x1", "sg13g2_inv_4"):
                (self.folder / f"{cell}.spice").write_text(f"* {cell}\n")
            own = self.folder / f"{self.CELL}.spice"
            self.assertEqual(sim.bench_netlists(self.TRAN, own, "extracted"),
                             [own, self.folder / "cmlbias.spice", self.folder / "cmlbuf_x1.spice",
                              self.folder / "sg13g2_inv_4.spice"])

    def test_extracted_kit_cell_missing(self):
        with mock.patch.object(sim, "EXTRACTED", self.folder):
            for cell in (self.CELL, "cmlbias", "cmlbuf_x1"):
                (self.folder / f"{cell}.spice").write_text(f"* {cell}\n")
            with self.assertRaisesRegex(ThruvoError, "sg13g2_inv_4.spice not found; `signoff extract"):
                sim.bench_netlists(self.TRAN, self.folder / f"{self.CELL}.spice", "extracted")

    def test_schematic_run_takes_the_kit_library_once(self):
        cdl = ROOT / "cells" / self.CELL / f"{self.CELL}.cdl"
        netlists = sim.bench_netlists(self.TRAN, cdl, "schematic")
        self.assertEqual(netlists[-1].name, "sg13g2_stdcell.spice")
        self.assertEqual(sum(1 for path in netlists if path.name == "sg13g2_stdcell.spice"), 1)

    def test_schematic_run_without_the_kit_library(self):
        with mock.patch.object(sim, "KIT_CELLS", ("libs.ref", "nokit", "spice", "nokit.spice")):
            with self.assertRaisesRegex(ThruvoError, "kit standard cells not found"):
                sim.bench_netlists(self.TRAN, ROOT / "cells" / self.CELL / f"{self.CELL}.cdl", "schematic")


class CalledCells(unittest.TestCase):
    """cml2cmos_x1's CDL calls inv_ref, so a schematic run must include inv_ref's CDL."""

    CELL = "cml2cmos_x1"
    TRAN = {"name": "cml2cmos_x1_tran", "deck": "cells/cml2cmos_x1/bench_tran.sp", "cell": CELL}

    def setUp(self):
        self.scratch = tempfile.TemporaryDirectory()
        self.folder = Path(self.scratch.name)

        # a bench of the cell alone, which instantiates no inv_ref itself
        (self.folder / "bench.sp").write_text(
            "* the cell alone\n"
            "vdd vdd 0 {vdd}\nva a 0 {vdd}\nvan a_n 0 {vdd-0.38}\nvbn vbn 0 0.45\n"
            f"xdut a a_n y vbn vdd 0 {self.CELL}\n"
            ".op\n.control\nset num_threads=1\nrun\nlet vy = v(y)\nprint vy\n.endc\n.end\n"
        )
        self.alone = {"name": "alone", "deck": str(self.folder / "bench.sp"), "cell": self.CELL}

    def tearDown(self):
        self.scratch.cleanup()

    def cdl(self, cell):
        return ROOT / "cells" / cell / f"{cell}.cdl"

    def test_called_cells(self):
        self.assertEqual(sim.called_cells(self.CELL), ["inv_ref"])
        self.assertEqual(sim.called_cells("inv_ref"), [])
        self.assertEqual(sim.called_cells("cmos2cml_x1"), [])

    def test_schematic_run_includes_the_called_cdl(self):
        netlists = sim.bench_netlists(self.alone, self.cdl(self.CELL), "schematic")
        self.assertEqual(netlists, [self.cdl(self.CELL), self.cdl("inv_ref")])

    def test_each_cdl_once(self):
        netlists = sim.bench_netlists(self.TRAN, self.cdl(self.CELL), "schematic")
        self.assertEqual(netlists, [self.cdl(self.CELL), self.cdl("cmlbias"), self.cdl("inv_ref"), self.cdl("cmos2cml_x1")])

    def test_extracted_run_needs_nothing_more(self):
        with mock.patch.object(sim, "EXTRACTED", self.folder):
            for cell in (self.CELL, "cmlbias", "inv_ref", "cmos2cml_x1"):
                (self.folder / f"{cell}.spice").write_text(f"* {cell}\n")
            own = self.folder / f"{self.CELL}.spice"
            self.assertEqual(sim.bench_netlists(self.alone, own, "extracted"), [own])
            self.assertEqual(sim.bench_netlists(self.TRAN, own, "extracted"),
                             [own, self.folder / "cmlbias.spice", self.folder / "inv_ref.spice",
                              self.folder / "cmos2cml_x1.spice"])

    def test_ngspice_runs_the_cell_alone_on_its_schematic(self):
        # A high, so MID is low and Y high
        folder = ROOT / "build" / "sim" / "called_cells"
        netlists = sim.bench_netlists(self.alone, self.cdl(self.CELL), "schematic")
        log = sim.run_deck(folder, "cml2cmos_x1 alone; written by tests/test_sim.py", corners()["tt"], netlists,
                           sim.bench_body(self.alone["deck"]))
        self.assertNotIn("redefinition", log)
        (value,) = [float(line.split("=")[1]) for line in log.splitlines() if line.strip().startswith("vy =")]
        self.assertGreater(value, 0.9 * corners()["tt"].vdd)


class PexNetlist(unittest.TestCase):
    KPEX = ROOT / "tests" / "fixtures" / "pex" / "inv_ref_kpex_rc.spice"

    def test_pex_netlist_missing(self):
        with tempfile.TemporaryDirectory() as scratch, mock.patch.object(sim, "PEX", Path(scratch)):
            with self.assertRaisesRegex(ThruvoError, "`python3 -m thruvo pex inv_ref --mode RC` makes it"):
                sim.pex_wrapper("inv_ref", Path(scratch) / "sim")

    def test_pex_wrapper_orders_the_ports(self):
        with tempfile.TemporaryDirectory() as scratch, mock.patch.object(sim, "PEX", Path(scratch)):
            source = Path(scratch) / "inv_ref" / "inv_ref__inv_ref" / "magic_RC" / "inv_ref.pex.spice"
            source.parent.mkdir(parents=True)
            source.write_text(self.KPEX.read_text())
            text = sim.pex_wrapper("inv_ref", Path(scratch) / "sim").read_text()
        self.assertIn("written by thruvo sim", text.splitlines()[0])
        self.assertIn(".subckt inv_ref_pex VSS VDD A Y\n", text)
        self.assertIn(".subckt inv_ref A Y VDD VSS\nxpex VSS VDD A Y inv_ref_pex\n.ends inv_ref\n", text)
        self.assertEqual(text.count("pre_layout=0"), 2)
        self.assertIn("Rfloat0 m3_0_200# 0 1e15\n.ends\n", text)

    def test_floating_nets(self):
        text = ".subckt t A VSS\nX0 A B VSS VSS m\nR0 B C 1\nC0 C F 1f\nC1 F VSS 1f\nC2 G A 1f\n.ends\n"
        subckt = parse_netlist(text, "case")["t"]
        self.assertEqual(sim.floating_nets(subckt), ["F", "G"])

    def test_netlist_choices(self):
        for args, message in [
            (["--netlist", "nokit"], "unknown netlist 'nokit'; netlists: extracted, schematic, pex"),
            (["--netlist", "pex", "--schematic"], "--schematic and --netlist pex disagree"),
            (["--netlist", "pex", "--against", "sg13g2_inv_1"], "not with --netlist pex"),
        ]:
            with self.subTest(args=args):
                done = thruvo("sim", "inv_ref", "--corner", "tt", *args)
                self.assertEqual(done.returncode, 1)
                self.assertIn(message, done.stderr)


if __name__ == "__main__":
    unittest.main()


class CpuTime(Folder):
    def test_own_cpu_time_of_a_busy_child(self):
        busy = run([sys.executable, "-c", "sum(range(3 * 10 ** 7))"], cwd=self.folder, log=self.folder / "busy.log",
                   timeout=60)
        idle = run(["sleep", "0.5"], cwd=self.folder, log=self.folder / "idle.log", timeout=60)
        self.assertGreater(busy.cpu_seconds, 0.1)
        self.assertLess(idle.cpu_seconds, 0.1)

    def test_time_out_and_exit_fail(self):
        with self.assertRaisesRegex(ThruvoError, "sleep did not finish in 1 s"):
            run(["sleep", "5"], cwd=self.folder, log=self.folder / "sleep.log", timeout=1)
        with self.assertRaisesRegex(ThruvoError, "false exited with 1"):
            run(["false"], cwd=self.folder, log=self.folder / "false.log", timeout=10)

    def test_missing_and_garbled_cpu_file_fail(self):
        with self.assertRaisesRegex(ThruvoError, "ngspice.cpu not found"):
            sim.cpu_seconds(self.folder)
        for text in ("fast\n", "-1\n", "nan\n", ""):
            with self.subTest(text=text):
                (self.folder / sim.CPU_FILE).write_text(text)
                with self.assertRaisesRegex(ThruvoError, "not a number of seconds"):
                    sim.cpu_seconds(self.folder)

    def test_rate_line_for_each_corner(self):
        found = corners()
        jobs = []
        for name, seconds in (("tt", "12.5"), ("ss", "47.5")):
            folder = self.folder / name
            folder.mkdir()
            (folder / sim.CPU_FILE).write_text(seconds + "\n")
            jobs.append(({"name": "cmlbuf_x1_rate"}, found[name], "extracted", None, folder))
        jobs.append(({"name": "cmlbuf_x1_tran"}, found["tt"], "extracted", None, self.folder / "none"))
        (line,) = sim.rate_cpu_lines("cmlbuf_x1", jobs)
        self.assertIn("cmlbuf_x1_rate: ngspice CPU 12.5 s at tt (extracted), 47.5 s at ss (extracted);", line)
        self.assertIn("1.00 CPU minutes of the 20 that signoff central may take", line)

