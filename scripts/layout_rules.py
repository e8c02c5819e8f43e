import math
import os
import re
import sys

import klayout.db as db

ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)

LU_B_UM = 20.0

# layer, name, wider than (um), parallel run above (um), space (um)
WIDE_RULES = [
    ((8, 0), "metal1", 0.3, 1.0, 0.22),
    ((10, 0), "metal2", 0.39, 1.0, 0.24),
    ((10, 0), "metal2", 10.0, 10.0, 0.6),
    ((30, 0), "metal3", 0.39, 1.0, 0.24),
    ((30, 0), "metal3", 10.0, 10.0, 0.6),
    ((50, 0), "metal4", 0.39, 1.0, 0.24),
    ((50, 0), "metal4", 10.0, 10.0, 0.6),
    ((67, 0), "metal5", 0.39, 1.0, 0.24),
    ((67, 0), "metal5", 10.0, 10.0, 0.6),
    ((134, 0), "topmetal2", 5.0, 50.0, 5.0),
]

PROBE_UM = 20.0   # spaces wider than this are not searched for


class RuleError(Exception):
    pass


def load(path, cell_name=None):
    if not os.path.isfile(path):
        raise RuleError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"{path}: not a readable layout ({str(error).splitlines()[0]})")
    if cell_name:
        if not layout.has_cell(cell_name):
            raise RuleError(f"{path}: no cell {cell_name}")
        cell = layout.cell(cell_name)
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise RuleError(f"{path}: {len(tops)} top cells, name one")
        cell = tops[0]
    return layout, cell


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def disc(radius):
    """A polygon inside the disc of the given radius (dbu), so a distance is never read short."""
    sides = 256
    return db.Polygon([db.Point(int(radius * math.cos(2 * math.pi * k / sides)),
                                int(radius * math.sin(2 * math.pi * k / sides))) for k in range(sides)])


# LU.b

def tie_distance(layout, cell):
    """Largest distance (um) from any part of an N+ area outside NWell to a substrate tie."""
    activ = region(layout, cell, ACTIV)
    nwell = region(layout, cell, NWELL)
    psd = region(layout, cell, PSD)
    nplus = activ - psd - nwell
    ties = (activ & psd - nwell).interacting(region(layout, cell, CONT))
    if nplus.is_empty():
        return 0.0
    if ties.is_empty():
        raise RuleError("N+ area outside NWell but no substrate tie")

    def covered(distance):
        return (nplus - ties.minkowski_sum(disc(distance))).is_empty()

    low, high = 0, 1
    while not covered(high):
        high *= 2
        if high * layout.dbu > 1e4:
            raise RuleError("no tie within 10 mm")
    while high - low > 1:
        middle = (low + high) // 2
        if covered(middle):
            high = middle
        else:
            low = middle
    return high * layout.dbu


# WIDE METAL

def wide_space(layout, cell, layer, wider, run):
    """Narrowest space (um) beside a line wider than WIDER with a parallel run above RUN,
    or None when there is none within PROBE_UM."""
    metal = region(layout, cell, layer)
    if metal.is_empty():
        return None
    dbu = layout.dbu
    half = int(round(wider / 2 / dbu)) + 1
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return None
    touching = wide.sized(1)
    pairs = metal.space_check(int(round(PROBE_UM / dbu)), False, db.Metrics.Projection, None,
                              int(round(run / dbu)) + 1)
    narrowest = None
    for pair in pairs.each():
        beside = (not db.Edges(pair.first).inside_part(touching).is_empty()
                  or not db.Edges(pair.second).inside_part(touching).is_empty())
        if beside:
            distance = pair.distance() * dbu
            if narrowest is None or distance < narrowest:
                narrowest = distance
    return narrowest


def measure(path, cell_name=None):
    """Figures as (name, value, rule, met); a wide-space value of None means none nearby."""
    layout, cell = load(path, cell_name)
    figures = []
    distance = tie_distance(layout, cell)
    figures.append(("lu_b_tie_distance_um", distance, LU_B_UM, distance <= LU_B_UM))
    for layer, name, wider, run, rule in WIDE_RULES:
        space = wide_space(layout, cell, layer, wider, run)
        label = f"{name}_space_beside_{wider:g}um_um"
        figures.append((label, space, rule, space is None or space >= rule - 1e-6))
    return figures


# EXTRACTED PLATES

PLATES = ["tap", "tan", "tbp", "tbn", "bap", "ban", "bbp", "bbn"]
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "a": 1e-18}


def value(text):
    match = re.fullmatch(r"([0-9.]+(?:e[+-]?[0-9]+)?)([afpn]?)", text.lower())
    if not match:
        raise RuleError(f"not a capacitance: {text}")
    return float(match.group(1)) * SCALE[match.group(2)]


def subcircuits(path):
    """{name: [element lines]} of a SPICE file, continuation lines joined."""
    if not os.path.isfile(path):
        raise RuleError(f"{path}: no such file")
    lines = []
    with open(path) as handle:
        for line in handle:
            line = line.rstrip("\n")
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
    cells, current = {}, None
    for line in lines:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            current = fields[1]
            cells[current] = [fields[2:]]
        elif keyword == ".ends":
            current = None
        elif current:
            cells[current].append(fields)
    return cells


def devices(cells, name, kinds=("sg13_lv_nmos", "sg13_lv_pmos", "cap_cmim")):
    """Kit devices under subcircuit NAME, flattened, as {kind: count}."""
    if name not in cells:
        raise RuleError(f"no subcircuit {name}")
    counts = dict.fromkeys(kinds, 0)
    for fields in cells[name][1:]:
        if not fields[0].lower().startswith("x"):
            continue
        model = next((field for field in fields[1:] if "=" not in field and field in kinds + tuple(cells)), None)
        if model in kinds:
            counts[model] += 1
        elif model in cells:
            for kind, count in devices(cells, model, kinds).items():
                counts[kind] += count
    return counts


def plates(extracted, schematic, cell="dsh"):
    """Device counts of both netlists and the capacitance (F) that the extraction puts on each plate."""
    layout_cells = subcircuits(extracted)
    if cell not in layout_cells:
        raise RuleError(f"{extracted}: no subcircuit {cell}")
    found = devices(layout_cells, cell)
    drawn = devices(subcircuits(schematic), cell)
    shorted = sum(1 for fields in layout_cells[cell][1:]
                  if "cap_cmim" in fields and fields[1] == fields[2])
    total = dict.fromkeys(PLATES, 0.0)
    for fields in layout_cells[cell][1:]:
        if fields[0].lower().startswith("c") and len(fields) >= 4:
            for net in fields[1:3]:
                if net in total:
                    total[net] += value(fields[3])
    if not any(total.values()):
        raise RuleError(f"{extracted}: no parasitic capacitance on the plates")
    return found, drawn, shorted, total


def spreads(total):
    """Largest less smallest capacitance (F) of the top plates and of the bottom plates."""
    return tuple(max(total[net] for net in group) - min(total[net] for net in group)
                 for group in (PLATES[:4], PLATES[4:]))


def main(argv):
    if len(argv) == 4 and argv[1] == "--plates":
        try:
            found, drawn, shorted, total = plates(argv[2], argv[3])
        except RuleError as error:
            sys.exit(f"layout_rules: {error}")
        for kind in found:
            print(f"{kind}_schematic = {drawn[kind]}")
            print(f"{kind}_extracted = {found[kind]}")
        print(f"# {shorted} extracted cap_cmim have both plates on one net (dummies)")
        for net in PLATES:
            print(f"{net}_ff = {total[net] * 1e15:.2f}")
        top, bottom = spreads(total)
        print(f"top_spread_ff = {top * 1e15:.2f}")
        print(f"bottom_spread_ff = {bottom * 1e15:.2f}")
        return
    if len(argv) not in (2, 3):
        sys.exit("usage: layout_rules.py LAYOUT.gds [CELL] | --plates EXTRACTED SCHEMATIC")
    try:
        figures = measure(argv[1], argv[2] if len(argv) == 3 else None)
    except RuleError as error:
        sys.exit(f"layout_rules: {error}")
    for name, value, rule, met in figures:
        if value is None:
            print(f"# {name}: no wide line with a neighbour within {PROBE_UM:g} um (rule {rule:g})")
        else:
            print(f"{name} = {value:.3f}  # rule {'at most' if name.startswith('lu_b') else 'at least'} {rule:g}{'' if met else ', missed'}")
    if not all(met for _, _, _, met in figures):
        sys.exit(1)


if __name__ == "__main__":
    main(sys.argv)
