import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

LENGTHS = ["0.13", "0.2", "0.3", "0.5", "1.0"]


def main(data_file, picture):
    data = np.loadtxt(data_file)
    if data.shape[1] != 4 * len(LENGTHS):
        sys.exit(f"{data_file}: {data.shape[1]} columns, expected {4 * len(LENGTHS)}")
    level = data[:, 0]
    figure, axis = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for index, length in enumerate(LENGTHS):
        nmos = data[:, 4 * index + 1]
        pmos = data[:, 4 * index + 3]
        line, = axis.semilogy(level, nmos, label=f"NMOS L {length} um")
        axis.semilogy(level, pmos, linestyle="--", color=line.get_color(), label=f"PMOS L {length} um")
    axis.axvspan(0.1, 0.3, color="0.9", label="input and X levels")
    axis.axvspan(0.45, 0.65, color="0.8", label="output levels")
    axis.set_xlabel("level (V)")
    axis.set_ylabel("on-resistance x width (ohm um)")
    axis.set_ylim(3e2, 1e7)
    axis.set_title("Switch on-resistance at ss, -40 C, 1.08 V (schematic)")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=6, ncol=2)
    figure.tight_layout()
    figure.savefig(picture)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_sweep.py DATA PICTURE")
    main(sys.argv[1], sys.argv[2])
