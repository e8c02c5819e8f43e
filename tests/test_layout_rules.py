import os
import sys

import pytest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))

import klayout.db as db  # noqa: E402

import layout_rules  # noqa: E402

METAL2 = (10, 0)
METAL3 = (30, 0)
METAL5 = (67, 0)


def draw(tmp_path, shapes, name="case.gds"):
    """Write a one-cell layout; SHAPES is a list of (layer, x1, y1, x2, y2) in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("top")
    for layer, x1, y1, x2, y2 in shapes:
        index = layout.layer(*layer)
        cell.shapes(index).insert(db.DBox(x1, y1, x2, y2))
    path = str(tmp_path / name)
    layout.write(path)
    return path


def tie(x1, y1, x2, y2):
    return [(layout_rules.ACTIV, x1, y1, x2, y2), (layout_rules.PSD, x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1),
            (layout_rules.CONT, x1 + 0.2, y1 + 0.2, x1 + 0.36, y1 + 0.36)]


def nplus(x1, y1, x2, y2):
    return [(layout_rules.ACTIV, x1, y1, x2, y2)]


def tie_distance(path):
    layout, cell = layout_rules.load(path)
    return layout_rules.tie_distance(layout, cell)


def wide_space(path, layer, wider, run):
    layout, cell = layout_rules.load(path)
    return layout_rules.wide_space(layout, cell, layer, wider, run)


# LU.b

def test_tie_distance_is_the_far_corner(tmp_path):
    path = draw(tmp_path, nplus(0, 0, 10, 1) + tie(-3, 0, -2, 1))
    assert tie_distance(path) == pytest.approx(12.0, abs=0.02)


def test_tie_distance_takes_the_worst_area_in_both_orders(tmp_path):
    near = nplus(0, 0, 2, 1) + tie(-7, 0, -6, 1)             # 8 um
    far = nplus(0, 50, 2, 51) + tie(-14, 50, -13, 51)        # 15 um
    assert tie_distance(draw(tmp_path, near + far, "a.gds")) == pytest.approx(15.0, abs=0.02)
    near_top = nplus(0, 50, 2, 51) + tie(-7, 50, -6, 51)
    far_bottom = nplus(0, 0, 2, 1) + tie(-14, 0, -13, 1)
    assert tie_distance(draw(tmp_path, far_bottom + near_top, "b.gds")) == pytest.approx(15.0, abs=0.02)


def test_tie_distance_ignores_n_plus_in_nwell(tmp_path):
    shapes = nplus(0, 0, 10, 1) + tie(-3, 0, -2, 1)
    shapes += nplus(100, 0, 101, 1) + [(layout_rules.NWELL, 99, -1, 102, 2)]
    assert tie_distance(draw(tmp_path, shapes)) == pytest.approx(12.0, abs=0.02)


def test_tie_without_contact_is_no_tie(tmp_path):
    shapes = nplus(0, 0, 10, 1) + tie(-3, 0, -2, 1)[:2] + tie(-30, 0, -29, 1)
    assert tie_distance(draw(tmp_path, shapes)) == pytest.approx(39.0, abs=0.02)


def test_no_tie_fails(tmp_path):
    with pytest.raises(layout_rules.RuleError):
        tie_distance(draw(tmp_path, nplus(0, 0, 10, 1)))


# WIDE METAL

def test_space_beside_a_wide_line(tmp_path):
    shapes = [(METAL2, 0, 0, 10, 1), (METAL2, 0, 1.5, 10, 1.7)]
    assert wide_space(draw(tmp_path, shapes), METAL2, 0.39, 1.0) == pytest.approx(0.5, abs=1e-6)


def test_narrowest_space_in_both_orders(tmp_path):
    wide = (METAL2, 0, 0, 10, 1)
    above = (METAL2, 0, 1.5, 10, 1.7)     # 0.5
    below = (METAL2, 0, -0.5, 10, -0.3)   # 0.3
    assert wide_space(draw(tmp_path, [wide, above, below], "a.gds"), METAL2, 0.39, 1.0) == pytest.approx(0.3)
    above = (METAL2, 0, 1.3, 10, 1.5)     # 0.3
    below = (METAL2, 0, -0.7, 10, -0.5)   # 0.5
    assert wide_space(draw(tmp_path, [below, above, wide], "b.gds"), METAL2, 0.39, 1.0) == pytest.approx(0.3)


def test_narrow_pairs_and_short_runs_are_not_wide_spaces(tmp_path):
    shapes = [(METAL3, 0, 0, 10, 1), (METAL3, 0, 1.5, 10, 1.7),
              (METAL3, 0, 5, 10, 5.2), (METAL3, 0, 5.41, 10, 5.61),   # two narrow lines, 0.21 apart
              (METAL3, 3, -0.75, 3.5, -0.25)]                          # 0.25 from the wide line, 0.5 long
    assert wide_space(draw(tmp_path, shapes), METAL3, 0.39, 1.0) == pytest.approx(0.5)


def test_ten_micron_rule_needs_width_and_run(tmp_path):
    shapes = [(METAL5, 0, 0, 12, 12), (METAL5, 12.7, 0, 24.7, 12), (METAL5, 0, 12.4, 12, 12.6)]
    path = draw(tmp_path, shapes)
    assert wide_space(path, METAL5, 10.0, 10.0) == pytest.approx(0.4)
    assert wide_space(draw(tmp_path, shapes[:2], "b.gds"), METAL5, 10.0, 10.0) == pytest.approx(0.7)


def test_a_space_under_the_rule_is_reported_as_missed(tmp_path):
    shapes = [(METAL3, 0, 0, 10, 1), (METAL3, 0, 1.22, 10, 1.42)] + nplus(0, -5, 1, -4) + tie(0, -3, 1, -2)
    figures = {name: (value, met) for name, value, _, met in layout_rules.measure(draw(tmp_path, shapes))}
    value, met = figures["metal3_space_beside_0.39um_um"]
    assert value == pytest.approx(0.22)
    assert not met


# INPUT

def test_missing_layout_fails(tmp_path):
    with pytest.raises(layout_rules.RuleError):
        layout_rules.measure(str(tmp_path / "absent.gds"))


def test_garbled_layout_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58 this is not a stream file")
    with pytest.raises(layout_rules.RuleError):
        layout_rules.measure(str(path))


# EXTRACTED PLATES

SCHEMATIC = """.subckt dsh tap tbp bap bbp vss
xa tap bap cap_cmim w=12.857u l=12.857u
xb tbp bbp cap_cmim w=12.857u l=12.857u
xs1 tap g bap vss pair
xs2 tbp g bbp vss pair
.ends
.subckt pair a g b vss
xn a g b vss sg13_lv_nmos w=5u l=0.13u ng=1
xp a g b vss sg13_lv_pmos w=5u l=0.13u ng=1
.ends
"""

EXTRACTED = """* dsh, extracted
.subckt dsh tap tbp bap bbp vss
X0 tap bap cap_cmim l=12.86u w=12.86u
X1 tbp bbp cap_cmim l=12.86u w=12.86u
X2 vss vss cap_cmim l=12.86u w=12.86u
X3 tap g bap vss sg13_lv_nmos w=5u l=0.13u
X4 tap g bap vss sg13_lv_pmos w=5u l=0.13u
X5 tbp g bbp vss sg13_lv_nmos w=2.5u l=0.13u
X6 tbp g bbp vss sg13_lv_nmos w=2.5u l=0.13u
X7 tbp g bbp vss sg13_lv_pmos w=5u l=0.13u
C0 tap vss 10f
C1 tap bap 2e-15
C2 bap vss 0.005p
C3 tbp vss 13f
+
C4 bbp g 4f
C5 tan vss 9f
C6 tbn vss 9f
C7 ban vss 4f
C8 bbn vss 4f
.ends
"""


def netlists(tmp_path, extracted=EXTRACTED):
    (tmp_path / "x.sp").write_text(extracted)
    (tmp_path / "s.sp").write_text(SCHEMATIC)
    return str(tmp_path / "x.sp"), str(tmp_path / "s.sp")


def test_plate_capacitance_counts_both_ends(tmp_path):
    found, drawn, shorted, total = layout_rules.plates(*netlists(tmp_path))
    assert total["tap"] == pytest.approx(12e-15)
    assert total["bap"] == pytest.approx(7e-15)
    assert total["tbp"] == pytest.approx(13e-15)
    assert total["bbp"] == pytest.approx(4e-15)
    assert shorted == 1


def test_device_counts_flatten_the_schematic(tmp_path):
    found, drawn, _, _ = layout_rules.plates(*netlists(tmp_path))
    assert drawn == {"sg13_lv_nmos": 2, "sg13_lv_pmos": 2, "cap_cmim": 2}
    assert found == {"sg13_lv_nmos": 3, "sg13_lv_pmos": 2, "cap_cmim": 3}


def test_spreads_in_both_orders():
    total = dict.fromkeys(layout_rules.PLATES, 100e-15)
    total["tap"], total["tbn"] = 103e-15, 101e-15
    total["bbp"] = 98e-15
    assert layout_rules.spreads(total) == pytest.approx((3e-15, 2e-15))
    total["tap"], total["tbn"] = 101e-15, 103e-15
    total["bbp"], total["bap"] = 100e-15, 98e-15
    assert layout_rules.spreads(total) == pytest.approx((3e-15, 2e-15))


def test_garbled_capacitance_fails(tmp_path):
    with pytest.raises(layout_rules.RuleError):
        layout_rules.plates(*netlists(tmp_path, EXTRACTED.replace("10f", "ten")))


def test_missing_or_empty_extraction_fails(tmp_path):
    _, schematic = netlists(tmp_path)
    with pytest.raises(layout_rules.RuleError):
        layout_rules.plates(str(tmp_path / "absent.sp"), schematic)
    (tmp_path / "bare.sp").write_text(".subckt dsh tap vss\nX0 tap vss cap_cmim l=1u w=1u\n.ends\n")
    with pytest.raises(layout_rules.RuleError):
        layout_rules.plates(str(tmp_path / "bare.sp"), schematic)


# MERGED FINGERS

sys.path.insert(0, os.path.join(HERE, "..", "layout"))
import merge_fingers  # noqa: E402

FINGERS = """.subckt dsh a b g vss
X0 a g b vss sg13_lv_nmos ad=1.7p pd=10.68u as=0.95p ps=5.38u w=5u l=0.13u
X1 b g a vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u
+ l=0.13u
X2 a g b vss sg13_lv_nmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=0.13u
X3 a h b vss sg13_lv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=1.5u l=0.13u
X4 a h a vss sg13_lv_nmos ad=1p pd=4u as=3p ps=8u w=2u l=0.13u
C0 a vss 2f
.ends
"""


def merged(text=FINGERS):
    lines, fingers, devices = merge_fingers.merge(text.splitlines(keepends=True))
    return [line.split() for line in lines], fingers, devices


def test_parallel_fingers_become_one_device():
    lines, fingers, devices = merged()
    assert (fingers, devices) == (5, 3)
    first = next(fields for fields in lines if fields[0] == "X0")
    parameters = dict(field.split("=") for field in first[6:])
    assert parameters["w"] == "15u" and parameters["ng"] == "3"
    # junction areas follow the nets whichever way each finger was turned
    assert float(parameters["ad"].rstrip("p")) == pytest.approx(1.7 + 0.95 + 0.95)
    assert float(parameters["as"].rstrip("p")) == pytest.approx(0.95 + 0.95 + 1.7)


def test_other_gates_and_shorted_dummies_stay_apart():
    lines, _, _ = merged()
    names = [fields[0] for fields in lines if len(fields) > 5 and fields[5].startswith("sg13")]
    assert names == ["X0", "X3", "X4"]
    dummy = dict(field.split("=") for field in next(fields for fields in lines if fields[0] == "X4")[6:])
    # a shorted dummy's source takes its drain's own diffusion, not the 3p that Magic gave it
    assert float(dummy["ad"].rstrip("p")) == pytest.approx(1.0)
    assert float(dummy["as"].rstrip("p")) == pytest.approx(1.0)


def test_capacitors_are_kept():
    lines, _, _ = merged()
    assert ["C0", "a", "vss", "2f"] in lines


def test_garbled_finger_fails():
    with pytest.raises(merge_fingers.MergeError):
        merged(FINGERS.replace("w=1.5u", "w=wide"))
    with pytest.raises(merge_fingers.MergeError):
        merged(FINGERS.replace(" pd=3u", ""))


# A/B OFFSET BENCH

sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import numpy as np  # noqa: E402

import dsh_offset  # noqa: E402
from measure import MeasureError  # noqa: E402

STEP = 0.1e-9


def phases(count=12):
    """p2d high in even periods (path A drives), p1d in odd ones, 1 ns edges; X holds the
    level of the path that drove last, A at 0.2 V + 50 uV and B at 0.2 V."""
    t = np.arange(0, count * 100e-9, STEP)
    period = np.floor(t / 100e-9).astype(int)
    inside = (t % 100e-9 > 10e-9) & (t % 100e-9 < 90e-9)
    p2d = np.where(inside & (period % 2 == 0), 1.2, 0.0)
    p1d = np.where(inside & (period % 2 == 1), 1.2, 0.0)
    last_a = (period % 2 == 0) | ((period % 2 == 1) & (t % 100e-9 < 10e-9))
    x = np.where(last_a, 0.2 + 50e-6, 0.2)
    return t, x, p1d, p2d


def test_ab_offset_reads_a_less_b():
    t, x, p1d, p2d = phases()
    assert dsh_offset.ab_offset(t, x, p1d, p2d) == pytest.approx(50e-6, rel=1e-6)


def test_ab_offset_changes_sign_with_the_phases_swapped():
    t, x, p1d, p2d = phases()
    assert dsh_offset.ab_offset(t, x, p2d, p1d) == pytest.approx(-50e-6, rel=1e-6)


def test_ab_offset_needs_enough_drive_ends():
    t, x, p1d, p2d = phases(count=7)
    with pytest.raises(MeasureError):
        dsh_offset.ab_offset(t, x, p1d, p2d)


def test_kick_is_the_step_at_the_opening():
    t, x, p1d, p2d = phases()
    top = np.where(p2d > 0.6, 0.3, 0.3 - 0.02)
    top[t % 100e-9 < 10e-9] = 0.3
    assert dsh_offset.kick(t, top, p2d) == pytest.approx(-0.02, rel=1e-6)
