import os
import sys

from measure import (MeasureError, chain_capacitors, decay_corner_khz, expected_corner_khz, print_figures,
                     probe_figures, read_columns, run_dir, sample, sample_times)

FIRST_EDGE = 50.5e-9  # rig.inc: first rising clk edge
STEP_EDGE = 30        # the first sampling edge after the step at 3 us
FIT = range(4, 30)    # clocks after the step, past the sharing pole


def main():
    folder = run_dir()
    columns = read_columns(os.path.join(folder, "step.dat"), ["outp", "outn"])
    t, outp = columns["outp"]
    difference = outp - columns["outn"][1]
    base = sample(t, difference, sample_times(FIRST_EDGE + (STEP_EDGE - 10) * 1e-7, 10)).mean()
    times = sample_times(FIRST_EDGE + (STEP_EDGE + 1) * 1e-7, 40)
    after = sample(t, difference, times) - base
    corner = decay_corner_khz(after[list(FIT)])

    caps = chain_capacitors(os.path.join(folder, "cells.spice"))
    expected = expected_corner_khz(caps["cf"], caps["cd"])
    figures = {"corner_khz": corner, "expected_khz": expected, "corner_error_pct": 100 * (corner - expected) / expected}
    figures.update(probe_figures(folder, times))
    print_figures(figures)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"step: {error}")
