import os
import re
import subprocess
import sys

from measure import (MeasureError, compare_held, damping_offset, print_figures, probe_figures, sample_times,
                     settled_mean)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def compose(body, name, folder, params=None):
    """A deck from the corner's header, the cells' netlist, parameters and one body file of benches/."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    for label, path in (("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", netlist)):
        if not path or not os.path.isfile(path):
            raise MeasureError(f"{label} does not name a file")
    with open(os.path.join(ROOT, "benches", body)) as handle:
        text = without_listed_cells(handle.read(), netlist).replace("$ROOT", ROOT)
    deck = os.path.join(folder, name)
    lines = "".join(f".param {key}={value:.6g}\n" for key, value in (params or {}).items())
    with open(deck, "w") as handle:
        handle.write(f"* {name}\n.include {header}\n.include {netlist}\n{lines}{text}")
    return deck


def without_listed_cells(text, netlist):
    """The deck without its own .include of a cell that the netlist defines, as signoff drops it."""
    with open(netlist) as handle:
        defined = {line.split()[1].lower() for line in handle if line.lower().startswith(".subckt ")}
    kept = []
    for line in text.splitlines(keepends=True):
        match = re.match(r"\s*\.include\s+\S*/cells/(\w+)\.sp\s*$", line, re.IGNORECASE)
        if not (match and match.group(1).lower() in defined):
            kept.append(line)
    return "".join(kept)


def run(body, name, folder, minutes=20, params=None):
    deck = compose(body, name, folder, params)
    log = os.path.join(folder, name.replace(".sp", ".log"))
    with open(log, "w") as handle:
        try:
            result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle, stderr=subprocess.STDOUT,
                                    timeout=60 * minutes)
        except subprocess.TimeoutExpired:
            raise MeasureError(f"{name}: ngspice ran past {minutes} minutes")
    with open(log) as handle:
        check_log(name, result.returncode, handle.read())
    return log


def check_log(name, status, text):
    """Fail when ngspice exited non-zero or logged an error line."""
    errors = [line.strip() for line in text.splitlines() if line.lower().startswith("error")]
    if status != 0 or errors:
        raise MeasureError(f"{name}: ngspice failed ({status}): {'; '.join(errors[:3])}")


def run_settled_then_held(body, name, folder):
    """The settled transient first, then the held deck with X and the virtual grounds' offset
    taken from it. Returns those levels."""
    run("settled.cir", "settled.sp", folder)
    params = {"xlevel": settled_mean(folder, "settled.dat", ["xp", "xn"]),
              "goffset": damping_offset(folder, "settled.dat", "settled_refs.dat")}
    run(body, name, folder, params=params)
    return params


def finish_held(folder, figures, bench, settled):
    """Print the figures with the held point against the settled transient and the settled
    transient's probes, and fail when the held point is more than 5 mV off."""
    worst, levels = compare_held(folder, "held_op.dat", "settled.dat")
    figures.update(levels)
    figures["op_delta_mv"] = worst
    figures["damping_offset_mv"] = settled["goffset"] * 1e3
    figures.update(probe_figures(folder, sample_times(50.5e-9 + 79e-7, 2)))
    print_figures(figures)
    if worst > 5.0:
        sys.exit(f"{bench}: held operating point differs from the settled transient by {worst:.1f} mV")
