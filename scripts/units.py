"""Types out the regular cap_cmim unit arrays of dsh and hpnet.

The cell files hold these lines between their hand-written parts; tests/test_units.py checks
that they still match what this script prints.
"""
import sys

UNIT_250F = "w=12.857u l=12.857u"
UNIT_105F = "w=8.313u l=8.313u"

ARRAYS = {
    "dsh": [
        ("CH AP", "xchap", "tap", "bap", 16, UNIT_250F),
        ("CH AN", "xchan", "tan", "ban", 16, UNIT_250F),
        ("CH BP", "xchbp", "tbp", "bbp", 16, UNIT_250F),
        ("CH BN", "xchbn", "tbn", "bbn", 16, UNIT_250F),
    ],
    "hpnet": [
        (None, "xcip", "gp", "xp", 17, UNIT_105F),
        (None, "xcin", "gn", "xn", 17, UNIT_105F),
        (None, "xcfp", "gp", "outn", 14, UNIT_105F),
        (None, "xcfn", "gn", "outp", 14, UNIT_105F),
    ],
}


def groups(cell):
    """One list of lines for each array, its label comment first where it has one."""
    out = []
    for label, prefix, plus, minus, count, size in ARRAYS[cell]:
        group = [f"* {label}"] if label else []
        group.extend(f"{prefix}{index} {plus} {minus} cap_cmim {size}" for index in range(1, count + 1))
        out.append(group)
    return out


if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in ARRAYS:
        sys.exit(f"usage: units.py {'|'.join(ARRAYS)}")
    for group in groups(sys.argv[1]):
        print("\n".join(group))
