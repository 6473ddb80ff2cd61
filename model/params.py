# ------------------------------------------------------------------------------
# params.py  --  capacitors from the netlist, model parameter files
# ------------------------------------------------------------------------------
import math
import re
from pathlib import Path

# sidewall term of the kit's cmim_core model, F per um of perimeter
CMIM_PERIMETER_F_PER_UM = 40e-18

# model parameter names, in the order written
NAMES = (
    "BIAS_DELAY_US", "PREAMP_GAIN", "PREAMP_POLE_HZ", "OTA_GAIN", "POST_TAU_US",
    "POST_IN1_V", "POST_OUT1_V", "POST_IN2_V", "POST_OUT2_V", "POST_IN3_V", "POST_OUT3_V",
    "POST_IN4_V", "POST_OUT4_V", "POST_IN5_V", "POST_OUT5_V",
    "CIN1_F", "CDL1_F", "CFB1_F", "CINT1_F", "CIN2_F", "CDM2_F", "CINT2_F",
    "CIN3_F", "CFB3_F",
)

# capacitor instance of each parameter, by cell, side p (side n must match)
CAPACITORS = {
    "CIN1_F": ("biquad", "CIN1P"), "CDL1_F": ("biquad", "CDL1P"),
    "CFB1_F": ("biquad", "CFB1P"), "CINT1_F": ("biquad", "CINT1P"),
    "CIN2_F": ("biquad", "CIN2P"), "CDM2_F": ("biquad", "CDM2P"),
    "CINT2_F": ("biquad", "CINT2P"), "COS1_F": ("biquad", "COS1P"),
    "COS2_F": ("biquad", "COS2P"), "CIN3_F": ("postamp", "CIN3P"),
    "CFB3_F": ("postamp", "CFB3P"), "COS3_F": ("postamp", "COS3P"),
}


class ParameterError(Exception):
    """A netlist, header or parameter file cannot be read."""


# ------------------------------------------------------------------ netlist

def _length_um(text):
    match = re.fullmatch(r"([0-9.eE+-]+)(u|n|m)?", text)
    if not match:
        raise ParameterError(f"length '{text}' not understood")
    scale = {"u": 1.0, "n": 1e-3, "m": 1e3, None: 1e6}[match.group(2)]
    return float(match.group(1)) * scale


def cell_capacitors(netlist_text, cell):
    """Width and length in um of every cap_cmim instance of one subcircuit."""
    found, inside = {}, False
    for line in netlist_text.splitlines():
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside or "cap_cmim" not in words:
            continue
        name = words[0][1:] if words[0][0] in "xX" else words[0]
        fields = dict(word.split("=", 1) for word in words if "=" in word)
        if "w" not in fields or "l" not in fields:
            raise ParameterError(f"{cell}: {words[0]} has no w or l")
        if fields.get("m", "1") not in ("1", "1.0"):
            raise ParameterError(f"{cell}: {words[0]} has m={fields['m']}")
        found[name.upper()] = (_length_um(fields["w"]), _length_um(fields["l"]))
    if not found:
        raise ParameterError(f"no cap_cmim in subcircuit {cell}")
    return found


def cmim_farads(width_um, length_um, area_f_per_um2):
    return area_f_per_um2 * width_um * length_um + CMIM_PERIMETER_F_PER_UM * 2 * (width_um + length_um)


def capacitors(netlist_text, area_f_per_um2):
    """The model's capacitors in farads, each checked against its side n."""
    cells = {cell: cell_capacitors(netlist_text, cell) for cell in {c for c, _ in CAPACITORS.values()}}
    values = {}
    for key, (cell, name) in CAPACITORS.items():
        other = name[:-1] + "N"
        if name not in cells[cell] or other not in cells[cell]:
            raise ParameterError(f"{cell}: {name} or {other} missing")
        side_p = cmim_farads(*cells[cell][name], area_f_per_um2)
        side_n = cmim_farads(*cells[cell][other], area_f_per_um2)
        if abs(side_p - side_n) > 1e-3 * side_p:
            raise ParameterError(f"{cell}: {name} and {other} differ")
        values[key] = side_p
    return values


def cmim_area(header_text, pdk_models):
    """Area capacitance of cap_cmim at the header's capacitor corner."""
    match = re.search(r"cornerCAP\.lib\s+(\w+)", header_text)
    if not match:
        raise ParameterError("the header names no capacitor corner")
    section, inside = match.group(1), False
    for line in (Path(pdk_models) / "cornerCAP.lib").read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].upper() == ".LIB":
            inside = words[1] == section
        elif inside and re.match(r"\.param\s+cap_carea\s*=", line, re.IGNORECASE):
            # l and w go into the kit's model in um, so this is F per um2
            expression = line.split("=", 1)[1].strip()
            value = 1.0
            for factor in expression.split("*"):
                try:
                    value *= float(factor)
                except ValueError:
                    raise ParameterError(f"cap_carea '{expression}' not understood") from None
            return value
    raise ParameterError(f"no cap_carea in section {section}")


# ------------------------------------------------------------------ parameter files

def write_parameters(path, values):
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise ParameterError(f"parameters missing: {', '.join(missing)}")
    lines = [f"{name} {values[name]:.9g}" for name in NAMES]
    Path(path).write_text("\n".join(lines) + "\n")


def read_parameters(path):
    """Read a file of 'NAME value' lines; every name must be known and finite."""
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"{path}: no such file")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2 or words[0] not in NAMES:
            raise ParameterError(f"{path}:{number}: '{line.strip()}' is not 'NAME value'")
        try:
            value = float(words[1])
        except ValueError:
            raise ParameterError(f"{path}:{number}: '{words[1]}' is not a number") from None
        if not math.isfinite(value):
            raise ParameterError(f"{path}:{number}: value not finite")
        values[words[0]] = value
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise ParameterError(f"{path}: parameters missing: {', '.join(missing)}")
    return values
