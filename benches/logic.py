import os
import re
import subprocess
import sys

from measure import MeasureError, print_figures, run_dir

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MINUTES = 5

# Icarus tests: name and sources, each printing a last line "failures = N"
TESTS = [
    ("ctrl_reset", ["rtl/ctrl.sv", "benches/ctrl_reset.sv"]),
    ("ctrl_model", ["rtl/ctrl.sv", "model/rxfe_model.sv", "benches/ctrl_model_tb.sv"]),
]


def failures_of(name, text):
    """The count of the test's one "failures = N" line."""
    counts = re.findall(r"^failures = (\d+)\s*$", text, re.M)
    if len(counts) != 1:
        raise MeasureError(f"{name}: {len(counts)} lines 'failures = N' in its log, not one")
    return int(counts[0])


def run_test(name, sources, folder):
    """Compile and run one test in folder; its compile and run output go to NAME.log."""
    program = os.path.join(folder, f"{name}.vvp")
    log = os.path.join(folder, f"{name}.log")
    with open(log, "w") as handle:
        for command in (["iverilog", "-g2012", "-o", program] + [os.path.join(ROOT, path) for path in sources],
                        ["vvp", "-n", program]):
            try:
                result = subprocess.run(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT,
                                        timeout=60 * MINUTES)
            except subprocess.TimeoutExpired:
                raise MeasureError(f"{name}: {command[0]} ran past {MINUTES} minutes")
            if result.returncode != 0:
                raise MeasureError(f"{name}: {command[0]} failed ({result.returncode}), see {log}")
    with open(log) as handle:
        return failures_of(name, handle.read())


def main():
    folder = run_dir()
    figures = {f"{name}_failures": run_test(name, sources, folder) for name, sources in TESTS}
    figures["failures"] = sum(figures.values())
    print_figures(figures)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"logic: {error}")
