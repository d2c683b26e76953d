import os
import re
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

from thruvo.kit import ROOT, kit_path

# Sheet resistance library of each corner's res key, in the kit's cornerRES.lib
RES_SECTIONS = {"typ": "res_typ", "wcs": "res_wcs"}


def run_module(module, *args, env=None):
    """python3 -m module args, from the project root, with its output captured."""
    return subprocess.run(
        [sys.executable, "-m", module, *args],
        cwd=ROOT,
        env=env or dict(os.environ),
        capture_output=True,
        text=True,
        timeout=300,
    )


class Case(unittest.TestCase):
    def assertClose(self, found, expected, share=1e-6):
        self.assertAlmostEqual(found, expected, delta=share * abs(expected))


class Folder(Case):
    """A test with a scratch folder of its own, self.folder."""

    def setUp(self):
        self.scratch = tempfile.TemporaryDirectory()
        self.folder = Path(self.scratch.name)

    def tearDown(self):
        self.scratch.cleanup()


def sheet_resistance(res):
    """rsh_rppd of the kit's corner library section, in Ohm per square."""
    text = kit_path("libs.tech", "ngspice", "models", "cornerRES.lib").read_text()
    section = re.search(rf"^\.LIB {RES_SECTIONS[res]}\s*$(.*?)^\.ENDL", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not section:
        raise AssertionError(f"no section {RES_SECTIONS[res]} in cornerRES.lib")
    value = re.search(r"rsh_rppd\s*=\s*([\d.]+)", section.group(1))
    return float(value.group(1))


def rppd_resistance(res, w, l):
    """The kit's rppd model by hand, w and l in um: sheet part over the effective width, and two heads.

    The ngspice rppd subcircuit takes weff = w + 6 nm and an end resistance
    rzspec / w with rzspec = 35e-6 Ohm m at each of its two ends. The extracted
    netlists set postsim=1, which takes rqrc / w (9 Ohm at 0.5 um) off each end for
    the extraction's own contacts; the hand figure keeps the whole end.
    """
    return sheet_resistance(res) * l / (w + 0.006) + 2 * 35e-6 / (w * 1e-6)
