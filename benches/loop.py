import os
import sys

import numpy as np

from measure import MeasureError, double_injection, phase_margin, read_complex, run_dir
from ngrun import finish_held, run_settled_then_held

CASES = ["phase_load", "phase", "gap_load", "gap"]


def loop_gains(folder, voltage_file, current_file):
    """Frequencies and the return ratio of each held case, from a voltage and a current injection."""
    f, volts = read_complex(os.path.join(folder, voltage_file), [f"{side}{k}" for k in range(1, 5) for side in "xy"])
    fi, currents = read_complex(os.path.join(folder, current_file), [f"iy{k}" for k in range(1, 5)])
    if len(f) != len(fi) or np.any(f != fi):
        raise MeasureError("voltage and current runs differ in frequency")
    gains = {}
    for k, case in enumerate(CASES, 1):
        iy = currents[f"iy{k}"]
        gains[case] = double_injection(volts[f"x{k}"], volts[f"y{k}"], 1 - iy, iy)
    return f, gains


def margins(folder, voltage_file, current_file):
    f, gains = loop_gains(folder, voltage_file, current_file)
    return {case: phase_margin(f, loop) for case, loop in gains.items()}


def main():
    folder = run_dir()
    settled = run_settled_then_held("loop_held.cir", "loop_held.sp", folder)
    differential = margins(folder, "loop_dv.dat", "loop_di.dat")
    common = margins(folder, "loop_cv.dat", "loop_ci.dat")
    figures = {"pm_deg": min(pm for pm, _ in differential.values()),
               "cm_pm_deg": min(pm for pm, _ in common.values())}
    for case in CASES:
        figures[f"pm_{case}_deg"] = differential[case][0]
        figures[f"ugf_{case}_mhz"] = differential[case][1] / 1e6
        figures[f"cm_pm_{case}_deg"] = common[case][0]
        figures[f"cm_ugf_{case}_mhz"] = common[case][1] / 1e6
    finish_held(folder, figures, "loop", settled)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"loop: {error}")
