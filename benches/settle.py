import os
import sys

import numpy as np

from measure import MeasureError, print_figures, read_columns, run_dir, settle_ns

FIRST_EDGE = 50.5e-9  # rig.inc: first rising clk edge
EDGE = FIRST_EDGE + 30e-7  # the edge that samples the step; the next period drives it out


def rising(t, v, after, level):
    index = np.nonzero((t[1:] > after) & (v[:-1] < level) & (v[1:] >= level))[0]
    if len(index) == 0:
        raise MeasureError(f"no rising edge after {after:.4e}")
    i = index[0]
    return t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def main():
    columns = read_columns(os.path.join(run_dir(), "settle.dat"), ["outp", "outn", "p1", "p2"])
    t, outp = columns["outp"]
    difference = outp - columns["outn"][1]
    level = 0.5 * max(columns["p1"][1].max(), columns["p2"][1].max())
    start = min(rising(t, columns[name][1], EDGE, level) for name in ("p1", "p2"))
    end = EDGE + 1e-7 - 5e-9
    print_figures({"settle_ns": settle_ns(t, difference, start, end),
                   "step_v": float(np.interp(end, t, difference) - np.interp(start, t, difference))})


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"settle: {error}")
