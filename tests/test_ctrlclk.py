import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(__file__)
BENCHES = os.path.join(HERE, "..", "benches")
sys.path.insert(0, BENCHES)

import ctrlclk  # noqa: E402
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

NS = 1e-9
VDD = 1.2


def square(t, rises, falls, start=0.0, edge=0.1 * NS):
    """0..VDD wave with linear edges centred on the listed times."""
    events = sorted([(moment, VDD) for moment in rises] + [(moment, 0.0) for moment in falls])
    v = np.full_like(t, start)
    for moment, target in events:
        before = v.copy()
        ramp = np.clip((t - moment + edge / 2) / edge, 0, 1)
        v = np.where(t >= moment - edge / 2, before + (target - before) * ramp, before)
    return v


# CROSSINGS

def test_crossings_interpolate_and_keep_direction():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.0, 1.0, 0.0, 0.0])
    assert measure.crossings(t, v, 0.25, 1) == pytest.approx([0.25])
    assert measure.crossings(t, v, 0.25, -1) == pytest.approx([2.75])
    assert measure.crossings(t, v, 0.25) == pytest.approx([0.25, 2.75])


# SELECT MARGINS

def test_select_margins_pick_the_worse_gap_in_either_order():
    ph = np.array([10.0, 110.0])
    select = np.array([53.0, 152.5])
    early = [(51.0, 54.0), (151.0, 154.0)]
    margin_ph, margin_latch = measure.select_margins(early, ph, select, 200.0)
    assert margin_ph == pytest.approx(41.0)
    assert margin_latch == pytest.approx(1.0)
    swapped = np.array([53.0, 152.0])
    margin_ph, margin_latch = measure.select_margins(early, np.array([20.0, 110.0]), swapped, 200.0)
    assert margin_ph == pytest.approx(31.0)
    assert margin_latch == pytest.approx(1.0)


def test_ph_moving_inside_the_gap_reads_negative():
    margin_ph, _ = measure.select_margins([(51.0, 54.0)], np.array([10.0, 52.0]), np.array([53.0]), 100.0)
    assert margin_ph == pytest.approx(-1.0)


def test_select_moving_after_the_gap_reads_negative():
    _, margin_latch = measure.select_margins([(51.0, 54.0), (151.0, 154.0)], np.array([10.0, 110.0]),
                                             np.array([52.0, 60.0, 152.0]), 200.0)
    assert margin_latch == pytest.approx(-6.0)


# NONOVERLAP

def test_nonoverlap_takes_the_later_fall_of_the_family():
    one = {"p1": (np.array([]), np.array([12.0])), "p1d": (np.array([]), np.array([11.0]))}
    two = {"p2": (np.array([14.5]), np.array([])), "p2d": (np.array([15.0]), np.array([]))}
    assert ctrlclk.nonoverlap(one, two, 0.0) == pytest.approx(2.5)


def test_nonoverlap_picks_the_worse_edge_in_either_order():
    one = {"p1": (np.array([30.0]), np.array([12.0])), "p1d": (np.array([31.0]), np.array([11.0]))}
    two = {"p2": (np.array([14.0]), np.array([27.0])), "p2d": (np.array([15.0]), np.array([26.0]))}
    assert ctrlclk.nonoverlap(one, two, 0.0) == pytest.approx(2.0)
    one = {"p1": (np.array([28.0]), np.array([12.0])), "p1d": (np.array([31.0]), np.array([11.0]))}
    two = {"p2": (np.array([15.0]), np.array([27.0])), "p2d": (np.array([15.5]), np.array([26.0]))}
    assert ctrlclk.nonoverlap(one, two, 0.0) == pytest.approx(1.0)


def test_an_overlap_reads_negative():
    one = {"p1": (np.array([]), np.array([16.0]))}
    two = {"p2": (np.array([14.0]), np.array([]))}
    assert ctrlclk.nonoverlap(one, two, 0.0) == pytest.approx(-2.0)


# RESET AND RELEASE

def test_reset_toggles_count_a_missed_edge():
    falls = np.array([100.0, 200.0, 300.0, 400.0])
    ph = np.array([100.5, 300.5])
    assert ctrlclk.reset_toggles(falls, ph, 350.0, 50.0, period=100.0) == (2, 1)


def test_path_a_first():
    assert ctrlclk.path_a_first(0.0, 500.0, np.array([50.0, 250.0]), np.array([150.0])) == 1
    assert ctrlclk.path_a_first(0.0, 500.0, np.array([150.0]), np.array([50.0, 250.0])) == 0
    assert ctrlclk.path_a_first(0.0, 500.0, np.array([50.0, 150.0]), np.array([250.0])) == 0
    with pytest.raises(MeasureError):
        ctrlclk.path_a_first(0.0, 500.0, np.array([50.0]), np.array([150.0]))


# WHOLE RECORD

def ideal_record(load_high, load=True):
    """An ideal divider with clkgen's timing, released 20 ps after the third falling edge.

    The synchroniser takes the release at the fourth falling edge, run rises after the fifth
    and the sixth loads ph. ph stands high before the load only when load_high is set.
    """
    t = np.arange(0.0, 1000.0, 0.01) * NS
    rises = (50.5 + 100 * np.arange(10)) * NS
    falls = rises + 50 * NS
    release = falls[2] + 0.02 * NS
    state = 0 if load_high else 1
    after_fall = []
    for number in range(len(falls)):
        state = 1 if number == 5 and load else 1 - state
        after_fall.append(state)
    ph = np.full_like(t, (0 if load_high else 1) * VDD)
    for edge, value in zip(falls, after_fall):
        ph[t >= edge + 0.5 * NS] = value * VDD

    # the period after rising edge k runs the phase that ph selected after falling edge k - 1
    select = [0 if load_high else 1] + after_fall[:-1]
    family = {1: ([], []), 2: ([], [])}
    for number, edge in enumerate(rises):
        chosen = 1 if select[number] else 2
        family[chosen][0].append(edge + 4.2 * NS)
        if number + 1 < len(rises):
            family[chosen][1].append(rises[number + 1] + 1.9 * NS)
    changes = [(edge + 2.2 * NS, select[number]) for number, edge in enumerate(rises)
               if number and select[number] != select[number - 1]]
    columns = {
        "clk": square(t, rises, falls),
        "rst_n": square(t, [release], []),
        "ph": ph,
        "run": square(t, [falls[4] + 0.4 * NS], []),
        "p1": square(t, *family[1]),
        "p1d": square(t, [m + 0.4 * NS for m in family[1][0]], [m - 1.3 * NS for m in family[1][1]]),
        "p2": square(t, *family[2]),
        "p2d": square(t, [m + 0.4 * NS for m in family[2][0]], [m - 1.3 * NS for m in family[2][1]]),
        "gap": square(t, rises + 2.0 * NS, rises + 4.0 * NS),
        "select": square(t, [m for m, value in changes if value], [m for m, value in changes if not value],
                         start=select[0] * VDD),
    }
    return {name: (t, v) for name, v in columns.items()}


def test_figures_of_an_ideal_record():
    figures = ctrlclk.figures(ideal_record(load_high=True))
    assert figures["select_margin_ph_ns"] == pytest.approx(51.5, abs=0.01)
    assert figures["select_margin_latch_ns"] == pytest.approx(1.8, abs=0.01)
    assert figures["nonoverlap_ns"] == pytest.approx(2.3, abs=0.01)
    assert figures["path_a_first"] == 1
    assert figures["load_checked"] == 1
    assert figures["reset_misses"] == 0
    assert figures["release_offset_ps"] == pytest.approx(20, abs=2)
    assert figures["reset_toggles"] == 2


def test_a_load_that_a_toggle_would_match_is_not_counted_as_checked():
    figures = ctrlclk.figures(ideal_record(load_high=False))
    assert figures["path_a_first"] == 1
    assert figures["load_checked"] == 0


def test_a_missing_load_fails_path_a_first():
    figures = ctrlclk.figures(ideal_record(load_high=True, load=False))
    assert figures["path_a_first"] == 0


# INPUT

def test_missing_record_fails(tmp_path):
    result = subprocess.run([sys.executable, os.path.join(BENCHES, "ctrlclk.py"), str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "no such file" in result.stderr


def test_garbled_record_fails(tmp_path):
    (tmp_path / "ctrlclk.dat").write_text("0 1 2\nnot numbers\n")
    result = subprocess.run([sys.executable, os.path.join(BENCHES, "ctrlclk.py"), str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode != 0


def test_a_record_without_release_fails():
    record = ideal_record(load_high=True)
    t = record["rst_n"][0]
    record["rst_n"] = (t, np.zeros_like(t))
    with pytest.raises(MeasureError):
        ctrlclk.figures(record)
