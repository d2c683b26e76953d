import os
import subprocess
from pathlib import Path

from thruvo.errors import ThruvoError
from thruvo.kit import child_env, need_tool


def run(command, cwd, log, timeout, env=None, allowed=(0,)):
    """Run one tool with the kit's environment, its output in log; fail plainly."""
    need_tool(command[0])
    Path(log).parent.mkdir(parents=True, exist_ok=True)
    with open(log, "w") as out:
        try:
            done = subprocess.run(
                command,
                cwd=cwd,
                env=env or child_env(),
                stdout=out,
                stderr=subprocess.STDOUT,
                timeout=timeout,
            )
        except subprocess.TimeoutExpired:
            raise ThruvoError(f"{command[0]} did not finish in {timeout} s; see {log}") from None
    if done.returncode not in allowed:
        raise ThruvoError(f"{command[0]} exited with {done.returncode}; see {log}")
    return done


def read_text(path, hint=""):
    """A file's text; a missing or unreadable file fails plainly, hint following the first."""
    try:
        return Path(path).read_text()
    except FileNotFoundError:
        raise ThruvoError(f"{path} not found{hint}") from None
    except (OSError, UnicodeDecodeError) as error:
        raise ThruvoError(f"{path} cannot be read: {error}") from None


def workers():
    """Cores this process may use, as nproc counts them under taskset."""
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:
        return os.cpu_count() or 1
