import importlib
import os
import re
import shutil
import subprocess
import tempfile
import tomllib
import unittest
from pathlib import Path

from thruvo.kit import ROOT

SUBCOMMANDS = {"build", "sim", "lvs", "pex", "drc", "characterise"}


def entry_point(text, script="thruvo"):
    module, _, name = tomllib.loads(text)["project"]["scripts"][script].partition(":")
    return getattr(importlib.import_module(module), name)


def installed_command():
    # The Makefile puts this checkout's bin/thruvo first, which is not the installed command.
    folders = [folder for folder in os.environ.get("PATH", "").split(os.pathsep)
               if folder and Path(folder).resolve() != ROOT / "bin"]
    return shutil.which("thruvo", path=os.pathsep.join(folders))


class EntryPointTest(unittest.TestCase):
    def test_pyproject_names_main(self):
        main = entry_point((ROOT / "pyproject.toml").read_text())
        self.assertTrue(callable(main))
        self.assertEqual(main.__module__, "thruvo.cli")

    def test_missing_entry_point_fails(self):
        with self.assertRaises(AttributeError):
            entry_point('[project.scripts]\nthruvo = "thruvo.cli:nomain"\n')

    def test_missing_script_fails(self):
        with self.assertRaises(KeyError):
            entry_point('[project.scripts]\nother = "thruvo.cli:main"\n')

    def test_garbled_pyproject_fails(self):
        with self.assertRaises(tomllib.TOMLDecodeError):
            entry_point('[project.scripts\nthruvo = "thruvo.cli:main"\n')


class InstalledCommandTest(unittest.TestCase):
    def test_help_lists_subcommands(self):
        command = installed_command()
        self.assertIsNotNone(command, "no thruvo command on PATH; run tools/install")
        with tempfile.TemporaryDirectory() as folder:
            result = subprocess.run([command, "--help"], cwd=folder, capture_output=True, text=True, timeout=60)
        self.assertEqual(result.returncode, 0, result.stderr)
        choices = re.search(r"\{([a-z,]+)\}", result.stdout)
        self.assertIsNotNone(choices, result.stdout)
        self.assertLessEqual(SUBCOMMANDS, set(choices.group(1).split(",")))


if __name__ == "__main__":
    unittest.main()
