import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))

from aperture import bandwidth, delayed_transfer, fit_track  # noqa: E402


def main(data_file, picture, run):
    data = np.loadtxt(data_file, ndmin=2)
    if data.shape[1] != 4:
        sys.exit(f"{data_file}: {data.shape[1]} columns, expected 4")
    frequency = data[:, 0]
    response = data[:, 1] + 1j * data[:, 2]
    fit = fit_track(frequency, response)
    corner = bandwidth(fit["tau1"], fit["tau2"])
    dense = np.linspace(1e6, 1.1 * max(frequency.max(), corner), 400)
    model = delayed_transfer(dense, fit["tau1"], fit["tau2"], fit["delay"])

    figure, (magnitude, phase) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 5.0), dpi=100)
    label = (f"fit: tau1 {fit['tau1'] * 1e9:.3f} ns, tau2 {fit['tau2'] * 1e9:.3f} ns, "
             f"t0 {fit['delay'] * 1e9:.3f} ns")
    magnitude.plot(dense / 1e6, 20 * np.log10(np.abs(model)), label=label)
    magnitude.plot(frequency / 1e6, 20 * np.log10(np.abs(response)), "o", label="held samples")
    magnitude.axhline(-3.0103, color="0.6", linestyle=":")
    magnitude.axvline(corner / 1e6, color="0.6", linestyle=":", label=f"-3 dB at {corner / 1e6:.0f} MHz")
    magnitude.set_ylabel("|H| (dB)")
    magnitude.grid(True, alpha=0.3)
    magnitude.legend(fontsize=7)
    phase.plot(dense / 1e6, np.degrees(np.unwrap(np.angle(model))))
    phase.plot(frequency / 1e6, np.degrees(np.unwrap(np.angle(response))), "o")
    phase.set_xlabel("input frequency (MHz)")
    phase.set_ylabel("phase (degrees)")
    phase.grid(True, alpha=0.3)
    magnitude.set_title(f"dsh track response, {run}", fontsize=9)
    figure.tight_layout()
    figure.savefig(picture)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: plot_track.py DATA PICTURE RUN")
    main(sys.argv[1], sys.argv[2], sys.argv[3])
