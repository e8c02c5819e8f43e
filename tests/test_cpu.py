import os
import sys

import pytest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import cpu  # noqa: E402
from measure import MeasureError  # noqa: E402

LOG = """No. of Data Rows : 2008
Transient iterations = 4014
Transient timepoints = 2008
Total analysis time (seconds) = 0.0160451
"""


def test_counts_of_a_known_log():
    assert cpu.counts(LOG) == {"iterations": 4014, "points": 2008}


def test_counts_need_both_lines():
    with pytest.raises(MeasureError):
        cpu.counts(LOG.replace("Transient iterations", "Transient iteration"))
    with pytest.raises(MeasureError):
        cpu.counts(LOG.replace("timepoints = 2008", "timepoints = many"))
    with pytest.raises(MeasureError):
        cpu.counts("")
