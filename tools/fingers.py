#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# fingers.py  --  parallel fingers of an extracted cell as one device
# ------------------------------------------------------------------------------
# Magic extracts each gate stripe of a multi-finger transistor as a device of
# its own, so the drawn core of 40 devices comes out as 256, and each costs a
# model evaluation at every time point. Fingers that share their four nets,
# model and every parameter but the junction areas are one transistor in
# parallel: this script writes them as one device with m = their count and
# their mean junction areas and perimeters, taken on the device's own drain
# and source nets. Every other line of the netlist, the extracted wiring
# capacitances among them, is copied as it is.
#
# The kit's mismatch draws delvto and factuo with a sigma over sqrt(m w l), so
# the merged device has the mismatch of the fingers' mean; its w and l draws
# are shared by its fingers (Chain integration notes, section 11).
#
# The kit's MOS subcircuit reads as = 0 as 'not given' and then puts its
# schematic estimate in place of all four junction values, while Magic writes
# as = 0 where a device's source shares one diffusion with its drain or with
# another device. Every device of a reduced cell is therefore written with an
# area of at least AREA_FLOOR (1e-12 um2), so that the kit takes the
# extracted areas as they are.
#
#   python3 tools/fingers.py IN OUT [--cells core]
import argparse
import re
import sys
from pathlib import Path

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?", re.IGNORECASE)
JUNCTIONS = ("as", "ad", "ps", "pd")
AREA_FLOOR = 1e-24
MOS = re.compile(r"sg13_(lv|hv)_[np]mos$", re.IGNORECASE)


class NetlistError(Exception):
    """A line that this script cannot read."""


def value(text):
    """A SPICE number with its scale letter."""
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise NetlistError(f"not a number: {text}")
    return float(match[1]) * SCALE.get((match[2] or "").lower(), 1.0)


def joined(lines):
    """The lines with '+' continuations joined to the line before."""
    out = []
    for line in lines:
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


def transistor(line):
    """(name, d, g, s, b, model, parameters) of a kit MOS instance, or None."""
    words = line.split()
    if len(words) < 6 or not words[0].upper().startswith("X") or not MOS.match(words[5]):
        return None
    if any("=" in word for word in words[1:5]):
        raise NetlistError(f"a MOS instance without four nets: {line}")
    parameters = {}
    for word in words[6:]:
        if "=" not in word:
            raise NetlistError(f"a MOS instance with a word that is no parameter: {line}")
        key, text = word.split("=", 1)
        parameters[key.lower()] = text
    return words[0], *words[1:6], parameters


def merged(devices):
    """One line for a group of parallel fingers, on the first finger's nets."""
    name, drain, gate, source, bulk, model, first = devices[0]
    count = sum(value(parameters.get("m", "1")) for *_, parameters in devices)
    sums = dict.fromkeys(JUNCTIONS, 0.0)
    for _, d, _, s, _, _, parameters in devices:
        weight = value(parameters.get("m", "1"))
        flipped = (d, s) != (drain, source)
        for key in JUNCTIONS:
            if key not in parameters:
                raise NetlistError(f"{name} has no {key}")
            other = {"as": "ad", "ad": "as", "ps": "pd", "pd": "ps"}[key] if flipped else key
            sums[key] += weight * value(parameters[other])
    words = [name, drain, gate, source, bulk, model]
    words += [f"{key}={text}" for key, text in first.items() if key not in JUNCTIONS and key != "m"]
    means = {key: sums[key] / count for key in JUNCTIONS}
    means["as"] = max(means["as"], AREA_FLOOR)
    words += [f"{key}={means[key]:.6g}" for key in JUNCTIONS]
    words.append(f"m={count:g}")
    return " ".join(words)


def reduce_cell(body):
    """The body of one subcircuit with its parallel fingers merged; (lines, before, after)."""
    groups, order, others = {}, [], []
    for index, line in enumerate(body):
        device = transistor(line)
        if device is None:
            others.append((index, line))
            continue
        _, d, g, s, b, model, parameters = device
        shape = tuple(sorted((key, text) for key, text in parameters.items() if key not in JUNCTIONS and key != "m"))
        key = (model.lower(), g, b, frozenset((d, s)), shape)
        if key not in groups:
            groups[key] = []
            order.append((index, key))
        groups[key].append(device)
    placed = others + [(index, merged(groups[key])) for index, key in order]
    count = sum(len(group) for group in groups.values())
    return [line for _, line in sorted(placed)], count, len(groups)


def reduce_netlist(text, cells):
    """The netlist with the fingers of the named cells merged, and a line for each cell."""
    out, report, body, name = [], [], None, None
    for line in joined(text.splitlines()):
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt" and len(words) > 1 and words[1].lower() in cells:
            name, body = words[1], []
            out.append(line)
        elif body is not None and head == ".ends":
            lines, before, after = reduce_cell(body)
            out += lines
            out.append(line)
            report.append(f"{name}: {before} transistors written as {after}")
            body = None
        elif body is not None:
            body.append(line)
        else:
            out.append(line)
    if body is not None:
        raise NetlistError(f"no .ends for {name}")
    missing = set(cells) - {line.split(":")[0].lower() for line in report}
    if missing:
        raise NetlistError("no subcircuit " + ", ".join(sorted(missing)))
    return "\n".join(out) + "\n", report


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist")
    parser.add_argument("output")
    parser.add_argument("--cells", default="core", help="cells to reduce, with commas between them")
    args = parser.parse_args(argv)
    cells = {name.strip().lower() for name in args.cells.split(",") if name.strip()}
    try:
        text, report = reduce_netlist(Path(args.netlist).read_text(), cells)
    except (NetlistError, OSError) as error:
        sys.stderr.write(f"fingers: {error}\n")
        return 1
    Path(args.output).write_text(text)
    for line in report:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
