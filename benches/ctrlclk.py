import os
import sys

import numpy as np

from measure import MeasureError, crossings, gaps, last_before, print_figures, read_columns, run_dir, select_margins

NAMES = ["clk", "rst_n", "ph", "run", "p1", "p1d", "p2", "p2d", "gap", "select"]
SETTLED = 150e-9  # ctrlclk.sp: the first clocks are left out of the margins


def high_at(rises, falls, moment):
    """Whether a wave with these crossings is high at moment; before its first crossing it is
    taken to be the opposite of that crossing."""
    last_rise = last_before(rises, moment)
    last_fall = last_before(falls, moment)
    if last_rise is None and last_fall is None:
        later = np.concatenate([rises[rises >= moment], falls[falls >= moment]])
        return len(later) > 0 and later.min() in falls
    return last_fall is None or (last_rise is not None and last_rise > last_fall)


def nonoverlap(one, two, after):
    """Shortest time from a fall of one family to a rise of the other; an overlap reads negative.

    one and two map a phase name to its (rises, falls); each family is a phase and its advanced phase.
    """
    worst = None
    for rising_family, falling_family in ((one, two), (two, one)):
        for rises, _ in rising_family.values():
            for moment in rises[rises > after]:
                for other_rises, other_falls in falling_family.values():
                    if high_at(other_rises, other_falls, moment):
                        later = other_falls[other_falls > moment]
                        value = -(later[0] - moment) if len(later) else -np.inf
                    else:
                        last_fall = last_before(other_falls, moment)
                        if last_fall is None:
                            continue
                        value = moment - last_fall
                    worst = value if worst is None else min(worst, value)
    if worst is None:
        raise MeasureError("no phase edges after the settling time")
    return worst


def reset_toggles(clock_falls, ph_times, release, after, period=100e-9):
    """ph moves while rst_n is low: (toggles, falling clock edges with no toggle within half a period)."""
    edges = clock_falls[(clock_falls > after) & (clock_falls < release)]
    if len(edges) == 0:
        raise MeasureError("no falling clock edge while rst_n is low")
    misses = sum(1 for edge in edges
                 if np.count_nonzero((ph_times > edge) & (ph_times < edge + period / 2)) != 1)
    return len(edges) - misses, misses


def path_a_first(load, end, p1_rises, p2_rises):
    """1 if the first phase to start after the load edge is p1 and the phases alternate until end."""
    starts = sorted([(moment, 1) for moment in p1_rises[(p1_rises > load) & (p1_rises < end)]] +
                    [(moment, 2) for moment in p2_rises[(p2_rises > load) & (p2_rises < end)]])
    if len(starts) < 3:
        raise MeasureError(f"fewer than three phases between the load edge at {load:.4e} and {end:.4e}")
    order = [phase for _, phase in starts]
    alternate = all(first != second for first, second in zip(order, order[1:]))
    return int(order[0] == 1 and alternate)


def figures(columns):
    t = columns["clk"][0]
    level = 0.5 * columns["clk"][1].max()
    edges = {name: (crossings(t, columns[name][1], level, 1), crossings(t, columns[name][1], level, -1))
             for name in NAMES}
    clock_falls = edges["clk"][1]
    releases, asserts = edges["rst_n"]
    if len(releases) == 0:
        raise MeasureError("rst_n is never released")
    ph_times = crossings(t, columns["ph"][1], level)

    # RELEASES
    # Each release must reach the synchronised release, whose next falling edge loads ph.
    first = []
    checked = 0
    offsets = []
    toggles = misses = 0
    start = SETTLED
    for release in releases:
        runs = edges["run"][0][edges["run"][0] > release]
        later = asserts[asserts > release]
        end = later[0] if len(later) else t[-1]
        if len(runs) == 0 or runs[0] > end:
            raise MeasureError(f"no synchronised release after rst_n rose at {release:.4e}")
        loads = clock_falls[clock_falls > runs[0]]
        if len(loads) == 0:
            raise MeasureError("no falling clock edge after the synchronised release")
        load = loads[0]
        first.append(path_a_first(load, end, edges["p1"][0], edges["p2"][0]))
        checked += int(np.interp(load - 5e-9, t, columns["ph"][1]) > level)
        offsets.append(release - clock_falls[np.argmin(np.abs(clock_falls - release))])
        counted, missed = reset_toggles(clock_falls, ph_times, release, start)
        toggles += counted
        misses += missed
        start = end

    pairs = gaps(*edges["gap"], SETTLED)
    margin_ph, margin_latch = select_margins(pairs, ph_times, crossings(t, columns["select"][1], level), t[-1])
    return {
        "select_margin_ph_ns": margin_ph * 1e9,
        "select_margin_latch_ns": margin_latch * 1e9,
        "nonoverlap_ns": nonoverlap({"p1": edges["p1"], "p1d": edges["p1d"]},
                                    {"p2": edges["p2"], "p2d": edges["p2d"]}, SETTLED) * 1e9,
        "path_a_first": min(first),
        "load_checked": int(checked > 0),
        "reset_toggles": toggles,
        "reset_misses": misses,
        "release_offset_ps": max(offsets, key=abs) * 1e12,
    }


def main():
    columns = read_columns(os.path.join(run_dir(), "ctrlclk.dat"), NAMES)
    print_figures(figures(columns))


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"ctrlclk: {error}")
