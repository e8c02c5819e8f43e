import math
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import ota  # noqa: E402
from measure import MeasureError  # noqa: E402


def op_values(margins):
    """Vds and Vdsat with a known margin per device; PMOS values negative, as the model may give them."""
    values = {}
    for device in ota.DEVICES:
        sign = -1.0 if device in ("xtail", "xinp", "xinn", "xpsp", "xpsn") else 1.0
        vdss = 0.15
        values[f"{device}_vds"] = sign * (vdss + margins.get(device, 0.2))
        values[f"{device}_vdss"] = sign * vdss
    return values


def write_op(path, values, names):
    row = " ".join(f"0 {values[name]!r}" for name in names)
    path.write_text(row + "\n")


# MARGINS

def test_margins_are_vds_less_vdsat_in_mv():
    margins = ota.margins_mv(op_values({"xncp": 0.06, "xpsn": 0.03}))
    assert margins["xncp"] == pytest.approx(60.0, abs=1e-9)
    assert margins["xpsn"] == pytest.approx(30.0, abs=1e-9)
    assert margins["xtail"] == pytest.approx(200.0, abs=1e-9)


def test_margin_is_negative_in_triode():
    values = op_values({})
    values["xsinkp_vds"] = 0.10
    values["xsinkp_vdss"] = 0.16
    assert ota.margins_mv(values)["xsinkp"] == pytest.approx(-60.0, abs=1e-9)


def test_margins_need_every_device():
    values = op_values({})
    del values["xcmn_vdss"]
    with pytest.raises(MeasureError):
        ota.margins_mv(values)
    values = op_values({})
    values["xcmn_vds"] = float("nan")
    with pytest.raises(MeasureError):
        ota.margins_mv(values)


def test_read_margins_from_a_file_and_its_failures(tmp_path):
    names = [f"{device}_{quantity}" for device in ota.DEVICES for quantity in ("vds", "vdss")]
    write_op(tmp_path / "ota_plus.dat", op_values({"xncn": 0.055}), names)
    assert ota.read_margins(str(tmp_path), "plus")["xncn"] == pytest.approx(55.0, abs=1e-6)
    with pytest.raises(MeasureError):
        ota.read_margins(str(tmp_path), "minus")
    garbled = " ".join(["0 0.3"] * (len(names) - 1) + ["0 garbled"])
    (tmp_path / "ota_idle.dat").write_text(garbled + "\n")
    with pytest.raises(MeasureError):
        ota.read_margins(str(tmp_path), "idle")
    (tmp_path / "ota_idle.dat").write_text("0 0.3 0 0.2\n")
    with pytest.raises(MeasureError):
        ota.read_margins(str(tmp_path), "idle")


# WORST DEVICE

def test_worst_margin_in_either_order():
    first = {("idle", "xtail"): 120.0, ("plus", "xpsp"): 61.0, ("minus", "xncn"): 75.0}
    second = {("minus", "xncn"): 61.0, ("plus", "xpsp"): 75.0, ("idle", "xtail"): 120.0}
    assert ota.worst_margin(first) == (61.0, "plus", "xpsp")
    assert ota.worst_margin(second) == (61.0, "minus", "xncn")


def test_worst_margin_rejects_empty_and_nan():
    with pytest.raises(MeasureError):
        ota.worst_margin({})
    with pytest.raises(MeasureError):
        ota.worst_margin({("idle", "xtail"): float("nan"), ("plus", "xpsp"): 61.0})


# LOOP GAIN

def injection(forward, ratio):
    """Voltage and current injection of a loop with forward gain `forward` and impedance ratio `ratio`,
    whose return ratio is forward / (1 + ratio); the injected current is one in all."""
    vx = np.ones(3, dtype=complex)
    vy = -(forward + ratio) * vx
    ix = ratio / (1 + forward)
    iy = np.full(3, 1 / (1 + ix), dtype=complex)
    return vx, vy, iy


def test_loop_gain_known_answer():
    vx, vy, iy = injection(120.0, 0.25)
    assert ota.loop_gain(vx, vy, iy) == pytest.approx(96.0, rel=1e-9)
    vx, vy, iy = injection(60.0, 0.25)
    assert ota.loop_gain(vx, vy, iy) == pytest.approx(48.0, rel=1e-9)


def test_loop_gain_rejects_positive_feedback():
    vx, vy, iy = injection(-120.0, 0.25)
    with pytest.raises(MeasureError):
        ota.loop_gain(vx, vy, iy)


def test_loop_gain_is_not_the_voltage_ratio_alone():
    vx, vy, iy = injection(120.0, 0.25)
    assert abs(-vy[0] / vx[0]) == pytest.approx(120.25)
    assert not math.isclose(ota.loop_gain(vx, vy, iy), 120.25, rel_tol=1e-3)
