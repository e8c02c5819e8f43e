import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import seeds40  # noqa: E402
import tone  # noqa: E402
from measure import MeasureError  # noqa: E402


@pytest.mark.parametrize("values", [[70.0, 58.0, 81.0], [81.0, 58.0, 70.0]])
def test_statistics_pick_the_lowest_as_worst_in_either_order(values):
    stats = seeds40.statistics(values, 60)
    assert stats["worst"] == 58.0
    assert values[stats["worst_index"]] == 58.0
    assert stats["misses"] == 1
    assert stats["mean"] == pytest.approx(209 / 3)
    assert stats["sigma"] == pytest.approx(np.std(values, ddof=1))


def test_statistics_refuse_too_few_or_broken_values():
    with pytest.raises(MeasureError):
        seeds40.statistics([70.0], 60)
    with pytest.raises(MeasureError):
        seeds40.statistics([70.0, float("nan")], 60)


def test_equivalent_rms_scales_with_the_line():
    # a line 6.02 dB above the reference level is twice the reference mismatch
    assert seeds40.equivalent_rms([40.0 - 6.0206], 40.0, 0.01) == pytest.approx(0.02, rel=1e-4)
    assert seeds40.equivalent_rms([60.0, 60.0], 40.0, 0.01) == pytest.approx(0.001, rel=1e-4)


def test_read_figures(tmp_path):
    log = tmp_path / "post.log"
    log.write_text("worst OTA device: xsinkp\nspur_dbc = 81.5\nsfdr_db = 70\n")
    assert seeds40.read_figures(str(log)) == {"spur_dbc": 81.5, "sfdr_db": 70.0}
    log.write_text("spur_dbc = eighty\n")
    with pytest.raises(MeasureError):
        seeds40.read_figures(str(log))
    with pytest.raises(MeasureError):
        seeds40.read_figures(str(tmp_path / "missing.log"))


def test_collect_lists_the_samples_without_figures(tmp_path):
    for sample, text in ((1, "spur_dbc = 80\n"), (3, "")):
        folder = tmp_path / "tone" / f"tt_sample_{sample}"
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(text)
    found, missing = seeds40.collect([str(tmp_path)], "tone", "tt", samples=3)
    assert list(found) == [1]
    assert missing == [2, 3]
    other = tmp_path / "other"
    (other / "tone" / "tt_sample_2").mkdir(parents=True)
    (other / "tone" / "tt_sample_2" / "post.log").write_text("spur_dbc = 70\n")
    found, missing = seeds40.collect([str(tmp_path), str(other)], "tone", "tt", samples=3)
    assert found[2] == {"spur_dbc": 70.0}
    assert missing == [3]


def test_tone_bin_of_coherent_frequencies():
    assert tone.tone_bin(1.015625e6) == 13
    assert tone.tone_bin(78125.0) == 1
    assert tone.tone_bin(3.984375e6) == 51
    with pytest.raises(MeasureError):
        tone.tone_bin(1.0e6)


def test_seed_table_puts_each_figure_under_its_corner():
    collected = {("tt", "tone"): {1: {"spur_dbc": 80.04, "sfdr_db": 70.0, "fs2_dbc": 72.0}},
                 ("ss_cold", "psr"): {2: {"rejection_db": 65.0}}}
    lines = seeds40.seed_table(collected, samples=2)
    assert lines[0] == ("| seed | tt spur | tt SFDR | tt fs/2 line | tt psr | ss_cold spur | ss_cold SFDR | "
                        "ss_cold fs/2 line | ss_cold psr |")
    assert lines[2] == "| 1 | 80.0 | 70.0 | 72.0 | none | none | none | none | none |"
    assert lines[3] == "| 2 | none | none | none | none | none | none | none | 65.0 |"
