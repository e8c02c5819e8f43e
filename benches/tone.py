import os
import sys

import numpy as np

from measure import (FS, MeasureError, line_amplitudes, print_figures, probe_figures, read_columns, run_dir, sample,
                     sample_times, tone_figures)

FIRST_EDGE = 50.5e-9  # rig.inc: first rising clk edge
WINDOW = 128


def tone_bin(frequency):
    """Bin of a tone that is coherent with the last 128 clocks."""
    exact = frequency * WINDOW / FS
    if abs(exact - round(exact)) > 1e-6 or not 0 < round(exact) < WINDOW // 2:
        raise MeasureError(f"{frequency} Hz is not a whole bin of {WINDOW} clocks")
    return int(round(exact))


def main():
    folder = run_dir()
    frequency = float(os.environ.get("SIGNOFF_FIN", "1.015625e6"))
    columns = read_columns(os.path.join(folder, "tone.dat"), ["outp", "outn", "inp", "inn"])
    times = sample_times(FIRST_EDGE + 129e-7, WINDOW)
    t = columns["outp"][0]
    output = sample(t, columns["outp"][1] - columns["outn"][1], times)
    reference = sample(t, columns["inp"][1] - columns["inn"][1], times)
    expected = tone_bin(frequency)
    found = int(np.argmax(line_amplitudes(reference)[1:])) + 1
    if found != expected:
        raise MeasureError(f"the input's tone is in bin {found}, not in bin {expected} of {frequency} Hz")
    figures = tone_figures(output, reference, expected)
    figures.update(probe_figures(folder, times))
    print_figures(figures)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"tone: {error}")
