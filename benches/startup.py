import os
import sys

import numpy as np

from measure import MeasureError, print_figures, read_columns, run_dir, sample, sample_times

FIRST_EDGE = 50.5e-9  # startup.sp: first rising clk edge
CLOCKS = 79
NAMES = ["outp", "outn", "gp", "gn", "vcms", "vcmi", "vcmo", "vbp", "vbn"]


def settled_after(times, values, tolerance):
    """First time after which values stay within tolerance of their mean over the last ten."""
    final = values[-10:].mean()
    outside = np.nonzero(np.abs(values - final) > tolerance)[0]
    if len(outside) == 0:
        return times[0], final
    if outside[-1] >= len(values) - 10:
        raise MeasureError("not settled by the end of the run")
    return times[outside[-1] + 1], final


def main():
    columns = read_columns(os.path.join(run_dir(), "startup.dat"), NAMES)
    t = columns["outp"][0]
    times = sample_times(FIRST_EDGE, CLOCKS)
    times = times[times > 0]
    at = {name: sample(t, columns[name][1], times) for name in NAMES}
    ready = {}
    ready["output_cm"], ocm = settled_after(times, (at["outp"] + at["outn"]) / 2, 5e-3)
    for name in ("vcms", "vcmi", "vcmo", "vbp", "vbn"):
        ready[name], _ = settled_after(times, at[name], 2e-3)

    # The input common mode recovers through the damping capacitors' reset alone, with a
    # time constant of about 3 us; it is recorded beside the row, not part of it.
    gcm = (at["gp"] + at["gn"]) / 2
    print_figures({"startup_us": max(ready.values()) * 1e6, "ocm_v": ocm, "gcm_v": gcm[-1],
                   "gcm_drift_mv": (gcm[-1] - gcm[-21]) * 1e3})


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"startup: {error}")
