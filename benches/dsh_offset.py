import os
import sys

import numpy as np

from measure import MeasureError, print_figures, read_columns, run_dir, sample

AFTER = 0.6e-6    # the input and X have settled by then
HOLD = 1.5e-9     # X is read this long after its switch opens, while both X switches are open
COUNT = 3         # ends of drive a path
BEFORE = 0.3e-9   # top plate read this long before the input switch opens, after the bottom plate has
SETTLED = 1.0e-9  # and this long after, before the next phase starts
COLUMNS = ["xp", "xn", "p1d", "p2d", "p1", "p2", "tap", "tan", "tbp", "tbn"]


def falling(t, v, level, after):
    index = np.nonzero((t[1:] > after) & (v[:-1] >= level) & (v[1:] < level))[0]
    return np.array([t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i]) for i in index])


def ab_offset(t, x, p1d, p2d):
    """Mean differential X after path A's drives (p2d falls) less that after path B's (p1d falls)."""
    level = 0.5 * max(p1d.max(), p2d.max())
    ends_a = falling(t, p2d, level, AFTER)
    ends_b = falling(t, p1d, level, AFTER)
    if len(ends_a) < COUNT or len(ends_b) < COUNT:
        raise MeasureError(f"{len(ends_a)} and {len(ends_b)} drive ends after {AFTER:.1e} s, {COUNT} needed")
    level_a = sample(t, x, ends_a[-COUNT:] + HOLD).mean()
    level_b = sample(t, x, ends_b[-COUNT:] + HOLD).mean()
    return level_a - level_b


def kick(t, top, track):
    """Mean step of a floating top plate as its input switch opens (the falling edges of TRACK)."""
    level = 0.5 * track.max()
    opens = falling(t, track, level, AFTER)
    if len(opens) < COUNT:
        raise MeasureError(f"{len(opens)} input switch openings after {AFTER:.1e} s, {COUNT} needed")
    opens = opens[-COUNT:]
    return (sample(t, top, opens + SETTLED) - sample(t, top, opens - BEFORE)).mean()


def main():
    columns = read_columns(os.path.join(run_dir(), "dsh_offset.dat"), COLUMNS)
    t = columns["xp"][0]
    x = columns["xp"][1] - columns["xn"][1]
    offset = ab_offset(t, x, columns["p1d"][1], columns["p2d"][1])
    kicks = [kick(t, columns[plate][1], columns[track][1])
             for plate, track in (("tap", "p1"), ("tan", "p1"), ("tbp", "p2"), ("tbn", "p2"))]
    print_figures({"ab_offset_uv": abs(offset) * 1e6, "x_v": float(np.interp(t[-1], t, x)),
                   "kick_mv": 1e3 * max(kicks, key=abs)})


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"dsh_offset: {error}")
