import os
import re

HERE = os.path.dirname(__file__)
ROOT = os.path.join(HERE, "..")


def ota_devices():
    devices = set()
    inside = False
    with open(os.path.join(ROOT, "cells", "ota.sp")) as handle:
        for line in handle:
            words = line.split()
            if words[:2] == [".subckt", "ota"]:
                inside = True
            elif words[:1] == [".ends"]:
                inside = False
            elif inside and words and words[0].startswith("x"):
                model = next(word for word in words if word.startswith("sg13_lv_"))
                devices.add((words[0], model))
    return devices


def test_probes_cover_every_ota_device():
    with open(os.path.join(ROOT, "benches", "probes.inc")) as handle:
        probes = re.findall(r"@n\.xdut\.xota\.(\w+)\.n(sg13_lv_\w+)\[(vdss|vds)\]", handle.read())
    devices = ota_devices()
    assert devices
    for quantity in ("vds", "vdss"):
        assert {(name, model) for name, model, kind in probes if kind == quantity} == devices
