import os
import sys

from measure import (MeasureError, print_figures, probe_figures, read_columns, run_dir, sample, sample_times,
                     tone_figures)

FIRST_EDGE = 50.5e-9  # rig.inc: first rising clk edge
TONE_BIN = 13


def main():
    folder = run_dir()
    columns = read_columns(os.path.join(folder, "tone.dat"), ["outp", "outn", "inp", "inn"])
    times = sample_times(FIRST_EDGE + 129e-7, 128)
    t = columns["outp"][0]
    output = sample(t, columns["outp"][1] - columns["outn"][1], times)
    reference = sample(t, columns["inp"][1] - columns["inn"][1], times)
    figures = tone_figures(output, reference, TONE_BIN)
    figures.update(probe_figures(folder, times))
    print_figures(figures)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"tone: {error}")
