import os
import re
import subprocess
import sys

from measure import MeasureError, print_figures, run_dir
from ngrun import check_log, compose

CLOCKS = 20
DECKS = {"transistor": "cpu_transistor.cir", "cosim": "cpu_cosim.cir"}


def counts(text):
    """Newton iterations and time points of a transient from ngspice's rusage lines."""
    found = {}
    for key, pattern in (("iterations", r"^Transient iterations = (\d+)"), ("points", r"^Transient timepoints = (\d+)")):
        match = re.search(pattern, text, re.M)
        if not match:
            raise MeasureError(f"no transient {key} count in the log")
        found[key] = int(match[1])
    return found


def main():
    folder = run_dir()

    # BOTH DECKS SIDE BY SIDE
    runs = {}
    for name, body in DECKS.items():
        deck = compose(body, f"cpu_{name}.sp", folder)
        log = open(os.path.join(folder, f"cpu_{name}.log"), "w")
        runs[name] = (subprocess.Popen(["ngspice", "-b", deck], cwd=folder, stdout=log, stderr=subprocess.STDOUT), log)

    figures = {}
    for name, (process, log) in runs.items():
        _, status, usage = os.wait4(process.pid, 0)
        log.close()
        with open(log.name) as handle:
            text = handle.read()
        check_log(name, status, text)
        found = counts(text)
        figures[f"cpu_s_per_clock_{name}"] = (usage.ru_utime + usage.ru_stime) / CLOCKS
        figures[f"newton_per_clock_{name}"] = found["iterations"] / CLOCKS
        figures[f"points_per_clock_{name}"] = found["points"] / CLOCKS
    print_figures(figures)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"cpu: {error}")
