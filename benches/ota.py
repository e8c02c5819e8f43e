import math
import os
import sys

import numpy as np

from measure import MeasureError, double_injection, print_figures, read_complex, read_op, run_dir

STATES = ["idle", "plus", "minus"]
DEVICES = ["xtail", "xinp", "xinn", "xpsp", "xpsn", "xsinkp", "xsinkn", "xcmp", "xcmn", "xncp", "xncn"]
LEVELS = ["vdd", "vcmi", "vcmo", "vbcm", "outp_idle", "outn_idle", "outp_plus", "outn_plus", "outp_minus",
          "outn_minus"]


def margins_mv(values):
    """Vds - Vdsat in mV of each device, from {device_vds, device_vdss}; PMOS values may come negative."""
    result = {}
    for device in DEVICES:
        try:
            vds = values[f"{device}_vds"]
            vdss = values[f"{device}_vdss"]
        except KeyError as error:
            raise MeasureError(f"no {error} in the operating point")
        if not (math.isfinite(vds) and math.isfinite(vdss)):
            raise MeasureError(f"{device}: Vds or Vdsat is not a number")
        result[device] = (abs(vds) - abs(vdss)) * 1e3
    return result


def read_margins(folder, state):
    names = [f"{device}_{quantity}" for device in DEVICES for quantity in ("vds", "vdss")]
    return margins_mv(read_op(os.path.join(folder, f"ota_{state}.dat"), names))


def worst_margin(table):
    """(margin, state, device) of the smallest entry of {(state, device): margin}."""
    if not table:
        raise MeasureError("no device margins")
    for key, value in table.items():
        if not math.isfinite(value):
            raise MeasureError(f"margin of {key} is {value}")
    (state, device), value = min(table.items(), key=lambda item: item[1])
    return value, state, device


def loop_gain(vx, vy, iy):
    """Return ratio at the first frequency, from voltage and current injection of a unit source."""
    loop = double_injection(np.asarray(vx), np.asarray(vy), 1 - np.asarray(iy), np.asarray(iy))[0]
    if loop.real <= 0:
        raise MeasureError(f"loop gain {loop:.3g} is not positive (positive feedback or a sign error)")
    return abs(loop)


def main():
    folder = run_dir()
    table = {}
    for state in STATES:
        for device, value in read_margins(folder, state).items():
            table[(state, device)] = value
    headroom, worst_state, worst_device = worst_margin(table)

    f, volts = read_complex(os.path.join(folder, "ota_dv.dat"), [f"{side}_{state}" for state in STATES for side in "xy"])
    fi, currents = read_complex(os.path.join(folder, "ota_di.dat"), STATES)
    if len(f) != len(fi) or np.any(f != fi):
        raise MeasureError("voltage and current runs differ in frequency")
    gains = {state: loop_gain(volts[f"x_{state}"], volts[f"y_{state}"], currents[state]) for state in STATES}

    levels = read_op(os.path.join(folder, "ota_levels.dat"), LEVELS)
    swings = [(levels[f"outp_{state}"] - levels[f"outn_{state}"]) / 2 for state in ("plus", "minus")]

    print("Vds - Vdsat (mV)")
    print("device   " + "".join(f"{state:>8}" for state in STATES))
    for device in DEVICES:
        print(f"{device:8} " + "".join(f"{table[(state, device)]:8.1f}" for state in STATES))
    print(f"worst device: {worst_device} ({worst_state})")
    print_figures({
        "ota_headroom_mv": headroom,
        "loop_gain_idle": gains["idle"],
        "loop_gain_edge": min(gains["plus"], gains["minus"]),
        "swing_plus_mv": swings[0] * 1e3,
        "swing_minus_mv": swings[1] * 1e3,
        "ocm_error_mv": ((levels["outp_idle"] + levels["outn_idle"]) / 2 - levels["vcmo"]) * 1e3,
        "vcmo_v": levels["vcmo"],
    })


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"ota: {error}")
