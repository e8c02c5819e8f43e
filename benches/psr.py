import os
import sys

from measure import (MeasureError, print_figures, probe_figures, read_columns, run_dir, sample, sample_times,
                     worst_bin_rejection)

FIRST_EDGE = 50.5e-9  # rig.inc: first rising clk edge


def main():
    folder = run_dir()
    columns = read_columns(os.path.join(folder, "psr.dat"), ["outp", "outn", "vdd"])
    t = columns["outp"][0]
    times = sample_times(FIRST_EDGE + 61e-7, 100)
    output = sample(t, columns["outp"][1] - columns["outn"][1], times)
    supply = sample(t, columns["vdd"][1], times)
    worst, parts = worst_bin_rejection(output, supply, [("tone", 10, 10), ("image", 40, 10)])
    figures = {"rejection_db": worst, "rejection_tone_db": parts["tone"], "rejection_image_db": parts["image"]}
    figures.update(probe_figures(folder, times))
    print_figures(figures)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"psr: {error}")
