#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# netlist2xspice.py  --  gate netlist to XSPICE digital subcircuit
# ------------------------------------------------------------------------------
import re
import sys
from pathlib import Path

from netlist2spice import GROUND, SUPPLY, NetlistError, Nets, net_name, strip_comments

USAGE = "usage: netlist2xspice.py NETLIST.v TOP OUT.spice"

# delay of every primitive, in s
DELAY = 100e-12

TIE_HIGH = "tie_high"
TIE_LOW = "tie_low"

# Upper-case words are cell pins, lower-case words nodes inside the cell, and
# the pins after the colon are driven by the primitive.
GATES = {
    "inv":         ["d_inverter A : Y"],
    "buf":         ["d_buffer A : X"],
    "dlygate4sd1": ["d_buffer A : X"],
    "dlygate4sd2": ["d_buffer A : X"],
    "dlygate4sd3": ["d_buffer A : X"],
    "and2":        ["d_and A B : X"],
    "and3":        ["d_and A B C : X"],
    "and4":        ["d_and A B C D : X"],
    "nand2":       ["d_nand A B : Y"],
    "nand3":       ["d_nand A B C : Y"],
    "nand4":       ["d_nand A B C D : Y"],
    "or2":         ["d_or A B : X"],
    "or3":         ["d_or A B C : X"],
    "or4":         ["d_or A B C D : X"],
    "nor2":        ["d_nor A B : Y"],
    "nor3":        ["d_nor A B C : Y"],
    "nor4":        ["d_nor A B C D : Y"],
    "xor2":        ["d_xor A B : X"],
    "xnor2":       ["d_xnor A B : Y"],
    "nand2b":      ["d_inverter A_N : a", "d_nand a B : Y"],
    "nand3b":      ["d_inverter A_N : a", "d_nand a B C : Y"],
    "nor2b":       ["d_inverter B_N : b", "d_nor A b : Y"],
    "a21o":        ["d_and A1 A2 : a", "d_or a B1 : X"],
    "a21oi":       ["d_and A1 A2 : a", "d_nor a B1 : Y"],
    "a22oi":       ["d_and A1 A2 : a", "d_and B1 B2 : b", "d_nor a b : Y"],
    "a221oi":      ["d_and A1 A2 : a", "d_and B1 B2 : b", "d_nor a b C1 : Y"],
    "o21ai":       ["d_or A1 A2 : a", "d_nand a B1 : Y"],
    # The term A0 & A1 holds X while S switches with both data inputs high,
    # as the cell does; without it a glitch of one delay reaches X.
    "mux2":        ["d_inverter S : s_n", "d_and A0 s_n : a0", "d_and A1 S : a1",
                    "d_and A0 A1 : both", "d_or a0 a1 both : X"],
    "mux4":        ["d_inverter S0 : s0_n", "d_inverter S1 : s1_n",
                    "d_and A0 s0_n s1_n : a0", "d_and A1 S0 s1_n : a1",
                    "d_and A2 s0_n S1 : a2", "d_and A3 S0 S1 : a3",
                    "d_or a0 a1 a2 a3 : X"],
    "dfrbpq":      ["d_inverter RESET_B : reset", "d_dff D CLK NULL reset : Q"],
    "dfrbp":       ["d_inverter RESET_B : reset", "d_dff D CLK NULL reset : Q Q_N"],
    "dlhq":        ["d_dlatch D GATE NULL NULL : Q"],
    "dlhrq":       ["d_inverter RESET_B : reset", "d_dlatch D GATE NULL reset : Q"],
    "dlhr":        ["d_inverter RESET_B : reset", "d_dlatch D GATE NULL reset : Q Q_N"],
    "dllrq":       ["d_inverter GATE_N : gate", "d_inverter RESET_B : reset",
                    "d_dlatch D gate NULL reset : Q"],
    "dllr":        ["d_inverter GATE_N : gate", "d_inverter RESET_B : reset",
                    "d_dlatch D gate NULL reset : Q Q_N"],
    "tiehi":       ["d_pullup : L_HI"],
    "tielo":       ["d_pulldown : L_LO"],
}

GATE = f"rise_delay = {DELAY:g} fall_delay = {DELAY:g}"
STORE = f"reset_delay = {DELAY:g} set_delay = {DELAY:g} {GATE}"

MODELS = {
    "d_inverter": GATE,
    "d_buffer":   GATE,
    "d_and":      GATE,
    "d_nand":     GATE,
    "d_or":       GATE,
    "d_nor":      GATE,
    "d_xor":      GATE,
    "d_xnor":     GATE,
    "d_dff":      f"clk_delay = {DELAY:g} {STORE}",
    "d_dlatch":   f"data_delay = {DELAY:g} enable_delay = {DELAY:g} {STORE}",
    "d_pullup":   "",
    "d_pulldown": "",
}

# storage primitives take their nodes in order, the others an input array
ORDERED = {"d_dff", "d_dlatch"}
SINGLE = {"d_inverter", "d_buffer"}

KEYWORDS = {"input", "output", "inout", "wire", "assign"}


def cell_family(cell):
    match = re.fullmatch(r"sg13g2_(\w+?)(?:_\d+)?", cell)
    family = match.group(1) if match else None
    if family not in GATES:
        raise NetlistError(f"cell {cell} has no XSPICE mapping")
    return family


def cell_pins(family):
    inputs, outputs = set(), set()
    for gate in GATES[family]:
        left, right = gate.split(":")
        inputs |= {word for word in left.split()[1:] if word.isupper() and word != "NULL"}
        outputs |= {word for word in right.split() if word.isupper()}
    return inputs, outputs


def parse(text, top):
    text = strip_comments(text)
    match = re.search(r"\bmodule\s+(\w+)\s*\((.*?)\)\s*;(.*?)\bendmodule", text, flags=re.S)
    if not match or match.group(1) != top:
        raise NetlistError(f"no module {top}")
    ports = [port.strip() for port in match.group(2).split(",") if port.strip()]
    body = match.group(3)

    directions = {}
    assigns = []
    instances = []
    for statement in body.split(";"):
        statement = statement.strip()
        if not statement:
            continue
        words = statement.split()
        if words[0] in ("input", "output", "inout"):
            if "[" in statement:
                raise NetlistError(f"bus port in '{statement}'")
            for name in " ".join(words[1:]).split(","):
                directions[name.strip()] = words[0]
        elif words[0] == "wire":
            continue
        elif words[0] == "assign":
            assign = re.fullmatch(r"assign\s+(.+?)\s*=\s*(.+)", statement, flags=re.S)
            if not assign:
                raise NetlistError(f"cannot read '{statement}'")
            assigns.append(assign.groups())
        else:
            instance = re.fullmatch(r"(\w+)\s+(\\?\S+)\s*\((.*)\)", statement, flags=re.S)
            if not instance or instance.group(1) in KEYWORDS:
                raise NetlistError(f"cannot read '{statement[:60]}'")
            cell, name, connections = instance.groups()
            pins = dict(re.findall(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)", connections))
            if re.sub(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)|[\s,]", "", connections):
                raise NetlistError(f"cannot read the connections of {name}")
            instances.append((cell, name.lstrip("\\"), pins))

    for port in ports:
        if port not in directions:
            raise NetlistError(f"port {port} has no direction")
        if directions[port] == "inout":
            raise NetlistError(f"inout port {port}")
    if not instances:
        raise NetlistError("no cell instances")

    nets = Nets(ports)
    for left, right in assigns:
        nets.join(net_name(left), net_name(right))
    return ports, directions, nets, instances


def node(net):
    return {SUPPLY: TIE_HIGH, GROUND: TIE_LOW}.get(net, net)


def write(top, ports, directions, nets, instances):
    lines = [f"* {top} on XSPICE digital models, generated by rtl/netlist2xspice.py",
             f".subckt {top}_logic {' '.join(ports)}"]
    for port in ports:
        if nets.find(port) != port:
            raise NetlistError(f"port {port} is tied to {nets.find(port)}")

    names = {node(nets.find(net_name(net)))
             for _, _, pins in instances for net in pins.values() if net}
    drivers = {port: "input" for port in ports if directions[port] == "input"}
    readers = set()
    used = set()
    models = set()
    for cell, name, pins in instances:
        family = cell_family(cell)
        inputs, outputs = cell_pins(family)
        missing = sorted((inputs | outputs) - set(pins))
        extra = sorted(set(pins) - inputs - outputs)
        if missing or extra:
            raise NetlistError(f"{name} ({cell}): missing {missing}, unknown {extra}")
        label = re.sub(r"\W", "_", name)
        if label in used:
            raise NetlistError(f"duplicate instance {label}")
        used.add(label)

        # an open output pin drives a node of its own
        for pin in inputs:
            if not pins[pin]:
                raise NetlistError(f"input {pin} of {name} ({cell}) is open")
        for pin in outputs:
            if not pins[pin]:
                pins[pin] = f"{label}_open_{pin}"

        def connect(word):
            if word == "NULL":
                return word
            if word.isupper():
                return node(nets.find(net_name(pins[word])))
            inner = f"{label}_{word}"
            if inner in names:
                raise NetlistError(f"node {inner} inside {name} clashes with a net")
            return inner

        for pin in outputs:
            net = node(nets.find(net_name(pins[pin])))
            if net in (TIE_HIGH, TIE_LOW):
                raise NetlistError(f"{name} ({cell}) drives a constant")
            if net in drivers:
                raise NetlistError(f"net {net} has more than one driver")
            drivers[net] = name
        for pin in inputs:
            readers.add(node(nets.find(net_name(pins[pin]))))

        for index, gate in enumerate(GATES[family]):
            left, right = gate.split(":")
            model, *sources = left.split()
            sources = [connect(word) for word in sources]
            targets = [connect(word) for word in right.split()]
            if model in ORDERED:
                targets += ["NULL"] * (2 - len(targets))
                terminals = " ".join(sources + targets)
            elif model in SINGLE:
                terminals = f"{sources[0]} {targets[0]}"
            elif sources:
                terminals = f"[{' '.join(sources)}] {targets[0]}"
            else:
                terminals = targets[0]
            lines.append(f"a{label}_{index} {terminals} {model}_model")
            models.add(model)

    # constants
    for net, model in ((TIE_HIGH, "d_pullup"), (TIE_LOW, "d_pulldown")):
        if net in readers:
            lines.append(f"a{net} {net} {model}_model")
            models.add(model)
            drivers[net] = model

    for port in ports:
        if directions[port] == "output" and port not in drivers:
            raise NetlistError(f"output {port} is not driven")
    undriven = sorted(readers - set(drivers))
    if undriven:
        raise NetlistError(f"nets read but not driven: {', '.join(undriven)}")

    for model in sorted(models):
        values = f"({MODELS[model]})" if MODELS[model] else ""
        lines.append(f".model {model}_model {model}{values}")
    lines.append(f".ends {top}_logic")
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 4:
        sys.stderr.write(USAGE + "\n")
        return 2
    netlist, top, out = argv[1:]
    try:
        ports, directions, nets, instances = parse(Path(netlist).read_text(), top)
        Path(out).write_text(write(top, ports, directions, nets, instances))
    except (NetlistError, OSError, UnicodeDecodeError) as error:
        sys.stderr.write(f"netlist2xspice.py: {error}\n")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
