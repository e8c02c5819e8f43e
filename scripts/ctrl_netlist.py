import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
ROUTED = os.path.join(ROOT, "build", "flow", "results", "ihp-sg13g2", "ctrl", "base", "6_final.v")
CELLS = os.path.join(ROOT, "cells", "ctrl.sp")
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "spice",
                   "sg13g2_stdcell.spice")
PORTS = ["clk", "rst_n", "ph"]
SUPPLIES = {"VDD": "vdd", "VSS": "vss"}
KEYWORDS = {"input", "output", "inout", "wire", "endmodule"}


class NetlistError(Exception):
    pass


def kit_cells(text):
    """Pins in order and whether the subcircuit holds any device, for each kit subcircuit."""
    cells = {}
    name = None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            name = words[1]
            cells[name] = (words[2:], False)
        elif words[0].lower() == ".ends":
            name = None
        elif name:
            cells[name] = (cells[name][0], True)
    return cells


def spice_name(name):
    """A Verilog identifier, escaped or plain, as a SPICE name."""
    return re.sub(r"\W", "_", name.lstrip("\\"))


def read_verilog(text):
    """Module name, ports and instances (cell, name, {pin: net}) of a flat gate-level netlist."""
    text = re.sub(r"//.*|/\*.*?\*/", "", text, flags=re.S)
    header = re.search(r"\bmodule\s+(\S+)\s*\(([^)]*)\)\s*;", text)
    if not header or len(re.findall(r"\bmodule\b", text)) != 1:
        raise NetlistError("no single module in the netlist")
    body = text[header.end():]
    if "endmodule" not in body:
        raise NetlistError("the module has no endmodule")
    ports = [spice_name(port) for port in header[2].replace(",", " ").split()]
    instances = []
    for statement in body[:body.index("endmodule")].split(";"):
        statement = statement.strip()
        if not statement or statement.split()[0] in KEYWORDS:
            continue
        match = re.fullmatch(r"(\w+)\s+(\\\S+|\w+)\s*\((.*)\)", statement, re.S)
        if not match:
            raise NetlistError(f"cannot read the statement '{statement[:60]}'")
        pins = {}
        for pin, net in re.findall(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)", match[3]):
            if re.search(r"'|\{", net):
                raise NetlistError(f"{match[2]}: constant or concatenation on pin {pin}")
            pins[pin] = spice_name(net) if net else None
        instances.append((match[1], spice_name(match[2]), pins))
    return header[1], ports, instances


def spice_instances(instances, kit):
    """SPICE instance name to (cell, nodes in the kit's pin order), with device-free cells left out."""
    out = {}
    for cell, name, pins in instances:
        if cell not in kit:
            raise NetlistError(f"{name}: cell {cell} is not in the kit's SPICE library")
        order, has_devices = kit[cell]
        if not has_devices:
            continue
        unknown = set(pins) - set(order)
        if unknown:
            raise NetlistError(f"{name}: {cell} has no pin {', '.join(sorted(unknown))}")
        nodes = []
        for pin in order:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
            else:
                nodes.append(pins.get(pin) or f"{name}_{pin.lower()}_open")
        key = f"x{name}"
        if key in out:
            raise NetlistError(f"two instances are named {key}")
        out[key] = (cell, nodes)
    return out


def from_routed(verilog_text, kit_text):
    """The subcircuit's instances as the routed netlist gives them."""
    module, ports, instances = read_verilog(verilog_text)
    if module != "ctrl" or sorted(ports) != sorted(PORTS):
        raise NetlistError(f"routed module {module}({', '.join(ports)}) is not ctrl({', '.join(PORTS)})")
    return spice_instances(instances, kit_cells(kit_text))


def read_subckt(text):
    """Ports and instances (name to (cell, nodes)) of the ctrl subcircuit in a SPICE file."""
    text = re.sub(r"\n\+", " ", text)
    ports = None
    instances = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and words[1] == "ctrl":
            ports = words[2:]
        elif ports is not None and words[0].lower() == ".ends":
            return ports, instances
        elif ports is not None and words[0].lower().startswith("x"):
            instances[words[0]] = (words[-1], words[1:-1])
    raise NetlistError("no complete subcircuit ctrl in the SPICE file")


def differences(spice_text, verilog_text, kit_text):
    """Instances missing, extra or with another cell or other nodes, plus one for other ports."""
    ports, actual = read_subckt(spice_text)
    expected = from_routed(verilog_text, kit_text)
    count = int(ports != PORTS + ["vdd", "vss"])
    count += len(set(actual) ^ set(expected))
    count += sum(1 for name in set(actual) & set(expected) if actual[name] != expected[name])
    return count


def write(instances, source):
    lines = [f"* generated by scripts/ctrl_netlist.py from the routed netlist {source}",
             "* cells with no device (fill) are left out",
             f".subckt ctrl {' '.join(PORTS)} vdd vss"]
    lines += [f"{name} {' '.join(nodes)} {cell}" for name, (cell, nodes) in instances.items()]
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def main():
    routed = sys.argv[1] if len(sys.argv) > 1 else ROUTED
    target = sys.argv[2] if len(sys.argv) > 2 else CELLS
    with open(routed) as handle:
        verilog_text = handle.read()
    with open(KIT) as handle:
        kit_text = handle.read()
    instances = from_routed(verilog_text, kit_text)
    with open(target, "w") as handle:
        handle.write(write(instances, os.path.basename(routed)))


if __name__ == "__main__":
    try:
        main()
    except (NetlistError, OSError) as error:
        sys.exit(f"ctrl_netlist: {error}")
