import os
import sys

import pytest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))

import units  # noqa: E402


@pytest.mark.parametrize("cell", sorted(units.ARRAYS))
def test_unit_arrays_match_their_generator(cell):
    with open(os.path.join(HERE, "..", "cells", f"{cell}.sp")) as handle:
        text = handle.read().splitlines()
    for group in units.groups(cell):
        start = text.index(group[0])
        assert text[start:start + len(group)] == group
    generated = sum(len([line for line in group if not line.startswith("*")]) for group in units.groups(cell))
    typed = len([line for line in text if " cap_cmim " in line and (line.startswith("xch") or line[:4] in ("xcip", "xcin", "xcfp", "xcfn"))])
    assert typed == generated
