import os
import subprocess
import threading
from pathlib import Path

from thruvo.errors import ThruvoError
from thruvo.kit import child_env, need_tool


def run(command, cwd, log, timeout, env=None, allowed=(0,)):
    """Run one tool with the kit's environment, its output in log; fail plainly.

    The result carries the tool's own CPU time, user and system, in cpu_seconds. It is
    read from the kernel's account of the child alone, so tools running beside it on
    other threads do not count.
    """
    need_tool(command[0])
    Path(log).parent.mkdir(parents=True, exist_ok=True)
    timed_out = threading.Event()
    with open(log, "w") as out:
        process = subprocess.Popen(command, cwd=cwd, env=env or child_env(), stdout=out, stderr=subprocess.STDOUT)

        def stop():
            timed_out.set()
            process.kill()

        timer = threading.Timer(timeout, stop)
        timer.start()
        try:
            _, status, usage = os.wait4(process.pid, 0)
        finally:
            timer.cancel()
    process.returncode = os.waitstatus_to_exitcode(status)
    if timed_out.is_set():
        raise ThruvoError(f"{command[0]} did not finish in {timeout} s; see {log}")
    if process.returncode not in allowed:
        raise ThruvoError(f"{command[0]} exited with {process.returncode}; see {log}")
    done = subprocess.CompletedProcess(command, process.returncode)
    done.cpu_seconds = usage.ru_utime + usage.ru_stime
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
