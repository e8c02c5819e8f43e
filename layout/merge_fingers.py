import re
import sys

KINDS = ("sg13_lv_nmos", "sg13_lv_pmos")
SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class MergeError(Exception):
    pass


def number(text):
    match = re.fullmatch(r"([0-9.]+(?:e[+-]?[0-9]+)?)([munpf]?)", text.lower())
    if not match:
        raise MergeError(f"not a number: {text}")
    return float(match.group(1)) * SCALE[match.group(2)]


def parse(fields):
    """(drain, gate, source, bulk, kind, {parameter: value}) of an extracted MOS line."""
    name, drain, gate, source, bulk, kind = fields[:6]
    parameters = {}
    for field in fields[6:]:
        key, _, text = field.partition("=")
        parameters[key.lower()] = text
    for key in ("w", "l", "as", "ad", "ps", "pd"):
        if key not in parameters:
            raise MergeError(f"{name}: no {key}")
    return drain, gate, source, bulk, kind, parameters


def join(lines):
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] = joined[-1].rstrip("\n") + " " + line[1:]
        else:
            joined.append(line)
    return joined


def merge(lines):
    out, groups, order = [], {}, []
    for line in join(lines):
        fields = line.split()
        if len(fields) >= 6 and fields[5] in KINDS:
            drain, gate, source, bulk, kind, parameters = parse(fields)
            key = (kind, gate, bulk, parameters["l"], frozenset((drain, source)))
            if key not in groups:
                groups[key] = {"name": fields[0], "drain": drain, "source": source, "ng": 0, "w": 0.0,
                               "area": {}, "perimeter": {}, "extra": {}}
                order.append(key)
                out.append(key)
            group = groups[key]
            group["ng"] += 1
            group["w"] += number(parameters["w"])

            # Magic gives the source of a shorted dummy finger either nothing or the diffusion of
            # its whole net, which every other device on the net already carries. Its drain side
            # is its own, so the source is taken to be the same.
            if drain == source:
                parameters["as"], parameters["ps"] = parameters["ad"], parameters["pd"]
            for net, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
                group["area"][net] = group["area"].get(net, 0.0) + number(parameters[area])
                group["perimeter"][net] = group["perimeter"].get(net, 0.0) + number(parameters[perimeter])
            group["extra"].update({k: v for k, v in parameters.items() if k not in ("w", "l", "as", "ad", "ps", "pd", "ng")})
        else:
            out.append(line)
    text = []
    for item in out:
        if isinstance(item, str):
            text.append(item)
            continue
        kind, gate, bulk, length, _ = item
        group = groups[item]
        drain, source = group["drain"], group["source"]
        if drain == source:
            area_d = area_s = group["area"][drain] / 2
            perimeter_d = perimeter_s = group["perimeter"][drain] / 2
        else:
            area_d, area_s = group["area"][drain], group["area"][source]
            perimeter_d, perimeter_s = group["perimeter"][drain], group["perimeter"][source]
        extra = "".join(f" {key}={value}" for key, value in sorted(group["extra"].items()))
        text.append(f"{group['name']} {drain} {gate} {source} {bulk} {kind} w={group['w'] * 1e6:.4g}u l={length} "
                    f"ng={group['ng']} ad={area_d * 1e12:.6g}p as={area_s * 1e12:.6g}p "
                    f"pd={perimeter_d * 1e6:.6g}u ps={perimeter_s * 1e6:.6g}u{extra}\n")
    return text, sum(groups[key]["ng"] for key in order), len(order)


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: merge_fingers.py EXTRACTED.spice MERGED.spice")
    try:
        with open(argv[1]) as handle:
            lines = handle.readlines()
        text, fingers, devices = merge(lines)
    except (OSError, MergeError) as error:
        sys.exit(f"merge_fingers: {error}")
    if fingers == 0:
        sys.exit(f"merge_fingers: {argv[1]}: no MOS")
    with open(argv[2], "w") as handle:
        handle.writelines(text)
    print(f"{fingers} extracted fingers merged into {devices} MOS")


if __name__ == "__main__":
    main(sys.argv)
