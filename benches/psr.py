import os
import sys

from measure import (MeasureError, blackman_harris, print_figures, probe_figures, read_columns, rejection_bins,
                     run_dir, sample, sample_times, worst_bin_rejection)

FIRST_EDGE = 50.5e-9  # rig.inc: first rising clk edge
LINE = 1e6            # psr.sp: supply tone
SKIPPED = 20          # clocks before the record; psr.sp stops 0.6 clock after SKIPPED + RECORD
RECORD = 40


def main():
    folder = run_dir()
    columns = read_columns(os.path.join(folder, "psr.dat"), ["outp", "outn", "vdd"])
    t = columns["outp"][0]
    times = sample_times(FIRST_EDGE + SKIPPED / 10e6, RECORD)
    output = sample(t, columns["outp"][1] - columns["outn"][1], times)
    supply = sample(t, columns["vdd"][1], times)

    # The high-pass is still settling from the start of the supply tone (about 15 clocks at
    # tt), so the record is tapered: its leakage would cost up to 4 dB in an untapered record.
    taper = blackman_harris(RECORD)
    worst, parts = worst_bin_rejection(output * taper, supply * taper, rejection_bins(RECORD, LINE))
    figures = {"rejection_db": worst, "rejection_tone_db": parts["tone"], "rejection_image_db": parts["image"]}
    figures.update(probe_figures(folder, times))
    print_figures(figures)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"psr: {error}")
