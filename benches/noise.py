import math
import os
import sys

from measure import (BOLTZMANN, FS, MeasureError, band_rms_gain, chain_capacitors, contribution_rms,
                     frozen_cd_response, frozen_ci_response, highpass_response, integrate_psd, noise_sum_uv,
                     read_columns, read_noise_totals, run_dir, sharing_response)
from ngrun import finish_held, run_settled_then_held

BAND = (10e3, 5e6)
OTA = ".xota."


def main():
    folder = run_dir()
    settled = run_settled_then_held("noise_held.cir", "noise_held.sp", folder)
    temperature = float(os.environ.get("SIGNOFF_TEMP", "nan")) + 273.15
    if not math.isfinite(temperature):
        raise MeasureError("SIGNOFF_TEMP is not set")
    caps = chain_capacitors(os.environ.get("SIGNOFF_NETLIST", ""))
    ch, ci, cf, cd = caps["ch"], caps["ci"], caps["cf"], caps["cd"]
    kt = BOLTZMANN * temperature
    a = ch / (ch + ci)
    p = cf / (cf + cd)

    psd = read_columns(os.path.join(folder, "noise_psd.dat"), ["onoise"])
    f, density = psd["onoise"]
    fraction = (BAND[1] - BAND[0]) / (FS / 2)

    # The OTA's noise across CI and CD when their switches open stays as charge in the state.
    # From CI it passes the sharing and the high-pass like the X switch's kT/C; its first
    # sample is left out, because the held term holds that same noise live at the sampling
    # instant. From CD it enters the integrator one period later and decays at the corner
    # rate. The two are counted as uncorrelated.
    frozen_ci = contribution_rms(read_noise_totals(os.path.join(folder, "noise_ci_parts.txt")), OTA)
    frozen_cd = contribution_rms(read_noise_totals(os.path.join(folder, "noise_cd_parts.txt")), OTA)

    parts = {
        "held": integrate_psd(f, density) * math.sqrt(fraction) * 1e6,
        "ch_sampling": math.sqrt(2 * kt / ch) * 1e6
        * band_rms_gain(lambda z: sharing_response(z, ch, ci) * highpass_response(z, ci, cf, cd), *BAND),
        "x_sharing": math.sqrt(2 * kt / (ch * ci / (ch + ci))) * 1e6
        * band_rms_gain(lambda z: sharing_response(z, ch, ci) / a * highpass_response(z, ci, cf, cd), *BAND),
        "damping": math.sqrt(2 * kt * cd) / (cf + cd) * 1e6 * band_rms_gain(lambda z: 1 / (1 - p / z), *BAND),
        "frozen_ci": frozen_ci * 1e6 * band_rms_gain(lambda z: frozen_ci_response(z, ch, ci, cf, cd), *BAND),
        "frozen_cd": frozen_cd * 1e6 * band_rms_gain(lambda z: frozen_cd_response(z, cf, cd), *BAND),
    }
    figures = {"noise_uvrms": noise_sum_uv(parts)}
    figures.update({f"noise_{name}_uv": value for name, value in parts.items()})
    finish_held(folder, figures, "noise", settled)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"noise: {error}")
