import os
import sys

import numpy as np

from measure import (MeasureError, chain_capacitors, charge_step_error_pct, print_figures, probe_figures, read_columns,
                     run_dir, sample_times, settle_ns)

FIRST_EDGE = 50.5e-9  # rig.inc: first rising clk edge
EDGE = FIRST_EDGE + 30e-7  # the edge that samples the step; the next period drives it out


def rising(t, v, after, level):
    index = np.nonzero((t[1:] > after) & (v[:-1] < level) & (v[1:] >= level))[0]
    if len(index) == 0:
        raise MeasureError(f"no rising edge after {after:.4e}")
    i = index[0]
    return t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def main():
    folder = run_dir()
    columns = read_columns(os.path.join(folder, "settle.dat"), ["outp", "outn", "p1", "p2", "inp", "inn"])
    t, outp = columns["outp"]
    difference = outp - columns["outn"][1]
    level = 0.5 * max(columns["p1"][1].max(), columns["p2"][1].max())
    start = min(rising(t, columns[name][1], EDGE, level) for name in ("p1", "p2"))
    end = EDGE + 1e-7 - 5e-9
    before = EDGE - 5e-9

    # static error against the charge relation
    caps = chain_capacitors(os.path.join(folder, "cells.spice"))
    input_difference = columns["inp"][1] - columns["inn"][1]
    step = np.interp(EDGE, t, input_difference) - np.interp(EDGE - 1e-7, t, input_difference)
    error = charge_step_error_pct(caps["ch"], caps["ci"], caps["cf"], caps["cd"], step,
                                  np.interp(before, t, difference), np.interp(end, t, difference))

    figures = {"settle_ns": settle_ns(t, difference, start, end),
               "step_v": float(np.interp(end, t, difference) - np.interp(start, t, difference)),
               "static_error_pct": error}
    figures.update(probe_figures(folder, sample_times(FIRST_EDGE + 10e-7, 22)))
    print_figures(figures)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"settle: {error}")
