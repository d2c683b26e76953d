import resource
import subprocess
import sys
import time


def main(argv):
    if len(argv) < 2:
        print("usage: python3 -m thruvo.timed STAGE COMMAND ...", file=sys.stderr)
        return 2
    stage, command = argv[0], argv[1:]
    start = time.monotonic()
    try:
        status = subprocess.call(command)
    except FileNotFoundError:
        print(f"stage {stage}: {command[0]} not found", file=sys.stderr)
        return 127
    wall = time.monotonic() - start
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = usage.ru_utime + usage.ru_stime
    print(f"stage {stage}: {wall / 60:.2f} wall minutes, {cpu / 60:.2f} CPU minutes, exit {status}", flush=True)
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
