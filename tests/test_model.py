import math
import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(__file__)
ROOT = os.path.join(HERE, "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))

import measure  # noqa: E402
import model  # noqa: E402
import model_paths  # noqa: E402
import track  # noqa: E402
from measure import MeasureError  # noqa: E402

CH, CI, CF, CD = 4.0e-12, 1.785e-12, 1.47e-12, 0.105e-12
IDEAL = {"ch_a": CH, "ch_b": CH, "ci": CI, "cf": CF, "cd1": CD, "cd2": CD, "cx": 0.0, "cg": 0.0, "a0": 1e9,
         "tau_ota": 0.0, "t_gap": 2e-9, "t_sample_a": 1e-9, "t_sample_b": 1e-9, "tau_a": 0.0, "tau_b": 0.0,
         "offset_a": 0.0, "offset_b": 0.0, "noise": 0.0}
FS = 10e6


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    path = str(tmp_path_factory.mktemp("model") / "model.vvp")
    sources = [os.path.join(ROOT, source) for source in model.MODEL_SOURCES]
    subprocess.run(["iverilog", "-g2012", "-o", path] + sources, check=True)
    return path


def simulate(binary, folder, parameters, *plusargs):
    """Samples of the model testbench: time, input, output and the path tracking."""
    params = os.path.join(folder, "model.params")
    samples = os.path.join(folder, "samples.dat")
    model.write_parameters(params, parameters)
    result = subprocess.run(["vvp", "-n", binary, f"+rxfe_params={params}", f"+samples={samples}"] + list(plusargs),
                            cwd=folder, capture_output=True, text=True)
    return result, samples


def samples_of(binary, folder, parameters, *plusargs):
    result, samples = simulate(binary, folder, parameters, *plusargs)
    assert result.returncode == 0 and "fatal" not in result.stdout.lower(), result.stdout
    return np.genfromtxt(samples, missing_values="x", filling_values=-1)


def reference_run(data, parameters, amplitude=0.2, frequency=1e6):
    """The charge equations on the model's own clock, solved as three nodal equations a period.

    The path that tracked in a period samples 1 ns after the next rising edge; the other path's CH
    joins X. Charge is conserved on X and on the virtual ground G, which sits at -y/a0, and the
    output is -y. A path that drives X keeps X on its CH.
    """
    p = dict(IDEAL, **parameters)
    edges = data[:, 0] + 5e-9
    track = data[:, 3]
    v = amplitude * np.sin(2 * np.pi * frequency * (edges + 1e-9))
    held = {1: 0.0, 0: 0.0}
    ch = {1: p["ch_a"], 0: p["ch_b"]}
    x = g = y = 0.0
    residue = math.exp(-(1e-7 - p["t_gap"]) / p["tau_ota"]) if p["tau_ota"] > 0 else 0.0
    out = [0.0]
    for k in range(len(data) - 1):
        if track[k] in (0, 1):
            held[track[k]] = v[k] + (p["offset_a"] if track[k] == 1 else p["offset_b"])
        path_a_tracks = track[k + 1] == 1
        drive = 0 if path_a_tracks else 1
        cd = p["cd1"] if path_a_tracks else p["cd2"]
        c_x = ch[drive] + p["ci"] + p["cx"]
        matrix = np.array([[c_x, -p["ci"], 0.0],
                           [-p["ci"], p["ci"] + p["cf"] + cd + p["cg"], -(p["cf"] + cd)],
                           [0.0, 1.0, 1.0 / p["a0"]]])
        rhs = np.array([ch[drive] * held[drive] + p["ci"] * (x - g) + p["cx"] * x,
                        p["ci"] * (g - x) + p["cf"] * (g - y) + p["cg"] * g, 0.0])
        x_final, _, y_final = np.linalg.solve(matrix, rhs)
        y = y_final + (y - y_final) * residue
        x = x_final + (x - x_final) * residue
        g = -y / p["a0"]
        held[drive] = x
        out.append(-y)
    return np.array(out)


# KNOWN ANSWERS

@pytest.mark.parametrize("frequency, tone_bin", [(1e6, 40), (2e6, 80), (4e6, 160)])
def test_passband_is_the_ideal_charge_model(binary, tmp_path, frequency, tone_bin):
    data = samples_of(binary, tmp_path, IDEAL, f"+frequency={frequency}", "+clocks=800")
    figures = measure.tone_figures(data[400:, 2], data[400:, 1], tone_bin)
    expected = 20 * math.log10(abs(measure.chain_response(np.exp(2j * np.pi * frequency / FS), CH, CI, CF, CD)))
    assert figures["gain_db"] == pytest.approx(expected, abs=0.01)


def test_output_follows_the_charge_equations_sample_by_sample(binary, tmp_path):
    data = samples_of(binary, tmp_path, IDEAL, "+clocks=60")
    assert np.max(np.abs(data[:, 2] - reference_run(data, IDEAL))) < 1e-6


def test_step_decays_at_the_capacitor_corner(binary, tmp_path):
    data = samples_of(binary, tmp_path, IDEAL, "+amplitude=0", "+step=0.05", "+step_time=3e-6", "+clocks=70")
    after = data[35:65, 2]
    corner = measure.decay_corner_khz(after)
    assert corner == pytest.approx(measure.expected_corner_khz(CF, CD), rel=0.005)
    assert after[0] > 0


@pytest.mark.parametrize("ch_a, ch_b", [(CH * 1.01, CH), (CH, CH * 1.01)])
def test_ch_mismatch_image_is_the_charge_equations(binary, tmp_path, ch_a, ch_b):
    parameters = dict(IDEAL, ch_a=ch_a, ch_b=ch_b)
    data = samples_of(binary, tmp_path, parameters, "+frequency=1.015625e6", "+clocks=256")
    spur = measure.tone_figures(data[128:, 2], data[128:, 1], 13)["spur_dbc"]
    reference = measure.tone_figures(reference_run(data, parameters, frequency=1.015625e6)[128:], data[128:, 1], 13)
    assert spur == pytest.approx(reference["spur_dbc"], abs=0.2)
    assert 50 < spur < 75


def test_path_offsets_follow_the_charge_equations(binary, tmp_path):
    parameters = dict(IDEAL, offset_a=300e-6, offset_b=-100e-6, ch_a=CH * 1.002)
    data = samples_of(binary, tmp_path, parameters, "+clocks=120")
    assert np.max(np.abs(data[:, 2] - reference_run(data, parameters))) < 1e-6
    swapped = samples_of(binary, tmp_path, dict(parameters, offset_a=-100e-6, offset_b=300e-6), "+clocks=120")
    assert np.max(np.abs(swapped[:, 2] - data[:, 2])) > 1e-4


def test_finite_gain_parasitics_and_settling_follow_the_charge_equations(binary, tmp_path):
    parameters = dict(IDEAL, a0=50.0, cx=40e-15, cg=30e-15, tau_ota=20e-9, cd2=0.12e-12)
    data = samples_of(binary, tmp_path, parameters, "+clocks=200")
    reference = reference_run(data, parameters)
    assert np.max(np.abs(data[:, 2] - reference)) < 1e-6
    ideal = samples_of(binary, tmp_path, IDEAL, "+clocks=200")
    assert np.max(np.abs(ideal[:, 2] - reference)) > 1e-3


def test_ktc_noise_matches_the_charge_equations_with_the_same_sources(binary, tmp_path):
    temperature = 400.0
    data = samples_of(binary, tmp_path, dict(IDEAL, noise=1.0, temperature=temperature, seed=7), "+amplitude=0",
                      "+clocks=4000")
    rng = np.random.default_rng(3)
    kt2 = 2 * measure.BOLTZMANN * temperature
    count = 4000
    x = y = 0.0
    cd_left = 0.0
    out = []
    series = CH * CI / (CH + CI)
    for _ in range(count):
        held = rng.normal(0, math.sqrt(kt2 / CH))
        x_new = (CH * held + CI * x) / (CH + CI)
        y = (CF * y + CI * (x_new - x) + CD * cd_left) / (CF + CD)
        charge = rng.normal(0, math.sqrt(kt2 * series))
        x = x_new + charge / CI
        y = y + charge / (CF + CD)
        cd_left = rng.normal(0, math.sqrt(kt2 / CD))
        out.append(y)
    expected = np.std(out[100:])
    assert np.std(data[100:, 2]) == pytest.approx(expected, rel=0.08)


# BAD INPUT

def test_unknown_parameter_fails(binary, tmp_path):
    result, _ = simulate(binary, tmp_path, dict(IDEAL, ch_c=1e-12))
    assert "unknown parameter ch_c" in result.stdout


def test_negative_capacitor_fails(binary, tmp_path):
    result, _ = simulate(binary, tmp_path, dict(IDEAL, cd1=-1e-15))
    assert "must be positive" in result.stdout


def test_garbled_parameter_file_fails(binary, tmp_path):
    params = tmp_path / "model.params"
    params.write_text("ch_a four\n")
    result = subprocess.run(["vvp", "-n", binary, f"+rxfe_params={params}", f"+samples={tmp_path / 's.dat'}"],
                            capture_output=True, text=True)
    assert "unreadable line" in result.stdout or "unknown parameter" in result.stdout


# BENCH PARSERS

def test_meas_values_reads_ngspice_lines(tmp_path):
    log = tmp_path / "clkgen.log"
    log.write_text("tclk                =  2.505000e-07\noff1d               =  3.512e-07 at= 1\n")
    assert model.meas_values(str(log), ["tclk", "off1d"]) == {"tclk": 2.505e-7, "off1d": 3.512e-7}
    with pytest.raises(MeasureError):
        model.meas_values(str(log), ["off2d"])


def test_clock_parameters_fold_into_one_period():
    values = {"tclk": 250.5e-9, "off1d": 351.2e-9, "skew_ps": 200.0, "r1": 352.6e-9, "r2": 452.9e-9}
    clock = model.clock_parameters(values)
    assert clock["t_sample_a"] == pytest.approx(0.7e-9)
    assert clock["t_sample_b"] == pytest.approx(0.5e-9)
    assert clock["t_gap"] == pytest.approx(2.1e-9)


def test_loop_parameters_give_gain_and_time_constant():
    f = np.logspace(4, 10, 121)
    loop = 80 / (1 + 1j * f / 1.5e6)
    ota = model.loop_parameters(f, loop, 0.4)
    assert ota["a0"] == pytest.approx(200, rel=0.01)
    assert ota["tau_ota"] == pytest.approx(1 / (2 * math.pi * 120e6), rel=0.02)
    with pytest.raises(MeasureError):
        model.loop_parameters(f[40:], loop[40:], 0.4)


def test_capacitor_parameters_read_each_path(tmp_path):
    netlist = tmp_path / "cells.spice"
    unit = "cap_cmim w=12.857u l=12.857u"
    netlist.write_text(
        ".subckt dsh inp inn xp xn vss\n"
        f"x1 tap bap {unit}\nx2 tan ban {unit}\nx3 tbp bbp {unit}\nx4 tbp bbp {unit}\nx5 tbn bbn {unit}\n"
        ".ends\n.subckt hpnet xp xn gp gn outp outn vss\n"
        f"x1 gp xp {unit}\nx2 gn xn {unit}\nx3 gp outn {unit}\nx4 gn outp {unit}\n"
        f"x5 d1pg d1po {unit}\nx6 d1ng d1no {unit}\nx7 d2pg d2po {unit}\nx8 d2pg d2po {unit}\nx9 d2ng d2no {unit}\n"
        "cwgp gp vss 15f\ncwgn gn vss 15f\ncwxp xp vss 20f\ncwxn xn vss 20f\n.ends\n")
    caps = model.capacitor_parameters(str(netlist))
    one = measure.cmim_farad(12.857, 12.857)
    assert caps["ch_a"] == pytest.approx(one)
    assert caps["ch_b"] == pytest.approx(1.5 * one)
    assert caps["cd2"] == pytest.approx(1.5 * caps["cd1"])
    assert caps["cx"] == pytest.approx(20e-15) and caps["cg"] == pytest.approx(15e-15)
    netlist.write_text(netlist.read_text().replace("x9 d2ng d2no", "x9 d2ng d2nx"))
    with pytest.raises(MeasureError):
        model.capacitor_parameters(str(netlist))


def test_rest_path_gives_resistance_scale_and_capacitance():
    import track
    omega = 2 * math.pi * track.REST_FREQUENCY
    reference = 1 / (1j * omega * 1.1 * measure.cmim_farad(track.REFERENCE_UM, track.REFERENCE_UM))
    resistance, scale, across = track.rest_path(1 / (1 / 80.0 + 1j * omega * 4.4e-12), reference)
    assert resistance == pytest.approx(80.0)
    assert scale == pytest.approx(1.1)
    assert across == pytest.approx(4.4e-12)
    with pytest.raises(MeasureError):
        track.rest_path(1 / (-1 / 80.0 + 1j * omega * 4.4e-12), reference)
    with pytest.raises(MeasureError):
        track.rest_path(1 / (1 / 80.0 + 1j * omega * 4.4e-12), reference / 2)


def test_input_common_mode_outside_the_switches_range_warns(binary, tmp_path):
    params = tmp_path / "model.params"
    model.write_parameters(str(params), IDEAL)
    result = subprocess.run(["vvp", "-n", binary, f"+rxfe_params={params}", f"+samples={tmp_path / 's.dat'}",
                             "+clocks=10"], capture_output=True, text=True)
    assert "common mode" not in result.stdout
    result = subprocess.run(["vvp", "-n", binary, f"+rxfe_params={params}", f"+samples={tmp_path / 's.dat'}",
                             "+clocks=10", "+vcms=0.5"], capture_output=True, text=True)
    assert "input common mode 0.500 V" in result.stdout


# SEEDED PATH PARAMETERS

def alternate_drives(offset_a, offset_b, ch_a, ch_b, ci, level=0.2, count=60):
    """X after each path's drive with a DC input, path A first, from a start at zero."""
    x = 0.0
    after = {}
    for k in range(count):
        path, ch, offset = ("a", ch_a, offset_a) if k % 2 == 0 else ("b", ch_b, offset_b)
        x = (ch * (level + offset) + ci * x) / (ch + ci)
        after[path] = x
    return after["a"] - after["b"]


def test_x_offset_of_equal_paths_is_ch_over_ch_and_two_ci():
    assert model_paths.offset_on_ch(1e-4, CH, CH, CI) == pytest.approx(1e-4 * (CH + 2 * CI) / CH, rel=1e-12)
    assert (CH + 2 * CI) / CH == pytest.approx(1.8925, abs=1e-4)
    assert model_paths.offset_on_ch(-1e-4, CH, CH, CI) < 0


@pytest.mark.parametrize("offset_a, offset_b, ch_a, ch_b", [(250e-6, 50e-6, CH * 1.003, CH),
                                                             (50e-6, 250e-6, CH, CH * 1.003),
                                                             (-120e-6, 80e-6, CH * 0.99, CH * 1.01)])
def test_x_offset_converts_back_to_the_offset_on_ch(offset_a, offset_b, ch_a, ch_b):
    difference = alternate_drives(offset_a, offset_b, ch_a, ch_b, CI)
    assert model_paths.offset_on_ch(difference, ch_a, ch_b, CI) == pytest.approx(offset_a - offset_b, rel=1e-9)
    assert abs(difference) < 0.6 * abs(offset_a - offset_b)


def test_offset_conversion_refuses_a_missing_capacitor():
    with pytest.raises(MeasureError):
        model_paths.offset_on_ch(1e-4, CH, 0.0, CI)


def drive_waveforms(level_a, level_b, clocks=9, step=0.1e-9):
    """p1d, p2d and X of alternating drives: path B drives while p1d is high, path A while p2d is,
    and X holds each path's level after its drive."""
    t = np.arange(0, clocks * 100e-9, step)
    phase = (t // 100e-9).astype(int)
    within = t % 100e-9
    high = (within > 3e-9) & (within < 95e-9)
    p1d = np.where(high & (phase % 2 == 0), 1.2, 0.0)
    p2d = np.where(high & (phase % 2 == 1), 1.2, 0.0)
    return t, np.where(phase % 2 == 1, level_a, level_b), p1d, p2d


@pytest.mark.parametrize("level_a, level_b", [(0.2003, 0.2001), (0.2001, 0.2003)])
def test_x_difference_is_path_a_less_path_b(level_a, level_b):
    t, x, p1d, p2d = drive_waveforms(level_a, level_b)
    difference, earlier = model_paths.x_difference(t, x, p1d, p2d, after=0.6e-6)
    assert difference == pytest.approx(level_a - level_b, abs=1e-9)
    assert earlier == pytest.approx(level_a - level_b, abs=1e-9)


def test_x_difference_fails_on_a_short_record():
    t, x, p1d, p2d = drive_waveforms(0.2003, 0.2001, clocks=5)
    with pytest.raises(MeasureError):
        model_paths.x_difference(t, x, p1d, p2d, after=0.6e-6)


def write_complex(path, columns):
    """An ngspice wrdata file of complex vectors at 1 and 10 MHz, each scaled as 1/f above 1 MHz."""
    with open(path, "w") as handle:
        for frequency in (1e6, 1e7):
            fields = []
            for value in columns:
                value = value.real + 1j * value.imag * 1e6 / frequency
                fields += [f"{frequency:.10e}", f"{value.real:.10e}", f"{value.imag:.10e}"]
            handle.write(" ".join(fields) + "\n")


def write_rest_runs(folder, resistance, sharing, scale=1.02):
    """The rest deck's four files for each path's track resistance and sharing capacitance."""
    omega = 2 * math.pi * track.REST_FREQUENCY
    reference = 1 / (1j * omega * scale * measure.cmim_farad(track.REFERENCE_UM, track.REFERENCE_UM))
    across = {path: 1 / (1 / resistance[path] + 1j * omega * 4.4e-12) for path in "ab"}
    into_x = {path: 1500 + 1 / (1j * omega * sharing[path]) for path in "ab"}
    idle = 1.15 + 0.0j
    write_complex(folder / "model_rest_a.dat", [across["a"], idle, idle, reference])
    write_complex(folder / "model_rest_b.dat", [idle, across["b"], idle, reference])
    write_complex(folder / "model_share_a.dat", [idle, idle, into_x["a"], reference])
    write_complex(folder / "model_share_b.dat", [idle, idle, into_x["b"], reference])


CAPS = {"ch_a": CH, "ch_b": CH, "ci": CI, "cf": CF, "cd1": CD, "cd2": CD, "cx": 20e-15, "cg": 15e-15}


@pytest.mark.parametrize("first, second", [("a", "b"), ("b", "a")])
def test_rest_runs_give_each_paths_ch_and_tau(tmp_path, first, second):
    resistance = {first: 80.0, second: 70.0}
    sharing = {first: 4.4e-12 * 1.004, second: 4.4e-12}
    write_rest_runs(tmp_path, resistance, sharing)
    paths = model_paths.rest_paths(str(tmp_path))
    assert paths[first]["resistance"] == pytest.approx(80.0, rel=1e-6)
    assert paths[second]["sharing"] == pytest.approx(4.4e-12, rel=1e-6)
    assert paths["a"]["scale"] == pytest.approx(1.02, rel=1e-6)
    parameters = model_paths.path_parameters(CAPS, paths)
    assert parameters[f"ch_{first}"] / parameters[f"ch_{second}"] == pytest.approx(1.004, rel=1e-6)
    assert 0.5 * (parameters["ch_a"] + parameters["ch_b"]) == pytest.approx(CH * 1.02, rel=1e-6)
    assert parameters[f"tau_{first}"] == pytest.approx(80.0 * parameters[f"ch_{first}"], rel=1e-6)
    assert parameters["ci"] == pytest.approx(CI * 1.02) and parameters["cx"] == pytest.approx(20e-15)


def test_rest_runs_fail_when_missing_or_garbled(tmp_path):
    write_rest_runs(tmp_path, {"a": 80.0, "b": 70.0}, {"a": 4.4e-12, "b": 4.4e-12})
    (tmp_path / "model_share_b.dat").unlink()
    with pytest.raises(MeasureError):
        model_paths.rest_paths(str(tmp_path))
    write_rest_runs(tmp_path, {"a": 80.0, "b": 70.0}, {"a": 4.4e-12, "b": 4.4e-12})
    (tmp_path / "model_rest_b.dat").write_text("1e6 73.5 -0.15 x\n")
    with pytest.raises(MeasureError):
        model_paths.rest_paths(str(tmp_path))


def test_sharing_capacitance_needs_a_capacitive_impedance():
    omega = 2 * math.pi * track.REST_FREQUENCY
    assert model_paths.sharing_capacitance(1000 + 1 / (1j * omega * 4.4e-12)) == pytest.approx(4.4e-12)
    with pytest.raises(MeasureError):
        model_paths.sharing_capacitance(1000 + 1j * omega * 1e-6)


def test_cmim_side_inverts_the_capacitance():
    assert model_paths.cmim_side_um(measure.cmim_farad(34.55, 34.55)) == pytest.approx(34.55, rel=1e-9)


def test_draws_read_and_compared(tmp_path):
    log = tmp_path / "deck.log"
    log.write_text("No. of Data Rows : 2\n@c.xdut.x0.c1[scale] = 9.9892743154e-01\n"
                   "@c.xdut.x401.c1[scale] = 1.0003506496e+00\n")
    draws = model_paths.draws(str(log))
    assert draws == {"x0": 0.99892743154, "x401": 1.0003506496}
    model_paths.same_draws(draws, dict(draws))
    with pytest.raises(MeasureError):
        model_paths.same_draws(draws, dict(draws, x401=1.0))
    log.write_text("No. of Data Rows : 2\n")
    with pytest.raises(MeasureError):
        model_paths.draws(str(log))
    with pytest.raises(MeasureError):
        model_paths.draws(str(tmp_path / "none.log"))
