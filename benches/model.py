import math
import os
import re
import subprocess
import sys

import numpy as np

from measure import (MeasureError, _mean_of, _number, compare_held, phase_margin, print_figures, read_columns,
                     read_complex, run_dir, sample, sample_times, subckt_capacitors, subckt_lines, tone_figures)
from ngrun import ROOT, run, run_settled_then_held
from loop import loop_gains
from track import REST_FREQUENCY, rest_path

FIRST_EDGE = 50.5e-9  # rig.inc and model_tb.sv: first rising clk edge
PERIOD = 1e-7
AGREEMENT = {"frequency": 1.0e6, "clocks": 160, "window": 100, "bin": 10}
TONE = {"frequency": 1.015625e6, "clocks": 256, "window": 128, "bin": 13}
MODEL_SOURCES = ["model/rxfe_model.sv", "benches/model_tb.sv", "rtl/ctrl.sv"]


# CAPACITORS

def wire_capacitors(netlist, subckt):
    """{(node, node): farad} of the plain C elements (wire estimates) in one subcircuit."""
    caps = {}
    for words in subckt_lines(netlist, subckt):
        if words[0].lower().startswith("c") and len(words) >= 4:
            try:
                farad = _number(words[3])
            except ValueError:
                raise MeasureError(f"{netlist}: unreadable capacitor {' '.join(words)}")
            key = tuple(sorted(words[1:3]))
            caps[key] = caps.get(key, 0.0) + farad
    return caps


def capacitor_parameters(netlist):
    """Each path's CH, CI, CF, CD1, CD2 and the wire estimates at X and the virtual ground, one side
    each (the mean of the two sides)."""
    dsh = subckt_capacitors(netlist, "dsh")
    hpnet = subckt_capacitors(netlist, "hpnet")
    wires = wire_capacitors(netlist, "hpnet")

    return {
        "ch_a": _mean_of(dsh, [("tap", "bap"), ("tan", "ban")], "dsh"),
        "ch_b": _mean_of(dsh, [("tbp", "bbp"), ("tbn", "bbn")], "dsh"),
        "ci": _mean_of(hpnet, [("gp", "xp"), ("gn", "xn")], "hpnet"),
        "cf": _mean_of(hpnet, [("gp", "outn"), ("gn", "outp")], "hpnet"),
        "cd1": _mean_of(hpnet, [("d1pg", "d1po"), ("d1ng", "d1no")], "hpnet"),
        "cd2": _mean_of(hpnet, [("d2pg", "d2po"), ("d2ng", "d2no")], "hpnet"),
        "cx": _mean_of(wires, [("xp", "vss"), ("xn", "vss")], "hpnet wiring"),
        "cg": _mean_of(wires, [("gp", "vss"), ("gn", "vss")], "hpnet wiring"),
    }


def feedback_factor(caps, damping):
    """Feedback factor of the OTA in a phase: CF and one CD against CI in series with CH and X."""
    x_side = caps["ch_a"] + caps["cx"]
    ci_seen = caps["ci"] * x_side / (caps["ci"] + x_side)
    feedback = caps["cf"] + damping
    return feedback / (feedback + ci_seen + caps["cg"])


# OTA

def loop_parameters(f, loop, beta):
    """OTA DC gain from the loop gain at the lowest frequency, and the closed-loop time constant."""
    if f[0] > 1e5:
        raise MeasureError(f"loop gain starts at {f[0]:.3g} Hz, above the OTA's dominant pole")
    _, crossover = phase_margin(f, loop)
    low = float(np.real(loop[0]))
    return {"loop_gain": low, "a0": low / beta, "tau_ota": 1 / (2 * math.pi * crossover)}


def phase_loop(folder):
    """Differential loop gain of the held phase state with the next-stage load."""
    f, gains = loop_gains(folder, "loop_dv.dat", "loop_di.dat")
    return f, gains["phase_load"]


# CLOCK

def meas_values(log, names):
    """Values that ngspice's .meas printed in a log, by name."""
    if not os.path.isfile(log):
        raise MeasureError(f"{log}: no such file")
    found = {}
    with open(log) as handle:
        for line in handle:
            match = re.match(r"\s*(\w+)\s*=\s*([-+0-9.eE]+)", line)
            if match and match.group(1).lower() in names:
                found[match.group(1).lower()] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"{log}: no measurement of {', '.join(missing)}")
    return found


def clock_parameters(values):
    """Sampling instants and phase start after the rising clk edge, from the clkgen deck's crossings.
    Path B's instant is path A's less the deck's own skew, which it takes at full precision."""
    def after_edge(name):
        return (values[name] - values["tclk"]) % PERIOD

    return {"t_sample_a": after_edge("off1d"), "t_sample_b": after_edge("off1d") - values["skew_ps"] * 1e-12,
            "t_gap": min(after_edge("r1"), after_edge("r2"))}


# SWITCHES

def switch_parameters(folder, parameters):
    """Each path's track time constant, (Rs + R_TG + R_bottom) CH at the input common mode, and
    the corner's cap_cmim scale, which the capacitors from the netlist take on."""
    frequency, columns = read_complex(os.path.join(folder, "model_switch.dat"), ["a", "b", "reference"])
    if not math.isclose(frequency[0], REST_FREQUENCY, rel_tol=1e-6):
        raise MeasureError(f"model_switch.dat starts at {frequency[0]:.4g} Hz, expected {REST_FREQUENCY:.0f} Hz")
    resistance_a, scale, _ = rest_path(columns["a"][0], columns["reference"][0])
    resistance_b, _, _ = rest_path(columns["b"][0], columns["reference"][0])
    scaled = {name: parameters[name] * scale for name in ("ch_a", "ch_b", "ci", "cf", "cd1", "cd2")}
    scaled.update({"tau_a": resistance_a * scaled["ch_a"], "tau_b": resistance_b * scaled["ch_b"]})
    return scaled, scale


# MODEL RUN

def write_parameters(path, parameters):
    with open(path, "w") as handle:
        for name, value in parameters.items():
            handle.write(f"{name} {value:.9e}\n")


def run_model(folder, name, parameters, frequency, clocks):
    """Simulate the model in Icarus and return its samples as (input, output) arrays."""
    binary = os.path.join(folder, "model.vvp")
    if not os.path.isfile(binary):
        sources = [os.path.join(ROOT, source) for source in MODEL_SOURCES]
        result = subprocess.run(["iverilog", "-g2012", "-o", binary] + sources, capture_output=True, text=True)
        if result.returncode:
            raise MeasureError(f"iverilog: {result.stderr.strip()}")
    params = os.path.join(folder, f"{name}.params")
    samples = os.path.join(folder, f"{name}.dat")
    write_parameters(params, parameters)
    result = subprocess.run(["vvp", "-n", binary, f"+rxfe_params={params}", f"+samples={samples}",
                             f"+frequency={frequency}", f"+clocks={clocks}"],
                            cwd=folder, capture_output=True, text=True, timeout=600)
    if result.returncode or "fatal" in result.stdout.lower() or not os.path.isfile(samples):
        raise MeasureError(f"model run {name} failed: {(result.stdout + result.stderr).strip()[-300:]}")
    data = np.loadtxt(samples, usecols=(1, 2), ndmin=2)
    if len(data) != clocks:
        raise MeasureError(f"model run {name} wrote {len(data)} samples, {clocks} expected")
    return data[:, 0], data[:, 1]


def window(samples, case):
    return samples[case["clocks"] - case["window"]:]


# MAIN

def main():
    folder = run_dir()
    netlist = os.environ.get("SIGNOFF_NETLIST", "")
    if not os.path.isfile(netlist):
        raise MeasureError("SIGNOFF_NETLIST does not name a file")
    temperature = float(os.environ.get("SIGNOFF_TEMP", "27")) + 273.15
    seed = int(os.environ.get("SIGNOFF_SEED", "0") or 0) + 1

    # BLOCK RUNS
    parameters = capacitor_parameters(netlist)
    run("model_switch.cir", "model_switch.sp", folder)
    switches, cap_scale = switch_parameters(folder, parameters)
    parameters.update(switches)
    settled = run_settled_then_held("loop_held.cir", "loop_held.sp", folder)
    worst, _ = compare_held(folder, "held_op.dat", "settled.dat")
    if worst > 5.0:
        raise MeasureError(f"held operating point differs from the settled transient by {worst:.1f} mV")
    refs = read_columns(os.path.join(folder, "settled_refs.dat"), ["vcmi", "vcmo"])
    vcmo = float(np.mean(sample(*refs["vcmo"], sample_times(FIRST_EDGE + 79 * PERIOD, 2))))
    beta = feedback_factor(parameters, 0.5 * (parameters["cd1"] + parameters["cd2"]))
    ota = loop_parameters(*phase_loop(folder), beta)

    clock_log = run("clkgen.sp", "clkgen.sp", folder)
    clock = clock_parameters(meas_values(clock_log, ["tclk", "off1d", "skew_ps", "r1", "r2"]))

    # The paths' offsets are left at zero: they make only lines at DC and fs/2, which the gain at
    # 1 MHz does not see. The model_paths bench takes them from seeded runs.
    parameters.update({"a0": ota["a0"], "tau_ota": ota["tau_ota"], "temperature": temperature,
                       "vcmo": vcmo, "noise": 1.0, "seed": seed})
    parameters.update(clock)

    # MODEL AND TRANSISTORS
    model_in, model_out = run_model(folder, "model_agreement", parameters, AGREEMENT["frequency"],
                                    AGREEMENT["clocks"])
    model = tone_figures(window(model_out, AGREEMENT), window(model_in, AGREEMENT), AGREEMENT["bin"])

    run("model_chain.cir", "model_chain.sp", folder, minutes=40)
    chain = read_columns(os.path.join(folder, "model_chain.dat"), ["outp", "outn", "inp", "inn"])
    times = sample_times(FIRST_EDGE + (AGREEMENT["clocks"] - AGREEMENT["window"]) * PERIOD, AGREEMENT["window"])
    t = chain["outp"][0]
    output = sample(t, chain["outp"][1] - chain["outn"][1], times)
    reference = sample(t, chain["inp"][1] - chain["inn"][1], times)
    transistors = tone_figures(output, reference, AGREEMENT["bin"])

    print_figures({
        "gain_delta_db": model["gain_db"] - transistors["gain_db"],
        "model_gain_db": model["gain_db"],
        "chain_gain_db": transistors["gain_db"],
        "cap_scale": cap_scale,
        "tau_a_ns": parameters["tau_a"] * 1e9,
        "tau_b_ns": parameters["tau_b"] * 1e9,
        "ch_a_pf": parameters["ch_a"] * 1e12,
        "ch_b_pf": parameters["ch_b"] * 1e12,
        "ci_pf": parameters["ci"] * 1e12,
        "cf_pf": parameters["cf"] * 1e12,
        "cd1_ff": parameters["cd1"] * 1e15,
        "cd2_ff": parameters["cd2"] * 1e15,
        "loop_gain": ota["loop_gain"],
        "ota_gain": ota["a0"],
        "tau_ota_ns": ota["tau_ota"] * 1e9,
        "skew_ps": (parameters["t_sample_a"] - parameters["t_sample_b"]) * 1e12,
        "t_sample_a_ns": parameters["t_sample_a"] * 1e9,
        "t_gap_ns": parameters["t_gap"] * 1e9,
        "held_delta_mv": worst,
        "damping_offset_mv": settled["goffset"] * 1e3,
    })


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, subprocess.TimeoutExpired) as error:
        sys.exit(f"model: {error}")
