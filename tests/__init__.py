import os
import subprocess
import sys

from thruvo.kit import ROOT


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
