import math
import os
import sys

import numpy as np

BOLTZMANN = 1.380649e-23
FS = 10e6
LOBE = 4  # bins between lines that blackman_harris keeps apart


class MeasureError(Exception):
    pass


# INPUT

def read_columns(path, names):
    """Read an ngspice wrdata file whose vectors are `names`, as {name: (t, v)}."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number row: {line.strip()[:60]}")
    if not rows:
        raise MeasureError(f"{path}: empty")
    width = {len(row) for row in rows}
    if width != {2 * len(names)}:
        raise MeasureError(f"{path}: {sorted(width)} columns, expected {2 * len(names)}")
    data = np.array(rows)
    columns = {}
    for index, name in enumerate(names):
        t = data[:, 2 * index]
        v = data[:, 2 * index + 1]
        if not np.all(np.isfinite(v)) or np.any(np.diff(t) < 0):
            raise MeasureError(f"{path}: {name} is not finite or not in time order")
        columns[name] = (t, v)
    return columns


def read_raw(path):
    """Real vectors of an ngspice binary raw file, as {lower-case name: array}."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path, "rb") as handle:
        data = handle.read()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise MeasureError(f"{path}: no binary section")
    header = data[:marker].decode("ascii", "replace").splitlines()
    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            words = line.split()
            if len(words) >= 3 and words[0].isdigit():
                names.append(words[1].lower())
                continue
            in_variables = False
        if line.startswith("Variables:"):
            in_variables = True
        elif ":" in line:
            key, value = line.split(":", 1)
            fields[key.strip()] = value.strip()
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: header without variable and point counts")
    if "complex" in fields.get("Flags", "") or len(names) != count:
        raise MeasureError(f"{path}: {len(names)} real variables listed, header says {count}")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) < 8 * count * points:
        raise MeasureError(f"{path}: {len(body)} bytes of data, expected {8 * count * points}")
    values = np.frombuffer(body[:8 * count * points], dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{path}: values that are not finite")
    return {name: values[:, index] for index, name in enumerate(names)}


def sample(t, v, times):
    times = np.asarray(times, dtype=float)
    if times.min() < t[0] or times.max() > t[-1]:
        raise MeasureError(f"sample times {times.min():.3e}..{times.max():.3e} outside the run {t[0]:.3e}..{t[-1]:.3e}")
    return np.interp(times, t, v)


def sample_times(first_edge, count, period=1 / FS, before=5e-9):
    return first_edge + period * np.arange(count) - before


# TONE

def line_amplitudes(record):
    """Peak amplitude of each bin's line: a sine in bins 1..N/2-1, an alternation of +-d at fs/2."""
    record = np.asarray(record, dtype=float)
    count = len(record)
    if count % 2:
        raise MeasureError(f"a record of {count} samples has no fs/2 bin")
    amplitudes = 2 * np.abs(np.fft.rfft(record)) / count
    amplitudes[0] /= 2
    amplitudes[-1] /= 2
    return amplitudes


def tone_figures(output, reference, tone_bin):
    """Gain, fs/2-fin spur, fs/2 line and SFDR of a coherent record, one sample a clock."""
    output = np.asarray(output, dtype=float)
    reference = np.asarray(reference, dtype=float)
    count = len(output)
    if count < 16 or len(reference) != count:
        raise MeasureError(f"records of {count} and {len(reference)} samples")
    if not 0 < tone_bin < count // 2:
        raise MeasureError(f"tone bin {tone_bin} outside 1..{count // 2 - 1}")
    spectrum = line_amplitudes(output)
    reference_spectrum = line_amplitudes(reference)
    tone = spectrum[tone_bin]
    if tone <= 0 or reference_spectrum[tone_bin] <= 0:
        raise MeasureError("no tone in the record")
    image_bin = count // 2 - tone_bin
    others = np.delete(spectrum, [0, tone_bin])
    floor = 1e-30
    return {
        "gain_db": 20 * math.log10(tone / reference_spectrum[tone_bin]),
        "spur_dbc": 20 * math.log10(tone / max(spectrum[image_bin], floor)),
        "fs2_dbc": 20 * math.log10(tone / max(spectrum[-1], floor)),
        "sfdr_db": 20 * math.log10(tone / max(others.max(), floor)),
        "worst_bin": int(np.delete(np.arange(len(spectrum)), [0, tone_bin])[others.argmax()]),
    }


def worst_bin_rejection(output, supply, bins):
    """Supply rejection in dB, the worst of the bins listed."""
    output = np.asarray(output, dtype=float)
    supply = np.asarray(supply, dtype=float)
    if len(output) != len(supply) or len(output) < 16:
        raise MeasureError("records differ in length or are too short")
    if not (np.all(np.isfinite(output)) and np.all(np.isfinite(supply))):
        raise MeasureError("a record holds a value that is not finite")
    out_spectrum = np.abs(np.fft.rfft(output))
    supply_spectrum = np.abs(np.fft.rfft(supply))
    results = {}
    for name, out_bin, supply_bin in bins:
        if supply_spectrum[supply_bin] <= 0:
            raise MeasureError(f"no supply tone in bin {supply_bin}")
        results[name] = 20 * math.log10(supply_spectrum[supply_bin] / max(out_spectrum[out_bin], 1e-30))
    return min(results.values()), results


def rejection_bins(count, line, fs=FS):
    """Bins of a supply line and of its image about fs/2 in a record of `count` clocks, for
    worst_bin_rejection. The line must be coherent with the record, and every lobe of the
    tapered record (DC, the line, its harmonics, the image and fs/2) at least LOBE bins apart."""
    exact = line * count / fs
    if count < 16 or count % 2 or abs(exact - round(exact)) > 1e-6:
        raise MeasureError(f"{line} Hz is not a whole bin of a record of {count} clocks")
    line_bin = int(round(exact))
    if line_bin < LOBE or count // 2 - 2 * line_bin < LOBE:
        raise MeasureError(f"{line} Hz lies within {LOBE} bins of DC, fs/2 or its image in {count} clocks")
    return [("tone", line_bin, line_bin), ("image", count // 2 - line_bin, line_bin)]


def blackman_harris(count):
    """Four-term Blackman-Harris taper, periodic, for a record that starts while a slow
    transient still decays. A whole-bin line spreads over the three bins on each side."""
    x = 2 * np.pi * np.arange(count) / count
    return 0.35875 - 0.48829 * np.cos(x) + 0.14128 * np.cos(2 * x) - 0.01168 * np.cos(3 * x)


# STEP AND SETTLING

def decay_corner_khz(samples, fs=FS):
    """High-pass corner from a geometric decay y[n] = A p^n (plus a constant-free tail)."""
    samples = np.asarray(samples, dtype=float)
    if len(samples) < 4:
        raise MeasureError("too few samples for a decay fit")
    if np.any(samples == 0) or np.any(np.sign(samples) != np.sign(samples[0])):
        raise MeasureError("decay changes sign or reaches zero")
    slope, _ = np.polyfit(np.arange(len(samples)), np.log(np.abs(samples)), 1)
    if slope >= 0:
        raise MeasureError("the record grows instead of decaying")
    return -slope * fs / (2 * math.pi) / 1e3


def settle_ns(t, v, start, end, tolerance=1e-3):
    """Time from `start` until v stays within tolerance of its value at `end`."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if not (t[0] <= start < end <= t[-1]):
        raise MeasureError("settling window outside the record")
    window = (t >= start) & (t <= end)
    tw, vw = t[window], v[window]
    final = vw[-1]
    step = final - np.interp(start, t, v)
    if abs(step) < 1e-6:
        raise MeasureError("no step in the settling window")
    outside = np.nonzero(np.abs(vw - final) > tolerance * abs(step))[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last + 1 >= len(tw):
        raise MeasureError("never settles inside the window")
    return (tw[last + 1] - start) * 1e9


# NOISE

def ktc_uv(capacitance, temperature_k):
    if capacitance <= 0 or temperature_k <= 0:
        raise MeasureError("capacitance and temperature must be positive")
    return math.sqrt(BOLTZMANN * temperature_k / capacitance) * 1e6


def band_rms_gain(response, low, high, fs=FS, points=4000):
    """rms gain of a sampled white sequence through response(z) into the band [low, high]."""
    if not 0 <= low < high <= fs / 2:
        raise MeasureError("band outside 0..fs/2")
    f = np.linspace(low, high, points)
    z = np.exp(2j * np.pi * f / fs)
    power = np.abs(response(z)) ** 2
    return math.sqrt(np.trapezoid(power, f) * 2 / fs)


def noise_sum_uv(parts):
    for name, value in parts.items():
        if not math.isfinite(value) or value < 0:
            raise MeasureError(f"noise part {name} is {value}")
    return math.sqrt(sum(value ** 2 for value in parts.values()))


def integrate_psd(f, density):
    """rms from an output noise density in V/sqrt(Hz)."""
    f = np.asarray(f, dtype=float)
    density = np.asarray(density, dtype=float)
    if len(f) < 2 or np.any(np.diff(f) <= 0) or not np.all(np.isfinite(density)) or np.any(density < 0):
        raise MeasureError("noise density not usable")
    return math.sqrt(np.trapezoid(density ** 2, f))


def read_noise_totals(path):
    """[(contributor, rms volts)] of the output noise that ngspice integrated, from `print all`.

    The contributor '' is the total. A device's parts follow it as device_part (OSDI devices
    list a part more than once, and give the device itself a total that is wrong).
    """
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    totals = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if not line.strip() or line.startswith("inoise_total"):
                continue
            name, equals, value = line.rpartition(" = ")
            if not equals or not name.startswith("onoise_total"):
                raise MeasureError(f"{path}:{number}: not a noise total: {line.strip()[:60]}")
            try:
                totals.append((name[len("onoise_total"):].lstrip("_"), float(value)))
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number: {value.strip()}")
    if not any(name == "" for name, _ in totals):
        raise MeasureError(f"{path}: no onoise_total")
    return totals


def contribution_rms(totals, marker):
    """rms of the devices whose names hold `marker`, from their parts where they list parts."""
    names = {name for name, _ in totals if name and marker in name}
    devices = {name for name in names if not any(name.startswith(other + "_") for other in names)}
    if not devices:
        raise MeasureError(f"no noise contributor matches {marker}")
    power = 0.0
    for device in devices:
        parts = [value for name, value in totals if name.startswith(device + "_")]
        if not parts:
            parts = [value for name, value in totals if name == device]
        power += sum(value ** 2 for value in parts)
    return math.sqrt(power)


# NETLIST CAPACITORS

def cmim_farad(width_um, length_um):
    return 1.5e-15 * width_um * length_um + 40e-18 * 2 * (width_um + length_um)


def _number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    text = text.strip().lower()
    if text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text)


def subckt_lines(netlist, subckt):
    """The word lists of the element lines inside one subcircuit."""
    if not os.path.isfile(netlist):
        raise MeasureError(f"{netlist}: no such file")
    inside = False
    found = False
    lines = []
    with open(netlist) as handle:
        for line in handle:
            words = line.split()
            if not words:
                continue
            head = words[0].lower()
            if head == ".subckt" and len(words) > 1 and words[1].lower() == subckt:
                inside = found = True
            elif inside and head.startswith(".ends"):
                inside = False
            elif inside:
                lines.append(words)
    if not found:
        raise MeasureError(f"{netlist}: no subcircuit {subckt}")
    return lines


def subckt_capacitors(netlist, subckt):
    """{(node, node): farad} of the cap_cmim instances in one subcircuit."""
    caps = {}
    for words in subckt_lines(netlist, subckt):
        if words[0].lower().startswith("x") and "cap_cmim" in [w.lower() for w in words]:
            params = dict(w.lower().split("=", 1) for w in words if "=" in w)
            try:
                farad = cmim_farad(_number(params["w"]) * 1e6, _number(params["l"]) * 1e6)
            except (KeyError, ValueError):
                raise MeasureError(f"{netlist}: cap_cmim without a usable w and l: {' '.join(words)}")
            key = tuple(sorted(words[1:3]))
            caps[key] = caps.get(key, 0.0) + farad
    return caps


def _mean_of(caps, pairs, where):
    try:
        return float(np.mean([caps[tuple(sorted(pair))] for pair in pairs]))
    except KeyError as error:
        raise MeasureError(f"{where}: capacitor {error} not found")


def chain_capacitors(netlist):
    """CH, CI, CF and CD of the chain, each the mean of its instances in the netlist."""
    dsh = subckt_capacitors(netlist, "dsh")
    hpnet = subckt_capacitors(netlist, "hpnet")
    return {
        "ch": _mean_of(dsh, [("tap", "bap"), ("tan", "ban"), ("tbp", "bbp"), ("tbn", "bbn")], "dsh"),
        "ci": _mean_of(hpnet, [("gp", "xp"), ("gn", "xn")], "hpnet"),
        "cf": _mean_of(hpnet, [("gp", "outn"), ("gn", "outp")], "hpnet"),
        "cd": _mean_of(hpnet, [("d1pg", "d1po"), ("d1ng", "d1no"), ("d2pg", "d2po"), ("d2ng", "d2no")], "hpnet"),
    }


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    sys.stdout.flush()


# IDEAL CHARGE MODEL

def sharing_response(z, ch, ci):
    """x[n] = (CH v[n] + CI x[n-1]) / (CH + CI)"""
    a = ch / (ch + ci)
    return a / (1 - (1 - a) / z)


def highpass_response(z, ci, cf, cd):
    """(CF + CD) y[n] = CF y[n-1] + CI (x[n] - x[n-1])"""
    p = cf / (cf + cd)
    return ci / (cf + cd) * (1 - 1 / z) / (1 - p / z)


def chain_response(z, ch, ci, cf, cd):
    return sharing_response(z, ch, ci) * highpass_response(z, ci, cf, cd)


def charge_step_error_pct(ch, ci, cf, cd, step, before, after):
    """Static error of the output one period after an input step against the ideal charge model.

    From a settled state, the sampled step reaches X as a = CH/(CH + CI) of itself, and
    (CF + CD) y[n] = CF y[n-1] + CI (x[n] - x[n-1]), with the differential output in phase
    with the differential input.
    """
    if min(ch, ci, cf, cd) <= 0:
        raise MeasureError("capacitors must be positive")
    if abs(step) < 1e-6:
        raise MeasureError("no input step")
    a = ch / (ch + ci)
    ideal = ci * a * step / (cf + cd)
    expected = cf / (cf + cd) * before + ideal
    return 100 * (after - expected) / ideal


def frozen_ci_response(z, ch, ci, cf, cd):
    """Output per unit of noise frozen across CI when X is released, from the next period on."""
    a = ch / (ch + ci)
    return sharing_response(z, ch, ci) / a * highpass_response(z, ci, cf, cd) - ci / (cf + cd)


def frozen_cd_response(z, cf, cd):
    """Output per unit of noise across CD when it leaves: CD e / (CF + CD), then decaying by p."""
    p = cf / (cf + cd)
    return cd / (cf + cd) / (z - p)


def expected_corner_khz(cf, cd, fs=FS):
    return fs * math.log((cf + cd) / cf) / (2 * math.pi) / 1e3


def run_dir():
    folder = os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else "")
    if not folder or not os.path.isdir(folder):
        raise MeasureError("no run folder: set SIGNOFF_DIR or pass it as the first argument")
    return folder


# LOOP GAIN

def read_complex(path, names):
    """Read an ngspice wrdata file of complex vectors, as (f, {name: complex array})."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: {error}")
    if data.shape[1] != 3 * len(names) or len(data) < 2:
        raise MeasureError(f"{path}: {data.shape[1]} columns, expected {3 * len(names)}")
    f = data[:, 0]
    return f, {name: data[:, 3 * i + 1] + 1j * data[:, 3 * i + 2] for i, name in enumerate(names)}


def double_injection(vx, vy, ix, iy):
    """Return ratio from a voltage and a current injection at one break point.

    vx, vy: amplifier-side and network-side voltages with a series source (vx = vy + v).
    ix, iy: currents from the injection node into the amplifier side and into the network side.
    """
    tv = -vy / vx
    ti = iy / ix
    return (tv * ti - 1) / (tv + ti + 2)


def phase_margin(f, loop):
    """Phase margin in degrees and crossover in Hz of a return ratio that is positive at low frequency."""
    magnitude = np.abs(loop)
    if magnitude[0] <= 1:
        raise MeasureError("loop gain below one at the lowest frequency")
    if np.real(loop[0]) <= 0:
        raise MeasureError("loop gain is not positive at low frequency (positive feedback or a sign error)")
    below = np.nonzero(magnitude < 1)[0]
    if len(below) == 0:
        raise MeasureError("no crossover in the frequency range")
    k = below[0]
    phase = np.unwrap(np.angle(loop))
    fraction = (math.log(magnitude[k - 1])) / (math.log(magnitude[k - 1]) - math.log(magnitude[k]))
    crossing = math.exp(math.log(f[k - 1]) + fraction * (math.log(f[k]) - math.log(f[k - 1])))
    phase_at = phase[k - 1] + fraction * (phase[k] - phase[k - 1])
    return 180 + math.degrees(phase_at), crossing


# CHAIN PROBES

def crossings(t, v, level, direction=0):
    """Times at which v crosses level: rising (+1), falling (-1) or both (0), interpolated."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    above = v >= level
    index = np.nonzero(above[1:] != above[:-1])[0]
    if direction > 0:
        index = index[above[index + 1]]
    elif direction < 0:
        index = index[~above[index + 1]]
    return t[index] + (level - v[index]) * (t[index + 1] - t[index]) / (v[index + 1] - v[index])


def last_before(times, moment):
    earlier = times[times < moment]
    return earlier[-1] if len(earlier) else None


def gaps(opens, closes, after):
    """(open, close) pairs of a signal that is high only in short gaps, from `after` on."""
    pairs = []
    for start in opens[opens > after]:
        ends = closes[closes > start]
        if len(ends) == 0:
            break
        pairs.append((start, ends[0]))
    if not pairs:
        raise MeasureError("no complete gap after the settling time")
    return pairs


def select_margins(pairs, ph_times, select_times, end):
    """Worst time from ph's last move to a gap's opening, and from select's last move to its closing.

    ph must not move from the opening to the closing, and select must not move from the closing
    until the next gap opens, so a move there reads as a negative margin.
    """
    worst_ph = worst_latch = None
    for number, (start, stop) in enumerate(pairs):
        ph_last = last_before(ph_times, stop)
        following = pairs[number + 1][0] if number + 1 < len(pairs) else end
        select_last = last_before(select_times, following)
        if ph_last is None or select_last is None:
            raise MeasureError(f"no ph or select crossing before the gap at {start:.4e}")
        margin_ph = start - ph_last
        margin_latch = stop - select_last
        worst_ph = margin_ph if worst_ph is None else min(worst_ph, margin_ph)
        worst_latch = margin_latch if worst_latch is None else min(worst_latch, margin_latch)
    return worst_ph, worst_latch


def select_margins_of(t, ph, select, gap, level, after):
    """Select margins in ns of a record, from the gaps that open after `after`."""
    pairs = gaps(crossings(t, gap, level, 1), crossings(t, gap, level, -1), after)
    margin_ph, margin_latch = select_margins(pairs, crossings(t, ph, level), crossings(t, select, level), t[-1])
    return margin_ph * 1e9, margin_latch * 1e9


def ota_headroom(raw, times, cell="xdut.xota"):
    """Worst Vds - Vdsat of the cell's devices over the sample times, in mV, and that device."""
    prefix = f"v(@n.{cell}."
    devices = sorted(name[len(prefix):-len("[vds])")] for name in raw
                     if name.startswith(prefix) and name.endswith("[vds])"))
    if not devices:
        raise MeasureError(f"no Vds probe of {cell} in the record")
    worst = (math.inf, "")
    for device in devices:
        vdss = raw.get(f"{prefix}{device}[vdss])")
        if vdss is None:
            raise MeasureError(f"{device}: Vds probed but not Vdsat")
        margin = sample(raw["time"], np.abs(raw[f"{prefix}{device}[vds])"]) - np.abs(vdss), times).min()
        worst = min(worst, (margin * 1e3, device.split(".")[0]))
    return worst


def probe_figures(folder, times, after=400e-9):
    """Select margins and the OTA's worst headroom of a chain transient, from the probes it wrote."""
    raw = read_raw(os.path.join(folder, "probes.raw"))
    names = ["time", "v(ph)", "v(xdut.xclkgen.gap)", "v(xdut.xclkgen.select)"]
    missing = [name for name in names if name not in raw]
    if missing:
        raise MeasureError(f"probes.raw has no {', '.join(missing)}")
    t = raw["time"]
    level = 0.5 * raw["v(ph)"].max()
    margin_ph, margin_latch = select_margins_of(t, raw["v(ph)"], raw["v(xdut.xclkgen.select)"],
                                                raw["v(xdut.xclkgen.gap)"], level, after)
    headroom, device = ota_headroom(raw, times)
    print(f"worst OTA device: {device}")
    return {"select_margin_ph_ns": margin_ph, "select_margin_latch_ns": margin_latch, "ota_headroom_mv": headroom}


# HELD OPERATING POINT AGAINST THE SETTLED TRANSIENT

HELD_NODES = ["gp", "gn", "xp", "xn", "cmc", "outp", "outn"]


def read_op(path, names):
    """Values of an ngspice wrdata file written after `op`: one row, a (0, value) pair a vector."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        rows = [line.split() for line in handle if line.strip()]
    if len(rows) != 1 or len(rows[0]) != 2 * len(names):
        raise MeasureError(f"{path}: expected one row of {2 * len(names)} numbers")
    try:
        values = [float(word) for word in rows[0][1::2]]
    except ValueError:
        raise MeasureError(f"{path}: not a number row")
    return dict(zip(names, values))


def settled_mean(folder, tran_file, names, first_edge=50.5e-9, edge=79):
    """Mean of the named nodes of the settled transient over the two period ends that compare_held uses."""
    settled = read_columns(os.path.join(folder, tran_file), HELD_NODES)
    times = sample_times(first_edge + edge * 1e-7, 2)
    return float(np.mean([sample(*settled[name], times) for name in names]))


def damping_offset(folder, tran_file, refs_file, first_edge=50.5e-9, edge=79):
    """(g - the other output) - (vcmi - vcmo) of the settled transient, both sides averaged: the
    level by which the CD switches' charge moves the virtual grounds off their DC relation."""
    settled = read_columns(os.path.join(folder, tran_file), HELD_NODES)
    refs = read_columns(os.path.join(folder, refs_file), ["vcmi", "vcmo"])
    times = sample_times(first_edge + edge * 1e-7, 2)
    reference = sample(*refs["vcmi"], times) - sample(*refs["vcmo"], times)
    offsets = [sample(*settled["gp"], times) - sample(*settled["outn"], times) - reference,
               sample(*settled["gn"], times) - sample(*settled["outp"], times) - reference]
    return float(np.mean(offsets))


def compare_held(folder, op_file, tran_file, first_edge=50.5e-9, edge=79):
    """Largest difference in mV between the held .op and the settled transient at two period ends."""
    held = read_op(os.path.join(folder, op_file), HELD_NODES)
    settled = read_columns(os.path.join(folder, tran_file), HELD_NODES)
    times = sample_times(first_edge + edge * 1e-7, 2)
    levels = {}
    worst = 0.0
    for name in HELD_NODES:
        t, v = settled[name]
        transient = float(sample(t, v, times).mean())
        levels[f"op_{name}_v"] = held[name]
        levels[f"tran_{name}_v"] = transient
        worst = max(worst, abs(held[name] - transient) * 1e3)
    return worst, levels
