import math
import os
import sys

import numpy as np

from measure import (BOLTZMANN, FS, MeasureError, band_rms_gain, compare_held, highpass_response,
                     integrate_psd, noise_sum_uv, print_figures, read_columns, run_dir,
                     sharing_response, subckt_capacitors)
from ngrun import run_settled_then_held

BAND = (10e3, 5e6)


def mean_of(caps, pairs):
    try:
        return float(np.mean([caps[tuple(sorted(pair))] for pair in pairs]))
    except KeyError as error:
        raise MeasureError(f"capacitor {error} not found in the netlist")


def main():
    folder = run_dir()
    run_settled_then_held("noise_held.cir", "noise_held.sp", folder)
    temperature = float(os.environ.get("SIGNOFF_TEMP", "nan")) + 273.15
    if not math.isfinite(temperature):
        raise MeasureError("SIGNOFF_TEMP is not set")
    netlist = os.environ.get("SIGNOFF_NETLIST", "")
    dsh = subckt_capacitors(netlist, "dsh")
    hpnet = subckt_capacitors(netlist, "hpnet")
    ch = mean_of(dsh, [("tap", "bap"), ("tan", "ban"), ("tbp", "bbp"), ("tbn", "bbn")])
    ci = mean_of(hpnet, [("gp", "xp"), ("gn", "xn")])
    cf = mean_of(hpnet, [("gp", "outn"), ("gn", "outp")])
    cd = mean_of(hpnet, [("d1pg", "d1po"), ("d1ng", "d1no"), ("d2pg", "d2po"), ("d2ng", "d2no")])
    kt = BOLTZMANN * temperature
    a = ch / (ch + ci)
    p = cf / (cf + cd)

    psd = read_columns(os.path.join(folder, "noise_psd.dat"), ["onoise"])
    f, density = psd["onoise"]
    fraction = (BAND[1] - BAND[0]) / (FS / 2)
    parts = {
        "held": integrate_psd(f, density) * math.sqrt(fraction) * 1e6,
        "ch_sampling": math.sqrt(2 * kt / ch) * 1e6
        * band_rms_gain(lambda z: sharing_response(z, ch, ci) * highpass_response(z, ci, cf, cd), *BAND),
        "x_sharing": math.sqrt(2 * kt / (ch * ci / (ch + ci))) * 1e6
        * band_rms_gain(lambda z: sharing_response(z, ch, ci) / a * highpass_response(z, ci, cf, cd), *BAND),
        "damping": math.sqrt(2 * kt * cd) / (cf + cd) * 1e6 * band_rms_gain(lambda z: 1 / (1 - p / z), *BAND),
    }
    figures = {"noise_uvrms": noise_sum_uv(parts)}
    figures.update({f"noise_{name}_uv": value for name, value in parts.items()})
    worst, levels = compare_held(folder, "held_op.dat", "settled.dat")
    figures.update(levels)
    figures["op_delta_mv"] = worst
    print_figures(figures)
    if worst > 5.0:
        sys.exit(f"noise: held operating point differs from the settled transient by {worst:.1f} mV")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"noise: {error}")
