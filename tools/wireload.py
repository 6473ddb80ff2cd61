#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# wireload.py  --  estimated wire loads on a leaf cell netlist
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

USAGE = "usage: wireload.py RAW.spice OUT.spice"

GROUND = "vss"
SUPPLIES = {"vdda", "vddd", GROUND}

# estimated wire load of a routed net, in fF; keep equal to rtl/netlist2spice.py
WIRE_BASE = 1.0
WIRE_PER_PIN = 0.5

# kit devices: instance prefix and terminal count
DEVICES = {
    "sg13_lv_nmos": ("XM", 4),
    "sg13_lv_pmos": ("XM", 4),
    "rhigh":        ("XR", 3),
    "rppd":         ("XR", 3),
    "cap_cmim":     ("XC", 2),
}


class NetlistError(Exception):
    pass


def logical_lines(text):
    """Join continuation lines, keeping the first line number of each."""
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+"):
            if not lines or lines[-1][1].startswith("*"):
                raise NetlistError(f"line {number}: continuation line with no line to continue")
            lines[-1][1] += " " + line[1:]
        else:
            lines.append([number, line])
    return lines


def device_nets(number, words):
    """Nets on the terminals of one device line."""
    plain = [word for word in words if "=" not in word]
    model = plain[-1]
    if model not in DEVICES:
        raise NetlistError(f"line {number}: unknown device '{model}' on {words[0]}")
    prefix, terminals = DEVICES[model]
    if not words[0].upper().startswith(prefix):
        raise NetlistError(f"line {number}: {model} instance {words[0]} does not start with {prefix}")
    if words[:len(plain)] != plain or len(plain) != terminals + 2:
        raise NetlistError(f"line {number}: cannot parse {words[0]}, "
                           f"expected {terminals} nets before {model}")
    return plain[1:-1]


def count_terminals(text):
    """Return the cell name, its ports, the terminals on each net and the line of .ends."""
    lines = logical_lines(text)
    name, ports, ends = None, None, None
    terminals = {}
    spelling = {}

    for position, (number, line) in enumerate(lines):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()

        if keyword == ".subckt":
            if name is not None:
                raise NetlistError(f"line {number}: more than one .subckt")
            if len(words) < 2:
                raise NetlistError(f"line {number}: .subckt without a name")
            name = words[1]
            ports = []
            for word in words[2:]:
                if "=" in word or word.lower() == "params:":
                    break
                ports.append(word)
        elif keyword == ".ends":
            if name is None or ends is not None:
                raise NetlistError(f"line {number}: .ends without its .subckt")
            ends = position
        elif keyword.startswith("x"):
            if name is None or ends is not None:
                raise NetlistError(f"line {number}: device {words[0]} outside the subckt")
            for net in device_nets(number, words):
                key = net.lower()
                spelling.setdefault(key, net)
                terminals[key] = terminals.get(key, 0) + 1
        else:
            raise NetlistError(f"line {number}: cannot parse '{line.strip()}'")

    if name is None:
        raise NetlistError("no .subckt")
    if ends is None:
        raise NetlistError(f"no .ends for {name}")
    if GROUND not in (port.lower() for port in ports):
        raise NetlistError(f"{name} has no {GROUND} port")

    counts = {spelling[key]: count for key, count in terminals.items() if key not in SUPPLIES}
    return name, ports, counts, lines[ends][0]


def wire_load(terminals):
    """Estimated wire load of a net, in fF."""
    return WIRE_BASE + WIRE_PER_PIN * terminals


def add_wire_loads(text):
    name, ports, counts, ends_line = count_terminals(text)
    ground = next(port for port in ports if port.lower() == GROUND)
    width = max((len(net) for net in counts), default=0)

    loads = ["* estimated wire loads"]
    for index, (net, count) in enumerate(counts.items(), 1):
        capacitor = f"Cwire{index}"
        loads.append(f"{capacitor:<9} {net:<{width}} {ground} {wire_load(count):g}f")

    lines = text.splitlines()
    lines[ends_line - 1:ends_line - 1] = loads
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 3:
        sys.stderr.write(USAGE + "\n")
        return 2
    raw, out = argv[1:]
    try:
        netlist = add_wire_loads(Path(raw).read_text())
        Path(out).write_text(netlist)
    except (NetlistError, OSError) as error:
        sys.stderr.write(f"wireload.py: {raw}: {error}\n")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
