import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

N = 128
TONE = 13
IMAGE = N // 2 - TONE


def tone(bin_, amplitude, phase=0.3):
    return amplitude * np.sin(2 * np.pi * bin_ * np.arange(N) / N + phase)


# TONE

def test_tone_gain_spur_sfdr():
    reference = tone(TONE, 0.2)
    output = tone(TONE, 0.1) + tone(IMAGE, 1e-4) + tone(39, 3e-4)
    figures = measure.tone_figures(output, reference, TONE)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(0.5), abs=1e-6)
    assert figures["spur_dbc"] == pytest.approx(60.0, abs=1e-6)
    assert figures["sfdr_db"] == pytest.approx(20 * math.log10(0.1 / 3e-4), abs=1e-6)
    assert figures["worst_bin"] == 39


def test_sfdr_takes_the_image_when_it_is_the_larger():
    reference = tone(TONE, 0.2)
    output = tone(TONE, 0.1) + tone(IMAGE, 3e-4) + tone(39, 1e-4)
    figures = measure.tone_figures(output, reference, TONE)
    assert figures["sfdr_db"] == pytest.approx(figures["spur_dbc"], abs=1e-9)
    assert figures["worst_bin"] == IMAGE


def test_fs2_line_reads_as_its_alternation_amplitude():
    reference = tone(TONE, 0.2)
    alternation = 1e-4 * (-1.0) ** np.arange(N)
    output = tone(TONE, 0.1) + alternation + tone(39, 1e-5)
    figures = measure.tone_figures(output, reference, TONE)
    assert figures["fs2_dbc"] == pytest.approx(60.0, abs=1e-6)
    assert figures["sfdr_db"] == pytest.approx(60.0, abs=1e-6)
    assert figures["worst_bin"] == N // 2
    assert figures["spur_dbc"] > 150


def test_line_amplitudes_known_answers():
    amplitudes = measure.line_amplitudes(0.5 + tone(TONE, 0.1) + 0.02 * (-1.0) ** np.arange(N))
    assert amplitudes[0] == pytest.approx(0.5, abs=1e-12)
    assert amplitudes[TONE] == pytest.approx(0.1, abs=1e-12)
    assert amplitudes[-1] == pytest.approx(0.02, abs=1e-12)
    with pytest.raises(MeasureError):
        measure.line_amplitudes(np.ones(N - 1))


def test_tone_rejects_bad_records():
    with pytest.raises(MeasureError):
        measure.tone_figures(tone(TONE, 0.1), tone(TONE, 0.1)[:-1], TONE)
    with pytest.raises(MeasureError):
        measure.tone_figures(np.zeros(N), np.zeros(N), TONE)
    with pytest.raises(MeasureError):
        measure.tone_figures(tone(TONE, 0.1), tone(TONE, 0.1), N // 2)


def test_rejection_is_the_worst_bin_in_either_order():
    supply = tone(10, 0.02)
    first = tone(10, 2e-4) + tone(40, 2e-5)
    second = tone(10, 2e-5) + tone(40, 2e-4)
    bins = [("tone", 10, 10), ("image", 40, 10)]
    worst_first, parts_first = measure.worst_bin_rejection(first, supply, bins)
    worst_second, parts_second = measure.worst_bin_rejection(second, supply, bins)
    assert worst_first == pytest.approx(40.0, abs=1e-6)
    assert worst_second == pytest.approx(40.0, abs=1e-6)
    assert parts_first["image"] == pytest.approx(60.0, abs=1e-6)
    assert parts_second["tone"] == pytest.approx(60.0, abs=1e-6)


def test_rejection_bins_follow_the_record():
    assert measure.rejection_bins(100, 1e6) == [("tone", 10, 10), ("image", 40, 10)]
    assert measure.rejection_bins(40, 1e6) == [("tone", 4, 4), ("image", 16, 4)]
    for count, line in ((30, 1e6), (45, 1e6), (25, 1e6), (40, 3e6), (40, 1.05e6)):
        with pytest.raises(MeasureError):
            measure.rejection_bins(count, line)


def test_tapered_short_record_reads_a_known_rejection():
    count = 40
    clocks = np.arange(count)
    supply = 1.2 + 0.02 * np.sin(2 * np.pi * clocks / 10 + 0.4)
    settling = 2e-3 * np.exp(-(clocks + 20) / 15)
    output = 0.03 + settling + 2e-5 * np.sin(2 * np.pi * clocks / 10 - 0.7) + 2e-4 * np.sin(2 * np.pi * 0.4 * clocks + 1.1)
    taper = measure.blackman_harris(count)
    bins = measure.rejection_bins(count, 1e6)
    worst, parts = measure.worst_bin_rejection(output * taper, supply * taper, bins)
    assert parts["tone"] == pytest.approx(60.0, abs=0.05)
    assert parts["image"] == pytest.approx(40.0, abs=0.05)
    assert worst == pytest.approx(40.0, abs=0.05)

    # the same record untapered reads the settling tail as a line
    _, untapered = measure.worst_bin_rejection(output, supply, bins)
    assert untapered["tone"] < 55


def test_taper_keeps_a_whole_bin_sine_in_its_own_bin():
    taper = measure.blackman_harris(40)
    assert taper[0] == pytest.approx(6e-5, abs=1e-6)
    assert taper[20] == pytest.approx(1.0, abs=1e-9)
    spectrum = np.abs(np.fft.rfft(np.sin(2 * np.pi * 4 * np.arange(40) / 40) * taper))
    assert spectrum[4] == pytest.approx(40 * 0.35875 / 2, rel=1e-9)
    assert spectrum[16] < 1e-12 and spectrum[0] < 1e-12


def test_rejection_fails_on_short_or_garbled_records():
    supply = tone(10, 0.02)
    output = tone(10, 2e-4)
    bins = [("tone", 10, 10), ("image", 40, 10)]
    with pytest.raises(MeasureError):
        measure.worst_bin_rejection(output[:10], supply[:10], bins)
    with pytest.raises(MeasureError):
        measure.worst_bin_rejection(output[:-1], supply, bins)
    garbled = output.copy()
    garbled[7] = np.nan
    with pytest.raises(MeasureError):
        measure.worst_bin_rejection(garbled, supply, bins)
    with pytest.raises(MeasureError):
        measure.worst_bin_rejection(output, np.full(N, 1.2), bins)


# STEP AND SETTLING

def test_decay_corner_matches_the_capacitor_ratio():
    p = 14 / 15
    samples = -0.05 * p ** np.arange(30)
    expected = measure.expected_corner_khz(14.0, 1.0)
    assert expected == pytest.approx(1e4 * math.log(15 / 14) / (2 * math.pi), rel=1e-12)
    assert measure.decay_corner_khz(samples) == pytest.approx(expected, rel=1e-9)


def test_decay_rejects_growth_and_sign_change():
    with pytest.raises(MeasureError):
        measure.decay_corner_khz(0.01 * 1.05 ** np.arange(20))
    with pytest.raises(MeasureError):
        measure.decay_corner_khz(np.cos(np.arange(20)))


def test_settling_of_a_known_exponential():
    tau = 2e-9
    t = np.linspace(0, 200e-9, 200001)
    start = 10e-9
    for sign in (1, -1):
        v = 0.3 + sign * 0.2 * (1 - np.exp(-np.clip(t - start, 0, None) / tau))
        assert measure.settle_ns(t, v, start, 190e-9) == pytest.approx(tau * math.log(1000) * 1e9, rel=2e-3)


def test_charge_step_error_known_answers():
    ch, ci, cf, cd = 4.0, 1.75, 1.4, 0.1
    ideal = ci * ch / (ch + ci) * 0.4 / (cf + cd)
    assert ideal == pytest.approx(0.32463768, rel=1e-6)
    assert measure.charge_step_error_pct(ch, ci, cf, cd, 0.4, 0.0, 0.98 * ideal) == pytest.approx(-2.0, abs=1e-9)
    # the previous output decays by CF/(CF + CD) in the period
    before = 0.03
    after = cf / (cf + cd) * before + ideal
    assert measure.charge_step_error_pct(ch, ci, cf, cd, 0.4, before, after) == pytest.approx(0.0, abs=1e-9)
    # an output of the wrong sign reads as -200 %
    assert measure.charge_step_error_pct(ch, ci, cf, cd, 0.4, 0.0, -ideal) == pytest.approx(-200.0, abs=1e-9)
    with pytest.raises(MeasureError):
        measure.charge_step_error_pct(ch, ci, cf, cd, 0.0, 0.0, ideal)
    with pytest.raises(MeasureError):
        measure.charge_step_error_pct(ch, 0.0, cf, cd, 0.4, 0.0, ideal)


def test_settling_needs_a_step_inside_the_window():
    t = np.linspace(0, 100e-9, 1001)
    v = np.where(t > 60e-9, 1.0, 0.0)
    with pytest.raises(MeasureError):
        measure.settle_ns(t, v, 70e-9, 90e-9)
    with pytest.raises(MeasureError):
        measure.settle_ns(t, v, 70e-9, 200e-9)


# NOISE

def test_ktc_known_answer():
    assert measure.ktc_uv(1e-12, 300) == pytest.approx(64.4, abs=0.05)
    with pytest.raises(MeasureError):
        measure.ktc_uv(0, 300)


def test_noise_sum_and_bad_parts():
    assert measure.noise_sum_uv({"a": 3.0, "b": 4.0}) == pytest.approx(5.0)
    with pytest.raises(MeasureError):
        measure.noise_sum_uv({"a": float("nan")})
    with pytest.raises(MeasureError):
        measure.noise_sum_uv({"a": -1.0})


def impulse(response, count=64, points=4096):
    z = np.exp(2j * np.pi * np.arange(points) / points)
    return np.real(np.fft.ifft(response(z)))[:count]


def test_frozen_noise_responses_known_answers():
    ch, ci, cf, cd = 4.0, 1.75, 1.4, 0.1
    a, p, k = ch / (ch + ci), cf / (cf + cd), ci / (cf + cd)
    h = impulse(lambda z: measure.frozen_ci_response(z, ch, ci, cf, cd))
    assert h[0] == pytest.approx(0.0, abs=1e-9)
    assert h[1] == pytest.approx(k * (p - a), rel=1e-6)
    assert np.sum(impulse(lambda z: measure.frozen_ci_response(z, ch, ci, cf, cd), count=None)) == pytest.approx(-k, rel=1e-6)
    h = impulse(lambda z: measure.frozen_cd_response(z, cf, cd))
    assert h[0] == pytest.approx(0.0, abs=1e-9)
    assert h[1] == pytest.approx(cd / (cf + cd), rel=1e-6)
    assert h[2] == pytest.approx(p * cd / (cf + cd), rel=1e-6)


def write_totals(tmp_path, lines):
    path = tmp_path / "parts.txt"
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def test_noise_contributions_count_each_device_once(tmp_path):
    path = write_totals(tmp_path, [
        "inoise_total = 1.0e-03",
        "onoise_total = 5.0e-05",
        "onoise_total_n.xheld.xota.xinp.nsg13_lv_pmos = 3.0e+05",
        "onoise_total_n.xheld.xota.xinp.nsg13_lv_pmos_flicker = 0.0e+00",
        "onoise_total_n.xheld.xota.xinp.nsg13_lv_pmos_flicker = 1.8e-05",
        "onoise_total_n.xheld.xota.xinp.nsg13_lv_pmos_idid = 2.4e-05",
        "onoise_total_n.xheld.xota.xsinkp.nsg13_lv_nmos_idid = 4.0e-05",
        "onoise_total_r.xheld.xota.rmiller = 1.0e-05",
        "onoise_total_r.xheld.xota.rmiller_thermal = 1.0e-05",
        "onoise_total_n.xheld.xbias.xri.nr1_body thermal noise = 7.0e-05",
    ])
    totals = measure.read_noise_totals(path)
    assert dict(totals)[""] == pytest.approx(5e-5)
    expected = math.sqrt(1.8e-5 ** 2 + 2.4e-5 ** 2 + 4e-5 ** 2 + 1e-5 ** 2)
    assert measure.contribution_rms(totals, ".xota.") == pytest.approx(expected, rel=1e-12)
    assert measure.contribution_rms(totals, ".xbias.") == pytest.approx(7e-5, rel=1e-12)
    with pytest.raises(MeasureError):
        measure.contribution_rms(totals, ".xcmfb.")


def test_noise_totals_reject_garbled_and_missing(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_noise_totals(str(tmp_path / "none.txt"))
    with pytest.raises(MeasureError):
        measure.read_noise_totals(write_totals(tmp_path, ["onoise_total = 1e-5", "onoise_total_r1 = abc"]))
    with pytest.raises(MeasureError):
        measure.read_noise_totals(write_totals(tmp_path, ["onoise_total_r1 = 1e-5"]))


def test_band_gain_of_white_noise():
    assert measure.band_rms_gain(lambda z: np.ones_like(z), 0, 5e6) == pytest.approx(1.0, rel=1e-9)
    assert measure.band_rms_gain(lambda z: 2 * np.ones_like(z), 0, 1.25e6) == pytest.approx(1.0, rel=1e-9)


def test_integrated_density():
    f = np.linspace(1e3, 1e6 + 1e3, 1001)
    assert measure.integrate_psd(f, np.full_like(f, 10e-9)) == pytest.approx(10e-9 * 1e3, rel=1e-9)
    with pytest.raises(MeasureError):
        measure.integrate_psd(f[::-1], np.full_like(f, 1e-9))


# FILES

def test_read_columns_and_its_failures(tmp_path):
    good = tmp_path / "good.dat"
    good.write_text(" 0 1 0 2\n 1e-9 1.5 1e-9 2.5\n")
    columns = measure.read_columns(str(good), ["a", "b"])
    assert columns["b"][1].tolist() == [2.0, 2.5]
    with pytest.raises(MeasureError):
        measure.read_columns(str(tmp_path / "missing.dat"), ["a"])
    garbled = tmp_path / "garbled.dat"
    garbled.write_text(" 0 1 0 2\n 1e-9 nan? 1e-9 2\n")
    with pytest.raises(MeasureError):
        measure.read_columns(str(garbled), ["a", "b"])
    with pytest.raises(MeasureError):
        measure.read_columns(str(good), ["a", "b", "c"])


def test_read_op_and_its_failures(tmp_path):
    good = tmp_path / "op.dat"
    good.write_text(" 0 0.25 0 0.55\n")
    assert measure.read_op(str(good), ["g", "o"]) == {"g": 0.25, "o": 0.55}
    bad = tmp_path / "bad.dat"
    bad.write_text(" 0 0.25\n 0 0.3\n")
    with pytest.raises(MeasureError):
        measure.read_op(str(bad), ["g"])


def test_capacitors_from_a_netlist():
    caps = measure.subckt_capacitors(os.path.join(HERE, "cases", "hpnet_caps.sp"), "hpnet")
    unit = measure.cmim_farad(8.313, 8.313)
    assert unit == pytest.approx(105e-15, rel=2e-3)
    assert caps[("gp", "outn")] == pytest.approx(2 * unit)
    assert caps[("d1pg", "d1po")] == pytest.approx(unit)
    assert len(caps) == 2
    with pytest.raises(MeasureError):
        measure.subckt_capacitors(os.path.join(HERE, "cases", "hpnet_caps.sp"), "dsh")


# LOOP GAIN

def two_pole(f, gain=1000.0, first=1e5, second=100e6):
    s = 2j * np.pi * f
    return gain / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


def test_double_injection_recovers_a_known_loop():
    f = np.logspace(3, 10, 701)
    forward = two_pole(f)
    ratio = 0.3 / (1 + 2j * np.pi * f / 1e9)
    true = forward / (1 + ratio)
    vx = np.ones_like(f, dtype=complex)
    vy = -(forward + ratio) * vx
    iy = np.ones_like(f, dtype=complex)
    ix = iy * ratio / (1 + forward)
    assert np.allclose(measure.double_injection(vx, vy, ix, iy), true, rtol=1e-9)


def test_phase_margin_of_two_poles():
    f = np.logspace(3, 10, 7001)
    loop = two_pole(f)
    margin, crossing = measure.phase_margin(f, loop)
    w = 2 * np.pi * np.logspace(6, 9, 300001)
    magnitude = 1000 / np.sqrt((1 + (w / (2 * np.pi * 1e5)) ** 2) * (1 + (w / (2 * np.pi * 100e6)) ** 2))
    wc = w[np.argmin(np.abs(magnitude - 1))]
    expected = 180 - math.degrees(math.atan(wc / (2 * np.pi * 1e5)) + math.atan(wc / (2 * np.pi * 100e6)))
    assert margin == pytest.approx(expected, abs=0.05)
    assert crossing == pytest.approx(wc / (2 * np.pi), rel=2e-3)
    with pytest.raises(MeasureError):
        measure.phase_margin(f, -loop)
    with pytest.raises(MeasureError):
        measure.phase_margin(f, loop / 1e4)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_double_injection_on_an_ngspice_loop(tmp_path):
    deck = os.path.join(HERE, "cases", "loop_ideal.cir")
    subprocess.run(["ngspice", "-b", deck], cwd=tmp_path, check=True, capture_output=True)
    f, volts = measure.read_complex(str(tmp_path / "loop_v.dat"), ["x", "y"])
    _, currents = measure.read_complex(str(tmp_path / "loop_i.dat"), ["iy"])
    iy = currents["iy"]
    loop = measure.double_injection(volts["x"], volts["y"], 1 - iy, iy)
    s = 2j * np.pi * f
    zo = 1 / (1 / 1e6 + s * 1e-12)
    pole = 1 / (1 + s * 1e3 * (1e-12 + 1e-12 * 2.5 / 3.5))
    exact = 1e-3 * zo * pole * 1e-12 / 3.5e-12
    useful = np.abs(exact) > 1e-3
    assert np.allclose(loop[useful], exact[useful], rtol=1e-3)
    margin, _ = measure.phase_margin(f, loop)
    exact_margin, _ = measure.phase_margin(f, exact)
    assert margin == pytest.approx(exact_margin, abs=0.2)


def test_settled_mean_of_two_nodes(tmp_path):
    t = np.linspace(0, 8.1e-6, 8101)
    values = {name: np.full_like(t, 0.5) for name in measure.HELD_NODES}
    values["xp"] = np.full_like(t, 0.19)
    values["xn"] = np.full_like(t, 0.21)
    rows = np.column_stack([column for name in measure.HELD_NODES for column in (t, values[name])])
    np.savetxt(tmp_path / "settled.dat", rows)
    assert measure.settled_mean(str(tmp_path), "settled.dat", ["xp", "xn"]) == pytest.approx(0.20, abs=1e-12)
    assert measure.settled_mean(str(tmp_path), "settled.dat", ["xp"]) == pytest.approx(0.19, abs=1e-12)
    with pytest.raises(MeasureError):
        measure.settled_mean(str(tmp_path), "missing.dat", ["xp"])



def test_damping_offset_of_known_levels(tmp_path):
    t = np.linspace(0, 8.1e-6, 8101)
    values = {name: np.full_like(t, 0.5) for name in measure.HELD_NODES}
    values.update(gp=np.full_like(t, 0.240), gn=np.full_like(t, 0.250), outn=np.full_like(t, 0.55),
                  outp=np.full_like(t, 0.57))
    rows = np.column_stack([column for name in measure.HELD_NODES for column in (t, values[name])])
    np.savetxt(tmp_path / "settled.dat", rows)
    np.savetxt(tmp_path / "refs.dat", np.column_stack([t, np.full_like(t, 0.25), t, np.full_like(t, 0.55)]))
    # gp side: 0.240 - 0.55 + 0.30 = -0.010; gn side: 0.250 - 0.57 + 0.30 = -0.020
    assert measure.damping_offset(str(tmp_path), "settled.dat", "refs.dat") == pytest.approx(-0.015, abs=1e-12)
    with pytest.raises(MeasureError):
        measure.damping_offset(str(tmp_path), "settled.dat", "missing.dat")
    np.savetxt(tmp_path / "narrow.dat", np.column_stack([t, np.full_like(t, 0.25)]))
    with pytest.raises(MeasureError):
        measure.damping_offset(str(tmp_path), "settled.dat", "narrow.dat")


# CHAIN PROBES

def clock_record(ph_delays, select_delays, gap=2e-9, step=10e-12, periods=4):
    """ph changes ph_delays[k] after the falling clk edge of period k, and select
    select_delays[k] after the following gap opens; gaps open 0.2 ns after each rising edge."""
    t = np.arange(0, periods * 100e-9, step)
    ph = np.zeros_like(t)
    select = np.zeros_like(t)
    gate = np.zeros_like(t)
    level = 0.0
    for k in range(periods):
        level = 1.2 - level
        ph[t >= k * 100e-9 + 50e-9 + ph_delays[k]] = level
        opening = (k + 1) * 100e-9 + 0.2e-9
        gate[(t >= opening) & (t < opening + gap)] = 1.2
        select[t >= opening + select_delays[k]] = level
    return t, ph, select, gate


def test_select_margins_of_a_record_in_both_orders():
    for ph_delays, select_delays in (([1e-9, 3e-9, 1e-9, 1e-9], [0.5e-9, 0.5e-9, 1.5e-9, 0.5e-9]),
                                     ([3e-9, 1e-9, 1e-9, 1e-9], [1.5e-9, 0.5e-9, 0.5e-9, 0.5e-9])):
        t, ph, select, gate = clock_record(ph_delays, select_delays)
        before_open, before_close = measure.select_margins_of(t, ph, select, gate, 0.6, 0.0)
        assert before_open == pytest.approx(50.2 - 3.0, abs=0.02)
        assert before_close == pytest.approx(2.0 - 1.5, abs=0.02)


def test_select_margins_of_a_record_need_gaps_and_edges():
    t, ph, select, gate = clock_record([1e-9] * 4, [0.5e-9] * 4)
    with pytest.raises(MeasureError):
        measure.select_margins_of(t, np.zeros_like(t), select, gate, 0.6, 0.0)
    with pytest.raises(MeasureError):
        measure.select_margins_of(t, ph, select, np.zeros_like(t), 0.6, 0.0)


def test_ota_headroom_picks_the_worst_device_in_either_order():
    t = np.linspace(0, 1e-6, 101)
    for first, second in ((0.08, 0.03), (0.03, 0.08)):
        raw = {"time": t,
               "v(@n.xdut.xota.xa.nsg13_lv_nmos[vds])": np.full_like(t, 0.30),
               "v(@n.xdut.xota.xa.nsg13_lv_nmos[vdss])": np.full_like(t, 0.30 - first),
               "v(@n.xdut.xota.xb.nsg13_lv_pmos[vds])": np.full_like(t, 0.25),
               "v(@n.xdut.xota.xb.nsg13_lv_pmos[vdss])": np.full_like(t, 0.25 - second)}
        margin, device = measure.ota_headroom(raw, [2e-7, 5e-7])
        assert margin == pytest.approx(30.0, abs=1e-9)
        assert device == ("xb" if second < first else "xa")
    del raw["v(@n.xdut.xota.xa.nsg13_lv_nmos[vdss])"]
    with pytest.raises(MeasureError):
        measure.ota_headroom(raw, [2e-7])
    with pytest.raises(MeasureError):
        measure.ota_headroom({"time": t}, [2e-7])


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_read_raw_of_a_known_ramp(tmp_path):
    deck = tmp_path / "ramp.cir"
    deck.write_text("* ramp\nv1 a 0 pwl(0 0 1u 1)\nr1 a b 1k\nr2 b 0 3k\n"
                    ".control\nsave v(a) v(b)\ntran 10n 1u\nwrite ramp.raw\n.endc\n.end\n")
    subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, check=True, capture_output=True)
    raw = measure.read_raw(str(tmp_path / "ramp.raw"))
    assert np.allclose(raw["v(b)"], 0.75 * raw["v(a)"], atol=1e-9)
    assert raw["v(a)"][-1] == pytest.approx(1.0, abs=1e-9)
    truncated = tmp_path / "truncated.raw"
    truncated.write_bytes((tmp_path / "ramp.raw").read_bytes()[:-16])
    with pytest.raises(MeasureError):
        measure.read_raw(str(truncated))
    with pytest.raises(MeasureError):
        measure.read_raw(str(tmp_path / "missing.raw"))
