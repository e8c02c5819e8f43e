import os
import re
import subprocess
import sys

from measure import MeasureError, print_figures, run_dir

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import ctrl_netlist  # noqa: E402

RUN = os.path.join(ROOT, "build", "flow")
REPORTS = os.path.join(RUN, "reports", "ihp-sg13g2", "ctrl", "base")
LOGS = os.path.join(RUN, "logs", "ihp-sg13g2", "ctrl", "base")
RESULTS = os.path.join(RUN, "results", "ihp-sg13g2", "ctrl", "base")
CORNERS = ["slow", "fast"]
PERIOD_NS = 100.0
MINUTES = 20
NUMBER = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"


def corner_slacks(text):
    """Worst setup and hold slack (ns) of each corner in flow/corners.tcl's report."""
    slacks = {}
    corner = None
    for line in text.splitlines():
        header = re.fullmatch(r"corner (\w+)", line.strip())
        if header:
            corner = header[1]
            if corner in slacks:
                raise MeasureError(f"corner {corner} appears twice")
            slacks[corner] = {}
            continue
        if not line.startswith("worst "):
            continue
        match = re.fullmatch(r"worst (setup|hold) slack " + NUMBER + r" ns", line.strip())
        if not match or corner is None:
            raise MeasureError(f"cannot read '{line.strip()}'")
        if match[1] in slacks[corner]:
            raise MeasureError(f"two {match[1]} slacks at corner {corner}")
        slacks[corner][match[1]] = float(match[2])
    return slacks


def worst_slacks(slacks, corners=CORNERS, period=PERIOD_NS):
    """Worst setup and hold slack over the corners, each of which must report both."""
    worst = {}
    for check in ("setup", "hold"):
        values = []
        for corner in corners:
            value = slacks.get(corner, {}).get(check)
            if value is None:
                raise MeasureError(f"no {check} slack at corner {corner}")
            if value >= period:
                raise MeasureError(f"{check} slack {value} ns at corner {corner}: no path was timed")
            values.append(value)
        worst[check] = min(values)
    return worst["setup"], worst["hold"]


def last_count(text, pattern, what):
    counts = re.findall(pattern, text, re.M)
    if not counts:
        raise MeasureError(f"no count of {what}")
    return int(counts[-1])


def route_violations(text):
    """DRC and antenna violations left by detailed routing, from its log."""
    drc = last_count(text, r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$", "routing violations")
    antenna = last_count(text, r"^\[INFO ANT-0002\] Found (\d+) net violations\.?\s*$", "antenna violations")
    return drc, antenna


def electrical_violations(text):
    """Slew, capacitance and fanout violations in the flow's final report."""
    return sum(last_count(text, rf"^max {kind} violation count (\d+)\s*$", f"max {kind} violations")
               for kind in ("slew", "cap", "fanout"))


def read(path):
    if not os.path.isfile(path):
        raise MeasureError(f"{path} is missing")
    with open(path) as handle:
        return handle.read()


def main():
    folder = run_dir()

    # FLOW
    with open(os.path.join(folder, "flow.log"), "w") as handle:
        try:
            result = subprocess.run(["bash", os.path.join(ROOT, "flow", "run.sh")], cwd=ROOT, stdout=handle,
                                    stderr=subprocess.STDOUT, timeout=60 * MINUTES)
        except subprocess.TimeoutExpired:
            raise MeasureError(f"the flow ran past {MINUTES} minutes")
    if result.returncode != 0:
        raise MeasureError(f"the flow failed ({result.returncode}), see {os.path.join(RUN, 'flow.log')}")

    # TIMING AND ROUTING
    setup, hold = worst_slacks(corner_slacks(read(os.path.join(REPORTS, "6_corners.rpt"))))
    drc, antenna = route_violations(read(os.path.join(LOGS, "5_2_route.log")))
    electrical = electrical_violations(read(os.path.join(REPORTS, "6_finish.rpt")))

    # COMMITTED NETLIST
    try:
        differences = ctrl_netlist.differences(read(ctrl_netlist.CELLS), read(os.path.join(RESULTS, "6_final.v")),
                                               read(ctrl_netlist.KIT))
    except ctrl_netlist.NetlistError as error:
        raise MeasureError(str(error))

    print_figures({
        "setup_slack_ns": setup,
        "hold_slack_ns": hold,
        "violations": drc + antenna,
        "drc_violations": drc,
        "antenna_violations": antenna,
        "electrical_violations": electrical,
        "netlist_differences": differences,
    })


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"flow: {error}")
