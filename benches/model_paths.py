import math
import os
import re
import subprocess
import sys

from measure import (MeasureError, print_figures, read_columns, read_complex, run_dir, sample,
                     subckt_lines, tone_figures)
from ngrun import check_log, compose
from dsh_offset import HOLD, falling
from model import TONE, capacitor_parameters, clock_parameters, meas_values, run_model, window
from track import REST_FREQUENCY, rest_path

SETTLED = 0.7e-6      # X has settled to 1 % of the A/B difference by then at tt seed 1
OTA = {"a0": 99.2, "tau_ota": 1.47e-9}  # tt values of the model bench (loop gain 55.3 at beta 0.557)


# OFFSET AT X

def x_difference(t, x, p1d, p2d, after=SETTLED):
    """Differential X after path A's last drive (p2d falls) less that after path B's (p1d falls),
    and the same difference one drive of each earlier."""
    level = 0.5 * max(p1d.max(), p2d.max())
    ends_a = falling(t, p2d, level, 0.0)
    ends_b = falling(t, p1d, level, 0.0)
    if len(ends_a) < 3 or len(ends_b) < 3 or min(ends_a[-1], ends_b[-1]) < after:
        raise MeasureError(f"{len(ends_a)} and {len(ends_b)} drive ends; three of each and one after "
                           f"{after:.2g} s needed")
    levels_a = sample(t, x, ends_a[-2:] + HOLD)
    levels_b = sample(t, x, ends_b[-2:] + HOLD)
    return levels_a[1] - levels_b[1], levels_a[0] - levels_b[0]


def sharing(ch, ci):
    """Part of CH's voltage and of X's old voltage that X takes when CH joins it."""
    return ch / (ch + ci), ci / (ch + ci)


def offset_on_ch(difference, ch_a, ch_b, ci):
    """A/B offset on CH that leaves DIFFERENCE at X. With DC input the paths drive X in turn, so
    x_a = a_a v_a + b_a x_b and x_b = a_b v_b + b_b x_a, and x_a - x_b = a_a a_b (v_a - v_b) / (1 - b_a b_b),
    CH / (CH + 2 CI) for equal paths."""
    if min(ch_a, ch_b, ci) <= 0:
        raise MeasureError(f"capacitors {ch_a:.3g}, {ch_b:.3g} and {ci:.3g} F must be positive")
    a_a, b_a = sharing(ch_a, ci)
    a_b, b_b = sharing(ch_b, ci)
    return difference * (1 - b_a * b_b) / (a_a * a_b)


def cmim_side_um(farad):
    """Side of the square cap_cmim of FARAD, the inverse of cmim_farad."""
    area, perimeter = 1.5e-15, 160e-18
    return (-perimeter + math.sqrt(perimeter ** 2 + 4 * area * farad)) / (2 * area)


# PATHS AT REST

def sharing_capacitance(z):
    """Capacitance behind the switches of an impedance R + 1/(j w C) at REST_FREQUENCY."""
    if z.real <= 0 or z.imag >= 0:
        raise MeasureError(f"impedance {z:.4g} ohm at X is not a resistance in series with a capacitance")
    return -1 / (2 * math.pi * REST_FREQUENCY * z.imag)


def rest_paths(folder):
    """Each path's track resistance, its capacitance as it drives X, and the corner's cap_cmim
    scale, from the rest deck's four runs."""
    paths = {"a": {}, "b": {}}
    scales = []
    for name, path, column in (("model_rest_a.dat", "a", "a"), ("model_rest_b.dat", "b", "b"),
                               ("model_share_a.dat", "a", "x"), ("model_share_b.dat", "b", "x")):
        frequency, columns = read_complex(os.path.join(folder, name), ["a", "b", "x", "reference"])
        if not math.isclose(frequency[0], REST_FREQUENCY, rel_tol=1e-6):
            raise MeasureError(f"{name} starts at {frequency[0]:.4g} Hz, expected {REST_FREQUENCY:.0f} Hz")
        if column == "x":
            paths[path]["sharing"] = sharing_capacitance(columns["x"][0])
        else:
            paths[path]["resistance"], scale, _ = rest_path(columns[path][0], columns["reference"][0])
            scales.append(scale)
    if not math.isclose(scales[0], scales[1], rel_tol=1e-9):
        raise MeasureError("the reference cap_cmim reads differently in the two states")
    paths["a"]["scale"] = paths["b"]["scale"] = scales[0]
    return paths


def path_parameters(caps, paths):
    """CH and tau of each path. CH is the drawn CH at the corner's scale times the path's own
    capacitance as it drives X over the mean of the two paths, so a drawn difference between the
    paths counts once and the nominal CH is the agreement bench's."""
    scale = paths["a"]["scale"]
    drawn = 0.5 * (caps["ch_a"] + caps["ch_b"]) * scale
    mean = 0.5 * (paths["a"]["sharing"] + paths["b"]["sharing"])
    parameters = {name: caps[name] * scale for name in ("ci", "cf", "cd1", "cd2")}
    parameters.update({"cx": caps["cx"], "cg": caps["cg"]})
    for path in ("a", "b"):
        ch = drawn * paths[path]["sharing"] / mean
        parameters[f"ch_{path}"] = ch
        parameters[f"tau_{path}"] = paths[path]["resistance"] * ch
    return parameters


# MISMATCH DRAWS

def first_and_last_cmim(netlist):
    names = [words[0].lower() for words in subckt_lines(netlist, "dsh")
             if words[0].lower().startswith("x") and "cap_cmim" in [word.lower() for word in words]]
    if not names:
        raise MeasureError(f"{netlist}: no cap_cmim in dsh")
    return names[0], names[-1]


def with_draw_check(deck, names):
    """The deck printing the mismatch scale of the named cap_cmim of the dsh at the end of its
    control block."""
    probes = " ".join(f"@c.xdut.{name}.c1[scale]" for name in names)
    with open(deck) as handle:
        text = handle.read()
    if text.count("\n.endc") != 1:
        raise MeasureError(f"{deck}: not one control block")
    with open(deck, "w") as handle:
        handle.write(text.replace("\n.endc", f"\nprint {probes}\n.endc"))


def draws(log):
    """{cap_cmim: scale} that a deck printed."""
    if not os.path.isfile(log):
        raise MeasureError(f"{log}: no such file")
    with open(log) as handle:
        found = re.findall(r"^@c\.xdut\.(\w+)\.c1\[scale\]\s*=\s*([-+0-9.eE]+)", handle.read(), re.MULTILINE)
    if not found:
        raise MeasureError(f"{log}: no cap_cmim scale printed")
    return {name: float(value) for name, value in found}


def same_draws(first, second):
    if not first or first != second:
        raise MeasureError(f"the rest and offset decks drew different mismatch for the dsh: {first} against {second}")


def run_checked(body, name, folder, netlist, params=None):
    """Run a deck that prints the dsh's draws, and return its log and those draws."""
    deck = compose(body, name, folder, params)
    with_draw_check(deck, first_and_last_cmim(netlist))
    log = os.path.join(folder, name.replace(".sp", ".log"))
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle, stderr=subprocess.STDOUT,
                                timeout=1200)
    with open(log) as handle:
        check_log(name, result.returncode, handle.read())
    return log, draws(log)


# MAIN

def main():
    folder = run_dir()
    netlist = os.environ.get("SIGNOFF_NETLIST", "")
    if not os.path.isfile(netlist):
        raise MeasureError("SIGNOFF_NETLIST does not name a file")
    temperature = float(os.environ.get("SIGNOFF_TEMP", "27")) + 273.15
    seed = int(os.environ.get("SIGNOFF_SEED", "0") or 0) + 1
    caps = capacitor_parameters(netlist)

    # PATHS AT REST
    _, rest_draws = run_checked("model_rest.cir", "model_rest.sp", folder, netlist)
    paths = rest_paths(folder)
    parameters = path_parameters(caps, paths)

    # OFFSET AND SAMPLING INSTANTS
    offset_log, offset_draws = run_checked("model_offset.cir", "model_offset.sp", folder, netlist,
                                           {"ci_um": cmim_side_um(caps["ci"])})
    same_draws(rest_draws, offset_draws)
    columns = read_columns(os.path.join(folder, "model_offset.dat"), ["xp", "xn", "p1d", "p2d"])
    t = columns["xp"][0]
    difference, earlier = x_difference(t, columns["xp"][1] - columns["xn"][1], columns["p1d"][1],
                                       columns["p2d"][1])
    offset = offset_on_ch(difference, parameters["ch_a"], parameters["ch_b"], parameters["ci"])
    clock = clock_parameters(meas_values(offset_log, ["tclk", "off1d", "skew_ps", "r1", "r2"]))

    # MODEL
    parameters.update(OTA)
    parameters.update(clock)
    parameters.update({"offset_a": offset / 2, "offset_b": -offset / 2, "temperature": temperature,
                       "noise": 1.0, "seed": seed})
    tone_in, tone_out = run_model(folder, "model_paths", parameters, TONE["frequency"], TONE["clocks"])
    tone = tone_figures(window(tone_out, TONE), window(tone_in, TONE), TONE["bin"])

    print_figures({
        "spur_dbc": tone["spur_dbc"],
        "fs2_dbc": tone["fs2_dbc"],
        "sfdr_db": tone["sfdr_db"],
        "gain_db": tone["gain_db"],
        "x_offset_uv": difference * 1e6,
        "x_offset_drift_uv": (difference - earlier) * 1e6,
        "ch_offset_uv": offset * 1e6,
        "ch_a_pf": parameters["ch_a"] * 1e12,
        "ch_b_pf": parameters["ch_b"] * 1e12,
        "ch_mismatch_pct": 100 * (parameters["ch_a"] / parameters["ch_b"] - 1),
        "sharing_a_pf": paths["a"]["sharing"] * 1e12,
        "tau_a_ns": parameters["tau_a"] * 1e9,
        "tau_b_ns": parameters["tau_b"] * 1e9,
        "skew_ps": (parameters["t_sample_a"] - parameters["t_sample_b"]) * 1e12,
        "cap_scale": paths["a"]["scale"],
    })


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, subprocess.TimeoutExpired) as error:
        sys.exit(f"model_paths: {error}")
