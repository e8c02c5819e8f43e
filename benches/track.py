import math
import os
import sys

import numpy as np

from aperture import bandwidth, fit_track, held_ratio, sine_fit
from measure import (MeasureError, cmim_farad, crossings, print_figures, read_complex, read_raw, run_dir,
                     subckt_capacitors)

# track.sp: one tone a segment, the first from FIRST on
FREQUENCIES = [23.8e6, 76.2e6, 152.9e6, 257.1e6, 404.3e6, 605.7e6]
FIRST = 0.2e-6
SEGMENT = 0.6e-6
SAMPLES = 6        # sampling instants in each segment, paths A and B in turn
REST_FREQUENCY = 1e6
REFERENCE_UM = 10.0  # track.sp: side of the reference cap_cmim
RS = 50.0


def held_samples(t, held, bottom, off):
    """(instant, held value) of one path, where its bottom-plate phase falls through the turn-off level."""
    if not 0.1 * bottom.max() < off.mean() < 0.9 * bottom.max():
        raise MeasureError(f"turn-off level {off.mean():.3g} V outside the phase's swing")
    instants = crossings(t, bottom - off, 0.0, -1)
    return [(instant, float(np.interp(instant, t, held))) for instant in instants]


def gate_aperture(t, bottom, off, after):
    """Time the bottom-plate phase would take from its high level to the turn-off level at its 10 to 90 %
    slope, the span over which the switch's conductance falls to zero (the mean over its falls)."""
    high = bottom.max()
    level = off.mean()
    starts = crossings(t, bottom, 0.9 * high, -1)
    ends = crossings(t, bottom, 0.1 * high, -1)
    spans = []
    for start in starts[starts > after]:
        later = ends[ends > start]
        if len(later):
            spans.append(later[0] - start)
    if not spans:
        raise MeasureError(f"no complete fall of the bottom-plate phase after {after:.2e} s")
    return (high - level) / (0.8 * high) * float(np.mean(spans))


def segment_response(t, source, samples, number):
    """Held over input ratio and relative sine-fit residual of the tone in one segment."""
    start = FIRST + number * SEGMENT
    stop = start + SEGMENT
    chosen = [(instant, value) for instant, value in samples if start < instant < stop]
    if len(chosen) != SAMPLES:
        raise MeasureError(f"{len(chosen)} sampling instants in {start:.2e}..{stop:.2e} s, {SAMPLES} expected")
    frequency = FREQUENCIES[number]
    window = (t > start) & (t < stop)
    reference, _, residual = sine_fit(t[window], source[window], frequency)
    if residual > 1e-3 * abs(reference):
        raise MeasureError(f"the input in {start:.2e}..{stop:.2e} s is not a {frequency:.4g} Hz tone")
    instants, values = zip(*chosen)
    return held_ratio(np.array(instants), np.array(values), frequency, reference)


def rest_path(z, reference):
    """Path resistance, the corner's cap_cmim scale against the drawn size, and the capacitance
    across CH, from the impedances across CH at rest and across the reference cap_cmim at
    REST_FREQUENCY. 1/Z = 1/R + j w C across CH."""
    omega = 2 * math.pi * REST_FREQUENCY
    admittance = 1 / z
    if admittance.real <= 0 or admittance.imag <= 0:
        raise MeasureError(f"admittance {admittance:.4g} S across CH is not a resistance beside a capacitance")
    scale = (1 / reference).imag / omega / cmim_farad(REFERENCE_UM, REFERENCE_UM)
    if not 0.8 < scale < 1.2:
        raise MeasureError(f"reference cap_cmim reads {scale:.3f} of its drawn value")
    return 1 / admittance.real, scale, admittance.imag / omega


def rest_time_constant(folder):
    """Rs + R_TG + R_bottom of the path at rest, CH, and the capacitance across CH's plates.

    CH is the drawn cap_cmim between tap and bap in the simulated netlist, scaled by the
    corner's capacitance of the reference cap_cmim against its own drawn size. The capacitance
    across also holds the plates' parasitics as the path's resistance sees them.
    """
    frequency, columns = read_complex(os.path.join(folder, "track_rest.dat"), ["z", "reference"])
    if not math.isclose(frequency[0], REST_FREQUENCY, rel_tol=1e-6):
        raise MeasureError(f"track_rest.dat starts at {frequency[0]:.4g} Hz, expected {REST_FREQUENCY:.0f} Hz")
    resistance, scale, across = rest_path(columns["z"][0], columns["reference"][0])
    drawn = subckt_capacitors(os.path.join(folder, "cells.spice"), "dsh").get(("bap", "tap"))
    if drawn is None:
        raise MeasureError("cells.spice: no cap_cmim between tap and bap in dsh")
    return resistance, scale * drawn, across


def main():
    folder = run_dir()
    raw = read_raw(os.path.join(folder, "track.raw"))
    try:
        t = raw["time"]
        source = raw["input"]
        path_a = held_samples(t, raw["held_a"], raw["v(p1d)"], raw["v(off_bottom)"])
        path_b = held_samples(t, raw["held_b"], raw["v(p2d)"], raw["v(off_bottom)"])
        aperture_a = gate_aperture(t, raw["v(p1d)"], raw["v(off_bottom)"], FIRST)
        aperture_b = gate_aperture(t, raw["v(p2d)"], raw["v(off_bottom)"], FIRST)
    except KeyError as error:
        raise MeasureError(f"track.raw has no vector {error}")
    samples = sorted(path_a + path_b)

    response = []
    residuals = []
    for number in range(len(FREQUENCIES)):
        ratio, residual = segment_response(t, source, samples, number)
        response.append(ratio)
        residuals.append(residual)
    response = np.array(response)
    fit = fit_track(FREQUENCIES, response)

    with open(os.path.join(folder, "track_response.dat"), "w") as handle:
        for frequency, ratio, residual in zip(FREQUENCIES, response, residuals):
            handle.write(f"{frequency:.6e} {ratio.real:.9e} {ratio.imag:.9e} {residual:.4e}\n")

    resistance, capacitance, across = rest_time_constant(folder)
    print_figures({
        "tau1_ns": fit["tau1"] * 1e9,
        "tau2_ns": fit["tau2"] * 1e9,
        "t0_ns": fit["delay"] * 1e9,
        "gate_aperture_ns": 0.5 * (aperture_a + aperture_b) * 1e9,
        "bandwidth_mhz": bandwidth(fit["tau1"], fit["tau2"]) / 1e6,
        "fit_residual_pct": fit["misfit"] * 100,
        "rc_ns": resistance * capacitance * 1e9,
        "rc_error_pct": 100 * (resistance * capacitance - fit["tau1"]) / fit["tau1"],
        "r_path_ohm": resistance,
        "r_switches_ohm": resistance - RS,
        "ch_pf": capacitance * 1e12,
        "c_across_pf": across * 1e12,
    })


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"track: {error}")
