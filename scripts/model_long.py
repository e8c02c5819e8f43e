import csv
import os
import sys
import tempfile

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
sys.path.insert(0, HERE)
import measure  # noqa: E402
from measure import FS, MeasureError  # noqa: E402
from model import run_model  # noqa: E402
from seeds40 import equivalent_rms  # noqa: E402

LONG = 4096
TONE_BIN = 416            # 1.015625 MHz, the tone bench's tone
SETTLE = 200              # clocks before the record, past the high-pass transient
CALIBRATION_CH = 0.01     # CH_A against CH_B
CALIBRATION_OFFSET = 1e-3  # offset_a - offset_b, volts
PASSBAND = np.logspace(4, np.log10(5e6), 25)


def read_parameters(path):
    parameters = {}
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if len(words) != 2:
                raise MeasureError(f"{path}: unreadable line {line.strip()}")
            parameters[words[0]] = float(words[1])
    return parameters


def seed_figures(path, corner, figure):
    with open(path) as handle:
        rows = [row for row in csv.reader(line for line in handle if not line.startswith("#"))]
    values = [float(row[4]) for row in rows[1:] if row[0] == corner and row[3] == figure]
    if len(values) < 2:
        raise MeasureError(f"{path}: {len(values)} values of {figure} at {corner}")
    return values


def mismatched(parameters, ch_fraction, offset):
    ch = 0.5 * (parameters["ch_a"] + parameters["ch_b"])
    return dict(parameters, ch_a=ch * (1 + ch_fraction / 2), ch_b=ch * (1 - ch_fraction / 2),
                offset_a=offset / 2, offset_b=-offset / 2)


def sine_gain(samples_in, samples_out, frequency, count):
    """Amplitude ratio of the output to the input at one frequency, by a least-squares sine fit
    over the last count samples (one sample a clock)."""
    n = np.arange(count)
    basis = np.column_stack([np.cos(2 * np.pi * frequency / FS * n), np.sin(2 * np.pi * frequency / FS * n),
                             np.ones(count)])
    fit_in = np.linalg.lstsq(basis, samples_in[-count:], rcond=None)[0]
    fit_out = np.linalg.lstsq(basis, samples_out[-count:], rcond=None)[0]
    return float(np.hypot(*fit_out[:2]) / np.hypot(*fit_in[:2]))


def model_gain_db(folder, parameters, frequency):
    """The model's gain at one frequency, past the high-pass transient."""
    clocks = int(max(600, 3 * FS / frequency)) + 300
    samples_in, samples_out = run_model(folder, "passband", parameters, frequency, clocks)
    return 20 * np.log10(sine_gain(samples_in, samples_out, frequency, clocks - 300))


def main(parameter_file, seeds_csv, run_name, spectrum_png, passband_png, points_csv=None):
    base = read_parameters(parameter_file)
    quiet = dict(base, noise=0.0)
    with tempfile.TemporaryDirectory() as folder:
        tone = FS * TONE_BIN / LONG

        # MISMATCH FROM THE 40 SEEDS
        # a line grows in proportion to its mismatch, so one model run at a known size scales each seed
        samples_in, samples_out = run_model(folder, "calibration", mismatched(quiet, CALIBRATION_CH, 0.0), tone, 256)
        spur_1 = measure.tone_figures(samples_out[128:], samples_in[128:], 13)["spur_dbc"]
        samples_in, samples_out = run_model(folder, "calibration", mismatched(quiet, 0.0, CALIBRATION_OFFSET), tone,
                                            256)
        fs2_1 = measure.tone_figures(samples_out[128:], samples_in[128:], 13)["fs2_dbc"]
        sigma_ch = equivalent_rms(seed_figures(seeds_csv, "tt", "spur_dbc"), spur_1, CALIBRATION_CH)
        sigma_offset = equivalent_rms(seed_figures(seeds_csv, "tt", "fs2_dbc"), fs2_1, CALIBRATION_OFFSET)

        # LONG SPECTRUM
        samples_in, samples_out = run_model(folder, "long", mismatched(base, sigma_ch, sigma_offset), tone,
                                            LONG + SETTLE)
        record = samples_out[SETTLE:]
        figures = measure.tone_figures(record, samples_in[SETTLE:], TONE_BIN)
        spectrum = measure.line_amplitudes(record)
        dbc = 20 * np.log10(np.maximum(spectrum, 1e-12) / spectrum[TONE_BIN])
        noise_bins = [k for k in range(1, len(spectrum)) if k not in (TONE_BIN, LONG // 2 - TONE_BIN, LONG // 2)]
        noise_rms = float(np.sqrt(np.sum(spectrum[noise_bins] ** 2) / 2))

        # PASSBAND
        gains = [model_gain_db(folder, quiet, frequency) for frequency in PASSBAND]
        ideal = [20 * np.log10(abs(measure.chain_response(np.exp(2j * np.pi * f / FS), base["ch_a"], base["ci"],
                                                           base["cf"], base["cd1"]))) for f in PASSBAND]
        points = []
        if points_csv:
            with open(points_csv) as handle:
                rows = [row for row in csv.reader(line for line in handle if not line.startswith("#"))][1:]
            for frequency, gain in ((float(row[0]), float(row[1])) for row in rows):
                points.append((frequency, gain, model_gain_db(folder, quiet, frequency)))

    print(f"spur_1pct_dbc = {spur_1:.2f}")
    print(f"fs2_1mv_dbc = {fs2_1:.2f}")
    print(f"sigma_ch_pct = {100 * sigma_ch:.4f}")
    print(f"sigma_offset_uv = {1e6 * sigma_offset:.2f}")
    print(f"long_spur_dbc = {figures['spur_dbc']:.2f}")
    print(f"long_fs2_dbc = {figures['fs2_dbc']:.2f}")
    print(f"long_sfdr_db = {figures['sfdr_db']:.2f}")
    print(f"long_noise_uvrms = {1e6 * noise_rms:.1f}")
    for frequency, gain, reference in zip(PASSBAND, gains, ideal):
        print(f"passband {frequency / 1e3:9.1f} kHz model {gain:7.3f} dB, ideal charge model {reference:7.3f} dB")
    for frequency, transistors, gain in points:
        print(f"point {frequency / 1e3:9.1f} kHz transistors {transistors:7.3f} dB, model {gain:7.3f} dB, "
              f"difference {gain - transistors:6.3f} dB")

    # PLOTS
    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    axis.plot(np.arange(len(dbc)) * FS / LONG / 1e6, dbc, linewidth=0.6)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("dBc")
    axis.set_ylim(-140, 5)
    axis.set_title(f"Model, {LONG} samples, 1.0156 MHz 0.4 Vpp, one-sigma mismatch and kT/C\n{run_name}", fontsize=8)
    axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(spectrum_png)

    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    axis.semilogx(PASSBAND, gains, label="model, corner parameters")
    axis.semilogx(PASSBAND, ideal, linestyle="--", label="ideal charge model")
    if points:
        axis.semilogx([point[0] for point in points], [point[1] for point in points], "o",
                      label="transistors, extracted dsh (make passband)")
    axis.set_xlabel("input frequency (Hz)")
    axis.set_ylabel("gain (dB)")
    axis.set_ylim(-22, 3)
    axis.set_title(f"Passband at tt\n{run_name}", fontsize=8)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(passband_png)


if __name__ == "__main__":
    if len(sys.argv) not in (6, 7):
        sys.exit("usage: model_long.py PARAMETERS SEEDS_CSV RUN_NAME SPECTRUM_PNG PASSBAND_PNG [POINTS_CSV]")
    try:
        main(*sys.argv[1:])
    except MeasureError as error:
        sys.exit(f"model_long: {error}")
