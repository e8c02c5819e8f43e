import csv
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import measure  # noqa: E402
from measure import FS, MeasureError  # noqa: E402

FIRST_EDGE = 50.5e-9  # rig.inc: first rising clk edge
STEP_TIME = 3e-6      # step.sp: the input step


def step(folder, picture, run_name):
    columns = measure.read_columns(os.path.join(folder, "step.dat"), ["outp", "outn"])
    t, outp = columns["outp"]
    difference = outp - columns["outn"][1]
    times = measure.sample_times(FIRST_EDGE + 20e-7, 51)
    figure, axis = plt.subplots(figsize=(6.4, 3.4), dpi=100)
    shown = (t > 2e-6) & (t < times[-1])
    axis.plot(t[shown] * 1e6, difference[shown] * 1e3, linewidth=0.7, label="output, continuous")
    axis.plot(times * 1e6, measure.sample(t, difference, times) * 1e3, ".", label="sampled 5 ns before each edge")
    axis.axvline(STEP_TIME * 1e6, color="0.6", linestyle=":", label="50 mV input step")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("differential output (mV)")
    axis.set_title(f"Step response at tt, extracted dsh ({run_name})", fontsize=8)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(picture)


def spectrum(folder, picture, run_name):
    columns = measure.read_columns(os.path.join(folder, "tone.dat"), ["outp", "outn", "inp", "inn"])
    t = columns["outp"][0]
    times = measure.sample_times(FIRST_EDGE + 129e-7, 128)
    output = measure.sample(t, columns["outp"][1] - columns["outn"][1], times)
    lines = measure.line_amplitudes(output)
    dbc = 20 * np.log10(np.maximum(lines, 1e-12) / lines[13])
    figure, axis = plt.subplots(figsize=(6.4, 3.4), dpi=100)
    axis.stem(np.arange(len(dbc)) * FS / 128 / 1e6, dbc, bottom=-140, markerfmt=".", basefmt=" ")
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("dBc")
    axis.set_ylim(-140, 5)
    axis.set_title(f"Output spectrum at tt, 1.0156 MHz 0.4 Vpp, last 128 clocks, extracted dsh ({run_name})",
                   fontsize=8)
    axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(picture)


def seeds(csv_path, picture, run_name):
    with open(csv_path) as handle:
        rows = list(csv.DictReader(line for line in handle if not line.startswith("#")))
    if not rows:
        raise MeasureError(f"{csv_path}: no rows")
    panels = [("spur_dbc", "spur at fs/2 - fin (dBc)", 55), ("sfdr_db", "SFDR (dB)", 60),
              ("rejection_db", "supply rejection (dB)", 40)]
    figure, axes = plt.subplots(1, 3, figsize=(9.0, 3.0), dpi=100)
    for axis, (name, label, limit) in zip(axes, panels):
        for corner in ("tt", "ss_cold"):
            values = [float(row["value"]) for row in rows if row["figure"] == name and row["corner"] == corner]
            axis.hist(values, bins=12, alpha=0.6, label=f"{corner} ({len(values)})")
        axis.axvline(limit, color="red", linestyle="--", label=f"limit {limit}")
        axis.set_xlabel(label, fontsize=8)
        axis.tick_params(labelsize=7)
        axis.legend(fontsize=6)
    axes[0].set_ylabel("seeds")
    figure.suptitle(f"40 mismatch seeds, extracted dsh ({run_name})", fontsize=8)
    figure.tight_layout()
    figure.savefig(picture)


if __name__ == "__main__":
    plots = {"step": step, "spectrum": spectrum, "seeds": seeds}
    if len(sys.argv) != 5 or sys.argv[1] not in plots:
        sys.exit("usage: plot_datasheet.py step|spectrum|seeds SOURCE PICTURE RUN_NAME")
    try:
        plots[sys.argv[1]](*sys.argv[2:])
    except MeasureError as error:
        sys.exit(f"plot_datasheet: {error}")
