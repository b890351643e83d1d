"""Print a deck's CPU time as cpu_s, from ngspice's total analysis time in the run's log."""
import os
import pathlib
import re
import sys

PATTERN = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)", re.M)


def analysis_seconds(log_text):
    times = [float(value) for value in PATTERN.findall(log_text)]
    if not times:
        raise ValueError("no 'Total analysis time' line in the log: the deck must end with 'rusage time'")
    return times[-1]


def main():
    log = pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    try:
        seconds = analysis_seconds(log.read_text())
    except (OSError, ValueError) as error:
        print(f"deck_cpu: {error}", file=sys.stderr)
        return 1
    print(f"cpu_s = {seconds:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
