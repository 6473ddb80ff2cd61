#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# cir2sch.py  --  draws an xschem leaf schematic from a device list
# ------------------------------------------------------------------------------
"""Write cells/CELL.sch from cells/src/CELL.cir.

The device list is a SPICE-like subcircuit of kit devices only. Each device
line may end in '$ reason', which is placed as text beside the device. Pins
are connected by net labels, so the drawing is a regular grid.

    .subckt NAME port ...
    *.in  port ...          directions, default inout
    *.out port ...
    M1 d g s b sg13_lv_pmos w=2u l=1u ng=1 $ reason
    R1 p m rhigh w=0.5u l=20u b=0 [body=vss] $ reason
    C1 p m cap_cmim w=5u l=5u $ reason
"""
import re
import sys
from pathlib import Path

SYMBOLS = {
    "sg13_lv_nmos": ("sg13g2_pr/sg13_lv_nmos.sym", ["D", "G", "S", "B"]),
    "sg13_lv_pmos": ("sg13g2_pr/sg13_lv_pmos.sym", ["D", "G", "S", "B"]),
    "rhigh": ("sg13g2_pr/rhigh.sym", ["P", "M"]),
    "rppd": ("sg13g2_pr/rppd.sym", ["P", "M"]),
    "cap_cmim": ("sg13g2_pr/cap_cmim.sym", ["P", "M"]),
}

# pin offsets of each symbol, from its B 5 boxes
PIN_XY = {
    "sg13_lv_nmos": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
    "sg13_lv_pmos": {"D": (20, 30), "G": (-20, 0), "S": (20, -30), "B": (20, 0)},
    "rhigh": {"P": (0, -30), "M": (0, 30)},
    "rppd": {"P": (0, -30), "M": (0, 30)},
    "cap_cmim": {"P": (0, -30), "M": (0, 30)},
}

COLUMNS = 6
PITCH_X = 420
PITCH_Y = 260


class CirError(Exception):
    pass


def parse(text):
    name, ports, directions, devices = None, [], {}, []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line:
            continue
        lower = line.lower()
        if lower.startswith(".subckt"):
            words = line.split()
            name, ports = words[1], words[2:]
            continue
        if lower.startswith(".ends"):
            break
        if lower.startswith("*.in ") or lower.startswith("*.out "):
            kind, *names = line[2:].split()
            for port in names:
                directions[port] = kind
            continue
        if line.startswith("*"):
            continue
        body, _, reason = line.partition("$")
        words = body.split()
        model_index = next((i for i, w in enumerate(words) if w in SYMBOLS), None)
        if model_index is None:
            raise CirError(f"line {number}: no kit device in '{line}'")
        model = words[model_index]
        nets = words[1:model_index]
        pins = SYMBOLS[model][1]
        if len(nets) != len(pins):
            raise CirError(f"line {number}: {model} takes {len(pins)} nets, got {len(nets)}")
        params = {}
        for word in words[model_index + 1:]:
            key, equal, value = word.partition("=")
            if not equal:
                raise CirError(f"line {number}: bad parameter '{word}'")
            params[key.lower()] = value
        devices.append((words[0], model, dict(zip(pins, nets)), params, reason.strip()))
    if name is None:
        raise CirError("no .subckt line")
    return name, ports, directions, devices


def device_block(name, model, nets, params, reason, x, y):
    symbol = SYMBOLS[model][0]
    lines = []
    if model.startswith("sg13_lv"):
        props = (f"name={name}\nl={params.get('l', '0.13u')}\nw={params.get('w', '0.15u')}\n"
                 f"ng={params.get('ng', '1')}\nm=1\nmodel={model}\nspiceprefix=X")
    elif model in ("rhigh", "rppd"):
        props = (f"name={name}\nw={params.get('w', '0.5u')}\nl={params.get('l', '1u')}\n"
                 f"model={model}\nbody={params.get('body', 'sub!')}\nspiceprefix=X\n"
                 f"b={params.get('b', '0')}\nm=1")
    else:
        props = (f"name={name}\nmodel={model}\nw={params.get('w', '7u')}\n"
                 f"l={params.get('l', '7u')}\nm=1\nspiceprefix=X")
    lines.append(f"C {{{symbol}}} {x} {y} 0 0 {{{props}}}")
    for index, (pin, net) in enumerate(nets.items()):
        dx, dy = PIN_XY[model][pin]
        flip = 1 if dx > 0 or (dx == 0 and model.startswith("sg13")) else 0
        lines.append(f"C {{lab_pin.sym}} {x + dx} {y + dy} 0 {flip} "
                     f"{{name=l_{name}_{pin} sig_type=std_logic lab={net}}}")
    if reason:
        text = reason.replace("{", "(").replace("}", ")")
        lines.append(f"T {{{text}}} {x - 60} {y + 45} 0 0 0.2 0.2 {{}}")
    return lines


def write(name, ports, directions, devices):
    out = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
           f"T {{{name}: drawn by tools/cir2sch.py from cells/src/{name}.cir; edit that file}} "
           "0 -160 0 0 0.3 0.3 {}"]
    for index, port in enumerate(ports):
        kind = directions.get(port, "inout")
        symbol = {"in": "ipin.sym", "out": "opin.sym"}.get(kind, "iopin.sym")
        out.append(f"C {{{symbol}}} {-200} {index * 30} 0 0 {{name=p{index} lab={port}}}")
    for index, (dev, model, nets, params, reason) in enumerate(devices):
        x = 200 + (index % COLUMNS) * PITCH_X
        y = (index // COLUMNS) * PITCH_Y
        out.extend(device_block(dev, model, nets, params, reason, x, y))
    return "\n".join(out) + "\n"


def main(argv):
    if len(argv) != 3:
        sys.stderr.write("usage: cir2sch.py SRC.cir OUT.sch\n")
        return 2
    try:
        name, ports, directions, devices = parse(Path(argv[1]).read_text())
    except CirError as error:
        sys.stderr.write(f"{argv[1]}: {error}\n")
        return 1
    Path(argv[2]).write_text(write(name, ports, directions, devices))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
