#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# bench.py  --  model bench: block runs, model, and its comparison with the
#               transistor chain of the chain bench
# ------------------------------------------------------------------------------
import math
import os
import re
import signal
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.chain import measure as chain_measure  # noqa: E402
from measure.wrdata import DataError, read_vectors, whole_period_mean  # noqa: E402
from model import noise, params  # noqa: E402
sys.path.insert(0, str(ROOT / "benches"))
import decks  # noqa: E402

PERIOD_S = 156.25e-6
SAMPLE_HZ = 1 / PERIOD_S
BAND_HZ = (0.5, 50.0)

# Gain comparison. The model runs the chain bench's stimulus (500 uV from
# enable, 100 uV from 31 ms, 56 ms in all) and is read at the chain bench's
# instants (1 us before each rising clk edge); each gives
# 20 log10((V500 - V100) / 400 uV) from the means over the 16 reads (whole
# chopper periods) before the step and before the end, and gain_error_db is
# their difference. The transistor side is the chain bench's own run of this
# corner when its deck, header and netlist are this bench's (the chain rows
# come first in the sign-off, so that run has started or ended when this
# bench starts); otherwise, as when this bench runs alone, the bench runs
# that deck itself, beside its block runs.
STEP_MS = 31.0
STOP_MS = 56.0
MEAN_PERIODS = 16
EN_MS = 0.05
CHAIN_BENCH_DECK = ROOT / "benches" / "chain.sp"
PEER_POLL_S = 20
PEER_GRACE_POLLS = 3

NOISE_POINTS = 313  # odd multiples of 3.2 kHz up to 2 MHz


class BenchError(Exception):
    """A simulation failed or gave no usable result."""


# ------------------------------------------------------------------ decks

SPICEINIT = """\
set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
osdi {osdi}/psp103.osdi
osdi {osdi}/psp103_nqs.osdi
osdi {osdi}/r3_cmc.osdi
osdi {osdi}/mosvar.osdi
"""

SUPPLIES = """\
vdda vdda 0 {vdd}
ven  en_a 0 {vdd}
venn en_a_n 0 0
vcm vcm0 0 {vdd/2}
rcm vcm0 vocm 10k
ccm vocm 0 10p
"""

CORE_DECK = """honpile model bench, preamplifier gain, pole and noise
.include {header}
.include {netlist}
{supplies}
* one chopper state
vch  ch 0 {{vdd}}
vchn ch_n 0 0
vchb chb 0 0
vchbn chb_n 0 {{vdd}}

* bias with the OTA reference loads
xbias vdda 0 en_a en_a_n vtp bias_ok ib1 ib2 ib3 vbp vbpc vbnc vbn bias
xload1 ib1 ib1 0 0 sg13_lv_nmos w=1u l=1u
xload2 ib2 ib2 0 0 sg13_lv_nmos w=1u l=1u
xload3 ib3 ib3 0 0 sg13_lv_nmos w=1u l=1u

* noiseless source, core loaded by the biquad's input capacitor
vsig inp inn dc 0 ac 1
vcold inn vtp 0
xcore vdda 0 inp inn outp outn vocm ch ch_n chb chb_n vbp vbpc vbnc vbn core
cload1 outp 0 {cin1}
cload2 outn 0 {cin1}

* the same behind the thermopile's 75 kOhm and capacitances
vsigt hot vtp dc 0 ac 1
rser hot tinp 75k
vcoldt tinn vtp 0
cacross tinp tinn 10p
ctp tinp 0 2p
ctn tinn 0 2p
xcoret vdda 0 tinp tinn toutp toutn vocm ch ch_n chb chb_n vbp vbpc vbnc vbn core
cloadt1 toutp 0 {cin1}
cloadt2 toutn 0 {cin1}

.control
set num_threads=1
ac dec 50 1 10meg
let gain = mag(v(outp) - v(outn))
let phase = cph(v(outp) - v(outn))
wrdata core_ac.dat gain phase
noise v(outp,outn) vsig lin {points} 3200 {stop}
setplot noise1
wrdata core_noise.dat onoise_spectrum inoise_spectrum
noise v(toutp,toutn) vsigt lin {points} 3200 {stop}
setplot noise3
wrdata core_noise_source.dat onoise_spectrum
shell sh {root}/tools/ngspice_cpu.sh
.endc
.end
"""

OTA_DECK = """honpile model bench, OTA gain and sampled noise
.include {header}
.include {netlist}
{supplies}
xbias vdda 0 en_a en_a_n vtp bias_ok ib1 ib2 ib3 vbp vbpc vbnc vbn bias

* CMFB capacitors on the outputs, as in the offset-sampling phase
vshare    share     0 {{vdd}}
vsharen   share_n   0 0
vrefresh  refresh   0 0
vrefreshn refresh_n 0 {{vdd}}

* open loop: DC feedback through 1 GH, test signal through 1 F
{open_loop}
lgp goutn ginp 1g
lgn goutp ginn 1g
cgp ginp ginjp 1
cgn ginn ginjn 1
vginjp ginjp 0 dc 0 ac 0.5
vginjn ginjn 0 dc 0 ac -0.5
cgl1 goutp 0 2.5p
cgl2 goutn 0 2.5p

* each OTA at unity gain, as in its offset-sampling phase, on its offset capacitor
{unity}
.control
set num_threads=1
ac dec 20 1 1g
let gain = mag(v(goutp) - v(goutn)) / mag(v(ginp) - v(ginn))
wrdata ota_ac.dat gain
{noises}
shell sh {root}/tools/ngspice_cpu.sh
.endc
.end
"""

UNITY = """\
{ota}
vsig{n} o{n}m o{n}p dc 0 ac 1
cl{n}p o{n}p vocm {cos}
cl{n}n o{n}n vocm {cos}
"""

UNITY_NOISE = """\
noise v(o{n}p,o{n}n) vsig{n} dec 20 1 1g
setplot noise{totals}
let ota{n}_total = onoise_total
echo "ota{n}_total_v = $&ota{n}_total"
setplot noise{spectrum}
let ota{n}_density = inoise_spectrum[60] * 1e9
echo "ota{n}_input_nv_1khz = $&ota{n}_density"
wrdata ota{n}_noise.dat onoise_spectrum
"""

BIAS_DECK = """honpile model bench, bias start from enable
.include {header}
.include {netlist}
vdda vdda 0 {{vdd}}
ven  en_a 0 pwl(0 0 10u 0 10.01u {{vdd}})
venn en_a_n 0 pwl(0 {{vdd}} 10u {{vdd}} 10.01u 0)
xbias vdda 0 en_a en_a_n vtp bias_ok ib1 ib2 ib3 vbp vbpc vbnc vbn bias
xload1 ib1 ib1 0 0 sg13_lv_nmos w=2u l=4u
xload2 ib2 ib2 0 0 sg13_lv_nmos w=2u l=4u
xload3 ib3 ib3 0 0 sg13_lv_nmos w=2u l=4u
.tran 0.1u 1.5m 0 0.5u
.control
set num_threads=1
run
let okv = v(bias_ok) / v(vdda)
linearize okv
wrdata bias.dat okv
shell sh {root}/tools/ngspice_cpu.sh
.endc
.end
"""

POST_DECK = """honpile model bench, post-amplifier settling in phi2
.include {header}
.include {netlist}
.include {root}/spice/filter.spice
{supplies}
* phases of a 156.25 us clk period with 50 ns of non-overlap; phi1 from 0.05 us,
* phi2 from 78.2 us, inner phases 10 ns inside
vp1   phi1    0 pulse(0 {{vdd}} 50n 5n 5n 78.0u 156.25u)
vp1n  phi1_n  0 pulse({{vdd}} 0 50n 5n 5n 78.0u 156.25u)
vp1e  phi1e   0 pulse(0 {{vdd}} 60n 5n 5n 77.98u 156.25u)
vp1en phi1e_n 0 pulse({{vdd}} 0 60n 5n 5n 77.98u 156.25u)
vp2   phi2    0 pulse(0 {{vdd}} 78.2u 5n 5n 78.0u 156.25u)
vp2n  phi2_n  0 pulse({{vdd}} 0 78.2u 5n 5n 78.0u 156.25u)
vp2e  phi2e   0 pulse(0 {{vdd}} 78.21u 5n 5n 77.98u 156.25u)
vp2en phi2e_n 0 pulse({{vdd}} 0 78.21u 5n 5n 77.98u 156.25u)
vhold hold 0 0
vholdn hold_n 0 {{vdd}}

* the biquad output held at {count} levels, each stage with its own bias and
* the ADC load on its outputs
{stages}
.tran 0.1u {stop} 0 0.2u
.options rshunt=1e12
.control
set num_threads=1
run
{differences}
let common = (v(out{count}p) + v(out{count}n)) / 2
let supply = v(vdda)
linearize {names} common supply
wrdata post.dat {names}
wrdata post_cm.dat common supply
shell sh {root}/tools/ngspice_cpu.sh
.endc
.end
"""

POST_STAGE = """\
xbias{n} vdda 0 en_a en_a_n vtp{n} ok{n} ib{n}a ib{n}b ib{n}c vbp{n} vbpc{n} vbnc{n} vbn{n} bias
xload{n}a ib{n}a ib{n}a 0 0 sg13_lv_nmos w=2u l=4u
xload{n}b ib{n}b ib{n}b 0 0 sg13_lv_nmos w=2u l=4u
vin{n}p in{n}p 0 {{vdd/2 + {half}}}
vin{n}n in{n}n 0 {{vdd/2 - {half}}}
xpost{n} vdda 0 in{n}p in{n}n out{n}p out{n}n vocm ib{n}c phi1 phi1_n phi2 phi2_n phi1e phi1e_n phi2e phi2e_n hold hold_n poststage
cadc{n}p out{n}p 0 2p
cadc{n}n out{n}n 0 2p
"""

# post-amplifier inputs of the block run: the biquad output at these macro
# inputs, through the preamplifier gain of the core run and the biquad's
# capacitor ratio, so the chain's two levels are read without interpolation;
# together they span the input range for the linearity figures
POST_LEVELS_UV = (10.0, 100.0, 300.0, 500.0, 600.0)
TAU_LEVEL_UV = 100.0

# The CMFB's switched capacitors take up to nine periods to settle from the
# operating point that the run starts on, so the stages run ten periods and
# are read in the last; the common mode is taken over the last three reads.
POST_PERIODS = 10
SETTLED_READS = 3
LINEARITY_TABLE = "linearity.csv"

def ota_instance(name, inp, inn, outp, outn, bias):
    """Every ota instance of the bench decks is written here."""
    # cmp is held by capacitors alone, so a 1 GH inductor from the level the
    # switched capacitors settle to gives it its DC level, as in the stability
    # bench
    return (f"xota{name} vdda 0 {inp} {inn} {outp} {outn} vocm {bias} share share_n refresh refresh_n ota\n"
            f"bcm{name} cmset{name} 0 v = (v({outp}) + v({outn})) / 2 - v(vocm) + v(xota{name}.cmb)\n"
            f"lcm{name} cmset{name} xota{name}.cmp 1g")


def post_deck(header, netlist, supplies, inputs_v):
    """Post-amplifier stages held at the given inputs, one stage a level."""
    stages = "".join(POST_STAGE.format(n=n, half=f"{v / 2:.6g}") for n, v in enumerate(inputs_v, 1))
    numbers = range(1, len(inputs_v) + 1)
    differences = "\n".join(f"let diff{n} = v(out{n}p) - v(out{n}n)" for n in numbers)
    return POST_DECK.format(header=header, netlist=netlist, root=ROOT, supplies=supplies,
                            stages=stages, count=len(inputs_v), differences=differences,
                            stop=f"{POST_PERIODS * PERIOD_S + 1.25e-6:.6g}",
                            names=" ".join(f"diff{n}" for n in numbers))


# ------------------------------------------------------------------ runs

def start_ngspice(folder, name, deck):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = open(folder / f"{name}.log", "w")
    return subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, stdout=log,
                            stderr=subprocess.STDOUT), log


def finish_ngspice(folder, name, process, log):
    status = process.wait()
    log.close()
    text = (folder / f"{name}.log").read_text(errors="replace")
    cpu = re.findall(r"ngspice CPU time \(seconds\) = ([0-9.eE+-]+)", text)
    if status != 0 or not cpu:
        raise BenchError(f"{name}: ngspice exited with {status} (see {name}.log)")
    for pattern in (r"^Error", r"Timestep too small", r"simulation\(s\) aborted", r"doAnalyses: "):
        if re.search(pattern, text, re.MULTILINE | re.IGNORECASE):
            raise BenchError(f"{name}: '{pattern}' in {name}.log")
    print(f"{name}: ngspice CPU time {float(cpu[-1]):.1f} s")
    return text, float(cpu[-1])


def echoed(text, name):
    match = re.search(rf"^{name} = ([0-9.eE+-]+)\s*$", text, re.MULTILINE)
    if not match:
        raise BenchError(f"no '{name} = ...' in the log")
    value = float(match.group(1))
    if not math.isfinite(value):
        raise BenchError(f"{name} not finite")
    return value


def read_table(path, count):
    try:
        return read_vectors(path, count)
    except DataError as error:
        raise BenchError(str(error)) from None


def preamp_figures(folder):
    """DC gain, -3 dB pole and the two noise spectra of the core."""
    frequencies, (gains, phases) = read_table(folder / "core_ac.dat", 2)
    gain = gains[0]
    if not gain > 1:
        raise BenchError(f"preamplifier gain {gain:g} at {frequencies[0]:g} Hz")
    if math.cos(phases[0]) < 0.99:
        raise BenchError(f"preamplifier phase {phases[0]:g} rad at {frequencies[0]:g} Hz")
    pole = None
    for index in range(1, len(gains)):
        if gains[index] < gain / math.sqrt(2) <= gains[index - 1]:
            low, high = gains[index - 1], gains[index]
            ratio = (gain / math.sqrt(2) - low) / (high - low)
            pole = frequencies[index - 1] * (frequencies[index] / frequencies[index - 1]) ** ratio
            break
    if pole is None:
        raise BenchError("the preamplifier gain never falls by 3 dB")
    noise_frequencies, (output, inputs) = read_table(folder / "core_noise.dat", 2)
    source_frequencies, (output_source,) = read_table(folder / "core_noise_source.dat", 1)
    if source_frequencies != noise_frequencies:
        raise BenchError("the two noise runs differ in frequency")
    return gain, pole, noise_frequencies, output, inputs[0], output_source


def post_curve(folder, inputs_v, tau_column=0):
    """Output of each post-amplifier stage at the read instant of its last
    phi2, and the rise time constant of the stage in tau_column (where it
    first reaches 1 - 1/e of its peak)."""
    instants, outputs = read_table(folder / "post.dat", len(inputs_v))
    start = (POST_PERIODS - 1) * PERIOD_S + 78.2e-6
    read_s = PERIOD_S - 78.2e-6 - 1e-6
    window = [index for index, t in enumerate(instants) if start <= t <= start + read_s + 0.2e-6]
    if len(window) < 100:
        raise BenchError("post.dat does not cover the last phi2")
    read = min(window, key=lambda index: abs(instants[index] - start - read_s))
    if abs(instants[read] - start - read_s) > 0.2e-6:
        raise BenchError("post.dat has no point at the read instant")
    points = []
    for input_v, column in zip(inputs_v, outputs):
        value = column[read]
        if not value > 0.5 * input_v:
            raise BenchError(f"the post-amplifier reads {value:g} V for {input_v:g} V in")
        points.append((input_v, value))
    if any(later[1] <= earlier[1] for earlier, later in zip(points, points[1:])):
        raise BenchError("the post-amplifier read does not grow with its input")
    rising = outputs[tau_column]
    peak = max(rising[index] for index in window)
    tau = next(instants[index] - start for index in window if rising[index] >= (1 - math.exp(-1)) * peak)
    if tau <= 0:
        raise BenchError("no rise in the post-amplifier's phi2")
    return tau, points


def output_common_mode_mv(folder):
    """Largest |(outp + outn)/2 - vdda/2| of the top stage at the read
    instants of its last SETTLED_READS periods."""
    instants, (common, supply) = read_table(folder / "post_cm.dat", 2)
    worst = None
    period = POST_PERIODS - SETTLED_READS + 1
    while period <= POST_PERIODS:
        if period * PERIOD_S - 1e-6 > instants[-1]:
            raise BenchError(f"post_cm.dat ends before the read of period {period}")
        read_s = period * PERIOD_S - 1e-6
        index = min(range(len(instants)), key=lambda i: abs(instants[i] - read_s))
        if abs(instants[index] - read_s) > 0.2e-6:
            raise BenchError(f"post_cm.dat has no point at {read_s * 1e6:.2f} us")
        if not 0.5 < supply[index] < 2.0:
            raise BenchError(f"vdda {supply[index]:g} V at {read_s * 1e6:.2f} us")
        error = abs(common[index] - supply[index] / 2) * 1e3
        worst = error if worst is None else max(worst, error)
        period += 1
    if worst is None:
        raise BenchError("post_cm.dat ends before the first read")
    return worst


# ------------------------------------------------------------------ linearity

def linearity_points(levels_uv, outputs_v):
    """(input, output) pairs in increasing input, checked to rise."""
    if len(levels_uv) != len(outputs_v) or len(levels_uv) < 2:
        raise BenchError(f"{len(levels_uv)} levels and {len(outputs_v)} outputs")
    if any(not math.isfinite(value) for value in list(levels_uv) + list(outputs_v)):
        raise BenchError("a level or output is not finite")
    points = sorted(zip(levels_uv, outputs_v))
    if any(later[0] <= earlier[0] or later[1] <= earlier[1] for earlier, later in zip(points, points[1:])):
        raise BenchError("the outputs do not rise with distinct inputs")
    if points[0][0] <= 0 or points[0][1] <= 0:
        raise BenchError("a level or output is not positive")
    return points


def linearity_db(levels_uv, outputs_v, low=100.0, high=600.0, middle=500.0):
    """|gain from the low and high levels - gain from the low and middle levels|, dB."""
    output = dict(linearity_points(levels_uv, outputs_v))
    missing = [level for level in (low, middle, high) if level not in output]
    if missing:
        raise BenchError(f"no output at {', '.join(f'{level:g}' for level in missing)} uV")
    wide = (output[high] - output[low]) / (high - low)
    narrow = (output[middle] - output[low]) / (middle - low)
    return abs(20 * math.log10(wide / narrow))


def inl_uv(levels_uv, outputs_v):
    """Largest distance of the outputs from the line through the end points,
    referred to the input by that line's slope, uV."""
    points = linearity_points(levels_uv, outputs_v)
    (first_uv, first_v), (last_uv, last_v) = points[0], points[-1]
    slope = (last_v - first_v) / (last_uv - first_uv)
    return max(abs(output - first_v - slope * (level - first_uv)) / slope for level, output in points)


def write_linearity_table(path, levels_uv, inputs_v, outputs_v):
    lines = ["input_uv,post_input_mv,output_mv"]
    lines += [f"{level:g},{input_v * 1e3:.6f},{output_v * 1e3:.6f}"
              for level, input_v, output_v in zip(levels_uv, inputs_v, outputs_v)]
    Path(path).write_text("\n".join(lines) + "\n")


def read_linearity_table(path):
    """Macro inputs (uV) and outputs (mV) of a linearity table."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0].replace(" ", "") != "input_uv,post_input_mv,output_mv":
        raise BenchError(f"{path}: not a linearity table")
    levels, outputs = [], []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split(",")
        try:
            level, _, output = (float(field) for field in fields)
        except ValueError:
            raise BenchError(f"{path}:{number}: '{line}' is not three numbers") from None
        levels.append(level)
        outputs.append(output)
    linearity_points(levels, outputs)
    return levels, outputs


def bias_delay_us(folder):
    instants, (levels,) = read_table(folder / "bias.dat", 1)
    if levels[0] > 0.5:
        raise BenchError("bias_ok high before enable")
    for index in range(1, len(levels)):
        if levels[index] >= 0.5 > levels[index - 1]:
            fraction = (0.5 - levels[index - 1]) / (levels[index] - levels[index - 1])
            crossing = instants[index - 1] + fraction * (instants[index] - instants[index - 1])
            return (crossing - 10e-6) * 1e6
    raise BenchError("bias_ok never rose")


# ------------------------------------------------------------------ model

def compile_model(folder):
    binary = folder / "honpile_model.vvp"
    sources = [ROOT / "model" / "honpile_model_tb.sv", ROOT / "model" / "honpile_model.sv",
               ROOT / "rtl" / "sequencer.sv"]
    result = subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + [str(s) for s in sources],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed: {result.stderr.strip()}")
    return binary


def run_model(folder, binary, parameters_path, name, step_ms, stop_ms):
    reads = folder / f"{name}.txt"
    result = subprocess.run(
        ["vvp", "-n", str(binary), f"+honpile_params={parameters_path}", f"+reads={reads}",
         f"+step_ms={step_ms}", f"+stop_ms={stop_ms}", f"+en_ms={EN_MS}"],
        capture_output=True, text=True, cwd=folder)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search("FATAL|ERROR", result.stdout + result.stderr):
        raise BenchError(f"model run {name} failed (see {name}.log)")
    _, (instants, outputs, ready) = read_table(reads, 3)
    expected = int(round(stop_ms * 1e-3 / PERIOD_S))
    if len(instants) != expected:
        raise BenchError(f"{reads}: {len(instants)} reads, expected {expected}")
    return instants, outputs, ready


def step_gain_db(instants, outputs, step_s, high_uv=500.0, low_uv=100.0):
    """Gain from the means over the last reads before the step and the end."""
    before = [value for t, value in zip(instants, outputs) if t < step_s]
    after = [value for t, value in zip(instants, outputs) if t > step_s]
    try:
        swing = whole_period_mean(before, MEAN_PERIODS) - whole_period_mean(after, MEAN_PERIODS)
    except DataError as error:
        raise BenchError(str(error)) from None
    if swing <= 0:
        raise BenchError(f"output moved by {swing:.4g} V for a falling input step")
    return 20 * math.log10(swing / ((high_uv - low_uv) * 1e-6))


def compared_gains(model_reads, chain_path, step_s):
    """The model's and the transistor chain's gains over the reads they share.

    The chain deck reads every rising clk edge but the last, the model every
    one, so the model's last read is left out; every other instant must agree."""
    _, (instants, outputs, _) = read_table(chain_path, 3)
    model_instants, model_outputs = model_reads[0], model_reads[1]
    count = len(instants)
    if count not in (len(model_instants), len(model_instants) - 1):
        raise BenchError(f"{chain_path}: {count} reads against the model's {len(model_instants)}")
    for model_instant, chain_instant in zip(model_instants, instants):
        if abs(model_instant - chain_instant) > 0.3e-6:
            raise BenchError(f"read at {chain_instant:g} s in the chain, {model_instant:g} s in the model")
    return (step_gain_db(model_instants[:count], model_outputs[:count], step_s),
            step_gain_db(instants, outputs, step_s))


# ------------------------------------------------------------------ chain run

# the chain bench's run of this corner (benches/decks.py)
same_deck = decks.same_deck
ngspice_in = decks.ngspice_in


def peer_done(peer):
    """The chain bench's run in peer: its CPU seconds once it has written its
    reads, None while it has not; BenchError if it stopped."""
    try:
        return decks.peer_done(peer, "chain.dat")
    except decks.BenchError as error:
        raise BenchError(f"the chain bench's run: {error}") from error


class ChainRun:
    """The transistor chain on the chain bench's deck: that bench's run of this
    corner if it holds the same deck, header and netlist, else a run here."""

    def __init__(self, folder, header, netlist):
        self.folder = Path(folder)
        text = decks.compose(CHAIN_BENCH_DECK, header, netlist)
        self.peer = self.folder.parent.parent / "chain" / self.folder.name
        self.process = None
        if same_deck(self.peer / "run.sp", text):
            self.path = self.peer / "chain.dat"
            print(f"chain: the chain bench's run in {self.peer}, on the same deck, header and netlist")
        else:
            self.path = self.folder / "chain.dat"
            self.process = start_ngspice(self.folder, "chain", text)
            print("chain: no run of the chain bench on the same deck, header and netlist;"
                  " benches/chain.sp runs here")

    def finish(self):
        """The path of the chain's reads and the CPU seconds spent here."""
        if self.process:
            process, self.process = self.process, None
            _, seconds = finish_ngspice(self.folder, "chain", *process)
            return self.path, seconds
        idle = 0
        while True:
            seconds = peer_done(self.peer)
            if seconds is not None:
                print(f"chain: the chain bench's run took {seconds:.1f} CPU s there")
                return self.path, 0.0
            idle = 0 if ngspice_in(self.peer) else idle + 1
            if idle > PEER_GRACE_POLLS:
                raise BenchError(f"the chain bench's run in {self.peer} ended without its reads")
            time.sleep(PEER_POLL_S)

    def stop(self):
        if self.process and self.process[0].poll() is None:
            self.process[0].kill()
            self.process[0].wait()


# ------------------------------------------------------------------ bench

def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not set: {', '.join(missing)}")
    return {name: os.environ[name] for name in names}


def main():
    settings = environment()
    folder = Path(settings["SIGNOFF_DIR"])
    header = Path(settings["SIGNOFF_HEADER"])
    netlist = Path(settings["SIGNOFF_NETLIST"])
    temperature_k = float(settings["SIGNOFF_TEMP"]) + 273.15
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    (folder / ".spiceinit").write_text(SPICEINIT.format(osdi=pdk / "osdi"))

    # the extracted core's parallel fingers as one device each, as in the
    # other benches of the macro (tools/fingers.py)
    try:
        netlist = decks.reduced(folder, netlist)
    except decks.BenchError as error:
        raise BenchError(str(error)) from error
    print((folder / "fingers.log").read_text().strip())

    # capacitors at this corner, from the netlist
    area = params.cmim_area(header.read_text(), pdk / "models")
    caps = params.capacitors(netlist.read_text(), area)
    for name in sorted(caps):
        print(f"capacitor {name[:-2]}: {caps[name] * 1e15:.2f} fF")

    # the transistor chain first, since it takes longest
    chain = ChainRun(folder, header, netlist)
    try:
        cpu = blocks(folder, header, netlist, caps, temperature_k, chain)
    finally:
        chain.stop()
    print(f"ngspice CPU time of the bench (seconds) = {cpu:.1f}")
    return 0


def blocks(folder, header, netlist, caps, temperature_k, chain):
    """Block runs, parameters, noise, model runs and the chain comparison."""
    # block runs one after the other, beside the chain
    supplies = SUPPLIES
    loads = {1: ("ib1", caps["COS1_F"]), 2: ("ib2", caps["COS2_F"]), 3: ("ib3", caps["COS3_F"])}
    unity = "".join(UNITY.format(n=n, cos=cos, ota=ota_instance(n, f"o{n}n", f"o{n}m", f"o{n}p", f"o{n}n", ib))
                    for n, (ib, cos) in loads.items())
    noises = "".join(UNITY_NOISE.format(n=n, spectrum=2 * n - 1, totals=2 * n) for n in loads)
    decks = {
        "core": CORE_DECK.format(header=header, netlist=netlist, root=ROOT, supplies=supplies,
                                 cin1=caps["CIN1_F"], points=NOISE_POINTS,
                                 stop=3200 + (NOISE_POINTS - 1) * SAMPLE_HZ),
        "ota": OTA_DECK.format(header=header, netlist=netlist, root=ROOT, supplies=supplies,
                               open_loop=ota_instance("g", "ginp", "ginn", "goutp", "goutn", "ib1"),
                               unity=unity, noises=noises),
        "bias": BIAS_DECK.format(header=header, netlist=netlist, root=ROOT),
    }
    cpu = 0.0
    logs = {}
    for name, deck in decks.items():
        logs[name], seconds = finish_ngspice(folder, name, *start_ngspice(folder, name, deck))
        cpu += seconds
    ota_log = logs["ota"]
    preamp_gain, preamp_pole, frequencies, output, preamp_nv, output_source = preamp_figures(folder)

    post_inputs = [level * 1e-6 * preamp_gain * caps["CIN1_F"] / caps["CFB1_F"] for level in POST_LEVELS_UV]
    deck = post_deck(header, netlist, supplies, post_inputs)
    _, seconds = finish_ngspice(folder, "post", *start_ngspice(folder, "post", deck))
    cpu += seconds

    # block figures
    ota_frequencies, (ota_gains,) = read_table(folder / "ota_ac.dat", 1)
    ota_gain = max(g for f, g in zip(ota_frequencies, ota_gains) if f <= 10.0)
    # offset sample to the end of the working phase: half a clk period
    ota_sampled = {}
    for n in loads:
        echoed(ota_log, f"ota{n}_total_v")
        spectrum = read_table(folder / f"ota{n}_noise.dat", 1)
        ota_sampled[n] = noise.double_sampled_variance(spectrum[0], spectrum[1][0], PERIOD_S / 2)
    delay_us = bias_delay_us(folder)
    post_tau, post_points = post_curve(folder, post_inputs, POST_LEVELS_UV.index(TAU_LEVEL_UV))
    post_outputs = [output_v for _, output_v in post_points]
    output_cm = output_common_mode_mv(folder)
    write_linearity_table(folder / LINEARITY_TABLE, POST_LEVELS_UV, post_inputs, post_outputs)
    print(f"preamp_gain = {preamp_gain:.4f}")
    print(f"preamp_gain_db = {20 * math.log10(preamp_gain):.4f}")
    print(f"preamp_pole_khz = {preamp_pole / 1e3:.4f}")
    print(f"preamp_nv = {preamp_nv * 1e9:.3f}")
    print(f"ota_gain_db = {20 * math.log10(ota_gain):.3f}")
    print(f"bias_delay_us = {delay_us:.3f}")
    print(f"post_tau_us = {post_tau * 1e6:.3f}")
    for level, (input_v, output_v) in zip(POST_LEVELS_UV, post_points):
        print(f"post_gain_at_read_{level:.0f}uv = {output_v / input_v:.4f}")
    for n in loads:
        print(f"ota{n}_sampled_uvrms = {math.sqrt(ota_sampled[n]) * 1e6:.2f}")
    print(f"linearity: the post-amplifier's outputs at the read instant, {LINEARITY_TABLE};"
          " the preamplifier and biquad are linear in the model")
    print(f"linearity_db = {linearity_db(POST_LEVELS_UV, post_outputs):.4f}")
    print(f"inl_uv = {inl_uv(POST_LEVELS_UV, post_outputs):.3f}")
    print(f"output_cm_mv = {output_cm:.3f}")

    values = dict(caps)
    values.update(BIAS_DELAY_US=delay_us, PREAMP_GAIN=preamp_gain, PREAMP_POLE_HZ=preamp_pole,
                  OTA_GAIN=ota_gain, POST_TAU_US=post_tau * 1e6)
    for n, (input_v, output_v) in enumerate(post_points, 1):
        values[f"POST_IN{n}_V"] = input_v
        values[f"POST_OUT{n}_V"] = output_v
    parameters_path = folder / "honpile_model.params"
    params.write_parameters(parameters_path, values)
    params.read_parameters(parameters_path)

    # noise, input-referred over the band
    print("noise: an estimate from .noise of the blocks (ngspice has no periodic noise analysis),"
          " folded at the biquad's sampling and carried through the model's difference equations")
    preamp_density = noise.folded_density(frequencies, [v ** 2 for v in output], SAMPLE_HZ, preamp_gain)
    total_density = noise.folded_density(frequencies, [v ** 2 for v in output_source], SAMPLE_HZ, preamp_gain)
    source_density = total_density - preamp_density
    if source_density <= 0:
        raise BenchError("the thermopile adds no noise")
    ktc_rms, ota_rms = noise.sampled_noise(values, SAMPLE_HZ, preamp_gain, *BAND_HZ, temperature_k,
                                           ota_sampled)
    preamp_rms = noise.band_rms(preamp_density, *BAND_HZ)
    source_rms = noise.band_rms(source_density, *BAND_HZ)
    total_rms = math.sqrt(preamp_rms ** 2 + ktc_rms ** 2 + ota_rms ** 2)
    print(f"noise_preamp_uvrms = {preamp_rms * 1e6:.4f}")
    print(f"noise_ktc_uvrms = {ktc_rms * 1e6:.4f}")
    print(f"noise_ota_uvrms = {ota_rms * 1e6:.4f}")
    print(f"noise_thermopile_uvrms = {source_rms * 1e6:.4f}")
    print(f"noise_uvrms = {total_rms * 1e6:.4f}")
    print(f"noise_source_uvrms = {noise.with_source(total_rms, source_rms) * 1e6:.4f}")

    # model runs
    binary = compile_model(folder)
    full = run_model(folder, binary, parameters_path, "model_full", STEP_MS, STOP_MS)
    print(f"gain_db = {step_gain_db(full[0], full[1], STEP_MS * 1e-3):.4f}")
    try:
        figures = chain_measure(*full, STEP_MS * 1e-3, EN_MS * 1e-3, 500.0, 100.0, PERIOD_S)
        print(f"model_settle_ms = {figures['settle_ms']:.3f}")
        print(f"model_ready_margin_ms = {figures['ready_margin_ms']:.3f}")
    except DataError as error:
        print(f"model wake-up not measured: {error}")
    before = [value for t, value in zip(full[0], full[1]) if t < STEP_MS * 1e-3]
    final = whole_period_mean(before, MEAN_PERIODS)
    print(f"model_overshoot_pct = {(max(before) / final - 1) * 100:.3f}")
    peak = max(abs(noise.transfers(f, SAMPLE_HZ, values)[0]) for f in range(1, 251))
    print(f"filter_peak_db = {20 * math.log10(peak / abs(noise.transfers(0.01, SAMPLE_HZ, values)[0])):.4f}")

    # transistor chain on the same stimulus and reads
    path, seconds = chain.finish()
    cpu += seconds
    model_db, chain_db = compared_gains(full, path, STEP_MS * 1e-3)
    print(f"model_compared_gain_db = {model_db:.4f}")
    print(f"chain_gain_db = {chain_db:.4f}")
    print(f"gain_error_db = {abs(model_db - chain_db):.4f}")
    return cpu


if __name__ == "__main__":
    # a time-out's SIGTERM unwinds main, so the chain run is stopped too
    signal.signal(signal.SIGTERM, lambda number, frame: sys.exit(1))
    try:
        sys.exit(main())
    except (BenchError, params.ParameterError, noise.NoiseError, OSError) as error:
        sys.stderr.write(f"model: {error}\n")
        sys.exit(1)
