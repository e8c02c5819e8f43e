import math
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import aperture  # noqa: E402
import track  # noqa: E402
from measure import MeasureError  # noqa: E402

NS = 1e-9
PERIOD = 100 * NS
# each a different fraction of fs away from a multiple of it, so the samples fall at spread phases
FREQUENCIES = np.array([23.8, 76.2, 152.9, 257.1, 404.3, 605.7]) * 1e6
TIMES = 50.5 * NS + PERIOD * np.arange(8)
AMPLITUDE = 0.05
PHASE = 0.3


def held_from_model(tau1, tau2, delay, transfer=aperture.delayed_transfer, noise=0.0, seed=0):
    """Held values of every frequency, each Re(X H exp(j w t)) at the nominal instants, plus an offset."""
    random = np.random.default_rng(seed)
    reference = aperture.sine_phasor(AMPLITUDE, PHASE)
    records = []
    for frequency in FREQUENCIES:
        response = transfer(frequency, tau1, tau2, delay)
        held = np.real(reference * response * np.exp(2j * math.pi * frequency * TIMES)) + 0.012
        records.append(held + noise * AMPLITUDE * random.standard_normal(len(TIMES)))
    return records


def measured_response(records):
    reference = aperture.sine_phasor(AMPLITUDE, PHASE)
    return np.array([aperture.held_ratio(TIMES, held, frequency, reference)[0]
                     for frequency, held in zip(FREQUENCIES, records)])


def conjugate_transfer(frequency, tau1, tau2, delay):
    return np.conj(aperture.delayed_transfer(frequency, tau1, tau2, delay))


def rc_sampler(times, frequency, rc, fall, before=30):
    """Held values of R in series with C, whose conductance falls linearly to zero over `fall` from each instant.

    C dv/dt = g(t) (vin - v), integrated by fourth-order Runge-Kutta from `before` time
    constants ahead of each instant, where v starts on the input.
    """
    def source(t):
        return AMPLITUDE * np.sin(2 * math.pi * frequency * t + PHASE)

    def rate(t, v, conductance):
        return conductance / rc * (source(t) - v)

    t = times - before * rc
    v = source(t)
    stages = [(-before * rc, 0.0, 6000, lambda s: 1.0), (0.0, fall, 400, lambda s: 1 - s / fall)]
    for start, stop, count, conductance in stages:
        step = (stop - start) / count
        for index in range(count):
            s = start + index * step
            k1 = rate(t, v, conductance(s))
            k2 = rate(t + step / 2, v + step / 2 * k1, conductance(s + step / 2))
            k3 = rate(t + step / 2, v + step / 2 * k2, conductance(s + step / 2))
            k4 = rate(t + step, v + step * k3, conductance(s + step))
            v = v + step / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
            t = t + step
    return v


# TRANSFER FUNCTION

def test_transfer_is_a_lagging_pole_without_aperture():
    tau1 = 0.4 * NS
    corner = 1 / (2 * math.pi * tau1)
    assert aperture.transfer(corner, tau1, 0.0) == pytest.approx(1 / (1 + 1j), abs=1e-12)
    assert np.angle(aperture.transfer(corner, tau1, 0.0)) == pytest.approx(-math.pi / 4, abs=1e-12)


def test_transfer_sinc_has_its_first_null_at_one_over_tau2():
    tau2 = 0.8 * NS
    assert aperture.transfer(1 / tau2, 0.4 * NS, tau2) == pytest.approx(0, abs=1e-12)
    # sinc(w tau2) = sin(w tau2/2)/(w tau2/2)
    frequency = 300e6
    x = 2 * math.pi * frequency * tau2 / 2
    window = math.sin(x) / x
    expected = window / (window + 2j * math.pi * frequency * 0.4 * NS)
    assert aperture.transfer(frequency, 0.4 * NS, tau2) == pytest.approx(expected, abs=1e-12)


def test_delay_moves_the_sampling_instant_later():
    frequency = 100e6
    delayed = aperture.delayed_transfer(frequency, 0.4 * NS, 0.2 * NS, 0.5 * NS)
    ratio = delayed / aperture.transfer(frequency, 0.4 * NS, 0.2 * NS)
    assert np.angle(ratio) == pytest.approx(2 * math.pi * frequency * 0.5 * NS, abs=1e-12)


# HELD SAMPLES

def test_sine_fit_known_phasor_and_offset():
    frequency = FREQUENCIES[2]
    values = 0.3 + 0.05 * np.cos(2 * math.pi * frequency * TIMES + 0.7)
    phasor, offset, residual = aperture.sine_fit(TIMES, values, frequency)
    assert phasor == pytest.approx(0.05 * np.exp(0.7j), abs=1e-12)
    assert offset == pytest.approx(0.3, abs=1e-12)
    assert residual < 1e-12


def test_held_ratio_reads_a_delayed_sine_as_a_lag():
    frequency = FREQUENCIES[1]
    lag = 0.6
    held = 0.5 * AMPLITUDE * np.sin(2 * math.pi * frequency * TIMES + PHASE - lag)
    ratio, residual = aperture.held_ratio(TIMES, held, frequency, aperture.sine_phasor(AMPLITUDE, PHASE))
    assert ratio == pytest.approx(0.5 * np.exp(-1j * lag), abs=1e-12)
    assert residual < 1e-12


def test_sine_fit_rejects_bad_records():
    frequency = FREQUENCIES[0]
    good = np.sin(2 * math.pi * frequency * TIMES)
    with pytest.raises(MeasureError):
        aperture.sine_fit(TIMES[:4], good[:4], frequency)
    with pytest.raises(MeasureError):
        aperture.sine_fit(TIMES, np.where(np.arange(len(TIMES)) == 3, np.nan, good), frequency)
    with pytest.raises(MeasureError):
        aperture.sine_fit(TIMES, good, 0.0)
    with pytest.raises(MeasureError):
        aperture.sine_fit(TIMES, good, -frequency)
    with pytest.raises(MeasureError):
        aperture.sine_fit(TIMES, good[:-1], frequency)
    # coherent with the clock: every sample at one phase
    with pytest.raises(MeasureError):
        aperture.sine_fit(TIMES, good, 20e6)
    with pytest.raises(MeasureError):
        aperture.held_ratio(TIMES, good, frequency, 0.0)


def test_sine_fit_rejects_a_sample_that_decides_alone():
    frequency = 10e6
    times = np.array([0.0, 0.0, 0.0, 0.0, 25.0, 50.0]) * NS
    with pytest.raises(MeasureError):
        aperture.sine_fit(times, np.cos(2 * math.pi * frequency * times), frequency)


# TRACK FIT

@pytest.mark.parametrize("tau1, tau2", [(0.4 * NS, 0.8 * NS), (0.8 * NS, 0.4 * NS)])
def test_fit_returns_both_time_constants(tau1, tau2):
    delay = 0.15 * NS
    result = aperture.fit_track(FREQUENCIES, measured_response(held_from_model(tau1, tau2, delay, noise=1e-3)))
    assert result["tau1"] == pytest.approx(tau1, rel=0.1)
    assert result["tau2"] == pytest.approx(tau2, rel=0.1)
    assert result["delay"] == pytest.approx(delay, abs=0.05 * NS)
    assert result["misfit"] < 0.01


@pytest.mark.parametrize("tau1, tau2", [(0.4 * NS, 0.8 * NS), (0.8 * NS, 0.4 * NS)])
def test_fit_tells_a_factor_of_two_in_either_time_constant(tau1, tau2):
    for wrong1, wrong2 in [(2 * tau1, tau2), (tau1, 2 * tau2), (tau1 / 2, tau2), (tau1, tau2 / 2)]:
        result = aperture.fit_track(FREQUENCIES, measured_response(held_from_model(wrong1, wrong2, 0.0)))
        missed1 = abs(result["tau1"] / tau1 - 1) > 0.1
        missed2 = abs(result["tau2"] / tau2 - 1) > 0.1
        assert missed1 or missed2


def test_fit_catches_a_swapped_phase_sign():
    tau1, tau2 = 0.4 * NS, 0.8 * NS
    records = held_from_model(tau1, tau2, 0.15 * NS, transfer=conjugate_transfer)
    try:
        result = aperture.fit_track(FREQUENCIES, measured_response(records))
    except MeasureError:
        return
    missed = abs(result["tau1"] / tau1 - 1) > 0.1 or abs(result["tau2"] / tau2 - 1) > 0.1
    assert missed or result["misfit"] > 0.05


def test_fit_rejects_bad_responses(monkeypatch):
    response = aperture.delayed_transfer(FREQUENCIES, 0.4 * NS, 0.8 * NS, 0.0)
    with pytest.raises(MeasureError):
        aperture.fit_track(FREQUENCIES[:3], response[:3])
    with pytest.raises(MeasureError):
        aperture.fit_track(FREQUENCIES, np.where(np.arange(6) == 2, np.nan, response))
    with pytest.raises(MeasureError):
        aperture.fit_track(np.where(np.arange(6) == 0, 0.0, FREQUENCIES), response)
    with pytest.raises(MeasureError):
        aperture.fit_track(np.where(np.arange(6) == 0, -FREQUENCIES[0], FREQUENCIES), response)
    with pytest.raises(MeasureError):
        aperture.fit_track(np.where(np.arange(6) == 1, FREQUENCIES[0], FREQUENCIES), response)
    with pytest.raises(MeasureError):
        aperture.fit_track(FREQUENCIES, np.where(np.arange(6) == 4, 0, response))
    random = np.random.default_rng(1)
    with pytest.raises(MeasureError):
        aperture.fit_track(FREQUENCIES, random.normal(size=6) + 1j * random.normal(size=6))
    monkeypatch.setattr(aperture, "ITERATIONS", 1)
    with pytest.raises(MeasureError):
        aperture.fit_track(FREQUENCIES, response * np.exp(0.3j))


# BANDWIDTH

def crossing_on_a_grid(tau1, tau2):
    """First frequency where |H| falls under 1/sqrt(2), from the paper's formula on a dense grid."""
    frequency = np.linspace(1e6, 2e9, 2_000_001)
    x = math.pi * frequency * tau2
    window = np.where(x == 0, 1.0, np.sin(x) / np.where(x == 0, 1.0, x))
    magnitude = np.abs(window) / np.sqrt(window ** 2 + (2 * math.pi * frequency * tau1) ** 2)
    return frequency[np.argmax(magnitude < 1 / math.sqrt(2))]


def test_bandwidth_without_aperture_is_the_rc_corner():
    assert aperture.bandwidth(0.4 * NS, 0.0) == pytest.approx(1 / (2 * math.pi * 0.4 * NS), rel=1e-9)


@pytest.mark.parametrize("tau1, tau2, expected_mhz", [(0.4 * NS, 0.8 * NS, 348.84), (0.8 * NS, 0.4 * NS, 196.92)])
def test_bandwidth_in_either_order(tau1, tau2, expected_mhz):
    result = aperture.bandwidth(tau1, tau2)
    assert result == pytest.approx(crossing_on_a_grid(tau1, tau2), abs=2e3)
    assert result / 1e6 == pytest.approx(expected_mhz, abs=0.01)
    assert abs(np.abs(aperture.transfer(result, tau1, tau2)) - 1 / math.sqrt(2)) < 1e-9


def test_bandwidth_stays_in_the_main_lobe():
    # the aperture dominates: the crossing comes before the null at 1/tau2, although the
    # sinc's side lobes cross 2 pi f tau1 again for the smaller tau1
    tau2 = 1.0 * NS
    for tau1 in np.array([2.0, 2.87, 5.0, 8.0, 20.0]) * 1e-12:
        result = aperture.bandwidth(tau1, tau2)
        assert result < 1 / tau2
        assert result == pytest.approx(crossing_on_a_grid(tau1, tau2), abs=2e3)


def test_bandwidth_rejects_bad_constants():
    for tau1, tau2 in [(0.0, 0.4 * NS), (-0.4 * NS, 0.4 * NS), (0.4 * NS, -0.1 * NS), (math.nan, 0.0)]:
        with pytest.raises(MeasureError):
            aperture.bandwidth(tau1, tau2)


# TIME DOMAIN

def test_rc_sampler_with_a_conductance_ramp_agrees_with_the_formula():
    # The conductance itself falls linearly to zero over T_f. That is the edge of the paper's
    # trapezoid sampling pulse, so the formula takes tau2 = T_f here; the paper's fraction of
    # the gate fall (section 3 and Appendix II) only maps a gate fall onto such a ramp. We
    # compare the fitted tau1 with R C and the fitted tau2 with T_f.
    rc = 0.4 * NS
    fall = 0.4 * NS
    reference = aperture.sine_phasor(AMPLITUDE, PHASE)
    response = [aperture.held_ratio(TIMES, rc_sampler(TIMES, frequency, rc, fall), frequency, reference)[0]
                for frequency in FREQUENCIES]
    result = aperture.fit_track(FREQUENCIES, np.array(response))
    assert result["tau1"] == pytest.approx(rc, rel=0.1)
    assert result["tau2"] == pytest.approx(fall, rel=0.1)
    assert 0 < result["delay"] < fall
    assert result["misfit"] < 0.01
    assert aperture.bandwidth(result["tau1"], result["tau2"]) == pytest.approx(aperture.bandwidth(rc, fall), rel=0.05)


def test_formula_departs_from_a_ramp_much_longer_than_rc():
    # the held value then follows the last sqrt(R C T_f) of the ramp, which no sinc describes
    rc = 0.4 * NS
    fall = 3.2 * NS
    reference = aperture.sine_phasor(AMPLITUDE, PHASE)
    response = [aperture.held_ratio(TIMES, rc_sampler(TIMES, frequency, rc, fall), frequency, reference)[0]
                for frequency in FREQUENCIES]
    assert aperture.fit_track(FREQUENCIES, np.array(response))["misfit"] > 0.05


# BENCH READING

def falling_phase(t, falls, high=1.2, fall=0.3 * NS):
    """high until each listed time, then a linear fall to zero over `fall`, back high 20 ns later."""
    v = np.full_like(t, high)
    for moment in falls:
        ramp = np.clip((t - moment) / fall, 0, 1)
        inside = (t >= moment) & (t < moment + 20 * NS)
        v = np.where(inside, high * (1 - ramp), v)
    return v


def test_held_value_is_read_where_the_phase_crosses_the_turn_off_level():
    t = np.linspace(0, 300 * NS, 300001)
    bottom = falling_phase(t, [50 * NS, 150 * NS, 250 * NS])
    off = np.full_like(t, 0.6)
    held = 1e6 * t
    samples = track.held_samples(t, held, bottom, off)
    assert [instant / NS for instant, _ in samples] == pytest.approx([50.15, 150.15, 250.15], abs=1e-6)
    assert [value for _, value in samples] == pytest.approx([1e6 * instant for instant, _ in samples], abs=1e-9)
    with pytest.raises(MeasureError):
        track.held_samples(t, held, bottom, np.full_like(t, 1.15))


def test_gate_aperture_is_the_fall_from_the_top_to_the_turn_off_level():
    t = np.linspace(0, 300 * NS, 300001)
    bottom = falling_phase(t, [50 * NS, 150 * NS, 250 * NS])
    off = np.full_like(t, 0.6)
    assert track.gate_aperture(t, bottom, off, 100 * NS) == pytest.approx(0.15 * NS, rel=1e-4)
    assert track.gate_aperture(t, bottom, np.full_like(t, 0.3), 0.0) == pytest.approx(0.225 * NS, rel=1e-4)
    with pytest.raises(MeasureError):
        track.gate_aperture(t, bottom, off, 260 * NS)
