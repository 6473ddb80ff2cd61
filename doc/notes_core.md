# Core and bias design notes

## 1. Design

The preamplifier is a fully differential telescopic stage in weak inversion. A PMOS pair (12 bias units at half density, 240u/2u each, well on the common source) feeds PMOS cascodes, NMOS cascodes and NMOS sinks, and the load is two rhigh resistors of 8 segments from each output to the midpoint. The sinks are split into a fixed part (5 of 6) and a part steered by the CMFB (1 of 6). Half of the band-limiting capacitance goes from each output to the midpoint, so the sensed midpoint follows the outputs at high frequency, and the other half goes to vss to slow the common-mode loop.

The bias is a PMOS beta multiplier (K = 8, each device in its own well on its source, RB of one rhigh segment of 184 um, about 0.6 MOhm). The preamplifier gain is gm1 RL = M ln K RL/RB with RL of eight 216 um segments, about 9.4 RB (section 7), and every PMOS mirror is built from the same 20u/2u unit. A replica chain (rhigh, input-density PMOS diode, rhigh, NMOS sink) sets vtp and the PMOS cascode gate from vdda, so the tail and the input pair keep their VSD when the supply moves. The NMOS sink gate vbn comes from one sink finger fed by a full PMOS unit, so the sinks track the tail current.

Start-up precharges a node in power-down (and couples it up through 37 fF on a supply ramp), kicks current from vbp into the NMOS side, and is cleared once the NMOS mirror conducts, so it draws nothing after start. bias_ok compares half a unit against a source-degenerated NMOS sink and trips near Iref = 45 nA.

## 2. Operating point at typical

The figures below were read from the operating point at tt, 1.2 V, 27 C with the core, the bias and 0.5 pF on each output (build/work/core/op_tt.sp).

| Quantity                               | Value        |
|----------------------------------------|--------------|
| Iref (RB branch)                       | 100 nA       |
| Bias unit current (ib_* outputs)       | 112 nA       |
| Input device current                   | 669 nA       |
| gm1                                    | 20.9 uS      |
| n from gm1 (I / (gm UT))               | 1.24         |
| Preamp DC gain                         | 41.1 dB      |
| Differential pole                      | 18.8 kHz     |
| Steered sink current                   | 111 nA       |
| vtp, vbpc, vbnc, vbn                   | 0.760, 0.569, 0.496, 0.338 V |
| vdda current, bias alone (no ib loads) | 0.42 uA      |
| vdda current, preamp and CMFB          | 1.45 uA      |

The drain-source margins against the model's saturation voltage are given in the next table, at typical and at ss, 1.08 V, 0 C.

| Device          | VDS typ | VDSsat typ | VDS slow | VDSsat slow |
|-----------------|---------|------------|----------|-------------|
| Tail            | 0.190   | 0.103      | 0.145    | 0.093       |
| Input pair      | 0.173   | 0.102      | 0.132    | 0.093       |
| PMOS cascode    | 0.227   | 0.104      | 0.238    | 0.094       |
| NMOS cascode    | 0.326   | 0.110      | 0.343    | 0.099       |
| Fixed sink      | 0.284   | 0.179      | 0.221    | 0.152       |

## 3. Bench results

The benches were run with `signoff sim signoff/honpile.toml BENCH --corner CORNER` on the schematic netlists.

| Figure              | typ_1p20V_27C | slow_1p08V_0C | slow_1p08V_70C | fast_1p32V_70C |
|---------------------|---------------|---------------|----------------|----------------|
| preamp_nv           | 57.1          | 64.0          | 66.8           | 52.7           |
| preamp_pm_deg       | 78.8          | 79.5          | 79.5           | 78.0           |
| preamp_cmfb_pm_deg  | 75.5          | 79.6          | 76.6           | 70.7           |
| iref_na (1.08 V)    | 110.4         | 74.8          | 110.5          | 182.1          |
| iref_na (1.32 V)    | 115.8         | 79.2          | 115.4          | 189.5          |
| time_us (1.08 V)    | 0             | 108           | 0              | 0              |
| time_us (1.32 V)    | 0             | 40            | 0              | 0              |

The noise at 3.2 kHz is an estimate from .noise. At typical the input pair gives about 80% of the noise power, split between channel thermal noise, the model's correlated gate term (igig, about 0.65 of the channel term in amplitude) and flicker noise. The hand estimate for the pair, 2 x 2kTn/gm1 with n = 1.24, is 31 nV/rtHz, and the NMOS sinks add about 20 nV/rtHz. The load resistors give 0.29 uV/rtHz each at the output, which matches sqrt(4kT RL), so rhigh makes thermal noise in .noise.

## 4. Estimated wire loads

The leaf netlists carry an estimated wire load on every signal net, added by tools/wireload.py when `make netlists` turns xschem's netlist (build/cells/raw/CELL.spice) into build/cells/CELL.spice. Each net gets a capacitor to vss of 1 fF plus 0.5 fF per device terminal on it, with four terminals for a MOS device (d, g, s, b), three for rhigh and rppd (p, m, body) and two for cap_cmim. Port nets are loaded like inner nets, and vdda, vddd and vss get nothing. The sequencer's gate netlist uses the same rule (WIRE_BASE and WIRE_PER_PIN in rtl/netlist2spice.py), and a test checks that the two scripts agree. The loads per cell are given below.

| Cell        | Nets loaded | Total    | Largest net                    |
|-------------|-------------|----------|--------------------------------|
| preamp      | 15          | 36.0 fF  | 3.5 fF (cs, outp, outn)        |
| preamp_cmfb | 6           | 13.0 fF  | 3.5 fF (tc)                    |
| bias        | 19          | 51.5 fF  | 6.5 fF (vbp)                   |
| chopper     | 8           | 44.0 fF  | 7.0 fF (ina, inb, outa, outb)  |
| ota         | 17          | 47.0 fF  | 5.0 fF (ib)                    |
| biquad      | 43          | 175.0 fF | 13.0 fF (vocm)                 |
| postamp     | 21          | 69.0 fF  | 9.0 fF (vocm)                  |
| clkgen      | 86          | 252.5 fF | 7.0 fF (run_a)                 |

The table below gives the typical figures without and with the wire loads, from `signoff sim signoff/honpile.toml stability --corner typ_1p20V_27C -j 1` and `signoff sim signoff/honpile.toml noise --corner typ_1p20V_27C -j 1`, after `make netlists`. The table of section 3 predates the wire loads, and the other corners and benches have not been run with them yet.

| Figure                    | Without loads | With loads |
|---------------------------|---------------|------------|
| preamp_pm_deg             | 78.79         | 78.76      |
| preamp_cmfb_pm_deg        | 75.51         | 74.89      |
| filter_pm_deg             | 89.20         | 88.29      |
| filter_cmfb_pm_deg        | 79.62         | 78.33      |
| postamp_pm_deg            | 89.63         | 89.56      |
| postamp_cmfb_pm_deg       | 87.50         | 87.15      |
| preamp_nv (nV/rtHz)       | 57.104        | 57.104     |

The largest shift is 1.3 degrees on the filter CMFB loop. The input noise is the same to six digits, since 3.5 fF on each preamplifier output is small beside the band-limiting capacitors and the 0.5 pF load.

## 5. Design failures met

The following failures were met while the first cut was sized, each with its cause and fix.

| Failure | Cause | Fix |
|---------|-------|-----|
| A single 60 um PMOS finger showed 0.2 V more VGS than three 20 um fingers at the same density | Width dependence of the model for very wide fingers | Every PMOS is built from 5 um fingers |
| Output common mode 50 mV high | The NMOS side of the beta multiplier carries 12% less than the PMOS diode (different VDS on the NMOS mirror), so tail and sinks disagreed | Sink gate taken from a PMOS unit into one sink finger |
| Output common mode 110 mV high at fast, 70 C | A narrow (0.5 um) or longer NMOS diode does not mirror into 1 um sink fingers across corners | Reference diode is one sink finger at the sink current |
| Output common mode 10 to 25 mV high | Steering diode and steered sinks had different lengths, so their ratio was 1.7 instead of 2 | Steered sinks are two fingers of the diode's geometry |
| Input noise 79 nV/rtHz | Flicker noise of a 120 um2 input pair | Input pair area raised to 480 um2, sinks lengthened to 40 um |
| CM phase margin 42 degrees | Long steered sinks put a pole near 450 kHz on the CMFB diode, with the loop crossing near 600 kHz | Short steered sinks, and half of the pole capacitance moved to vss |
| Input noise 68 to 70 nV/rtHz at the slow corners | At 1.08 V and 0 C the NMOS switch is nearly off and the 2 um PMOS switch gives about 18% of the noise power | Switch widths raised to 2 um NMOS and 6 um PMOS |

## 6. Drawn schematics

The core's three leaf cells (chopper, preamp and preamp_cmfb) are drawn in xschem with wires, and their .sch files are the source. The preamplifier and its CMFB have vdda at the top and vss at the bottom, with the two halves mirrored about a vertical centre line and each bias input joined to a gate line that crosses it. The chopper has its PMOS row above and its NMOS row below the output lines, the straight switches left of the centre line and the crossed switches right of it, and a line per input, output and clock phase. Each device carries its size reason as a text beside it. The other five leaf cells were drawn later in the same way (leaf schematic notes, section 1).

Each drawn schematic was netlisted with the xschem command of the Makefile into a folder outside the tree and compared on 2026-12-24 with netgen 1.5.321 against the netlist of the generated schematic it replaces (build/cells/raw/CELL.spice, kept from `make netlists` before the change):

```
netgen -batch lvs "drawn/CELL.spice CELL" "build/cells/raw/CELL.spice CELL" \
    $PDK_ROOT/ihp-sg13g2/libs.tech/netgen/ihp-sg13g2_setup.tcl CELL.out
```

The results per cell are given below.

| Cell        | Devices | Nets | netgen result                   |
|-------------|---------|------|---------------------------------|
| chopper     | 24      | 10   | Circuits match uniquely         |
| preamp      | 17      | 17   | Circuits match uniquely         |
| preamp_cmfb | 5       | 8    | Circuits match uniquely         |

The kit devices are subcircuit calls in these netlists, so netgen compares their connections but not their sizes. The drawn netlists are identical to the generated ones apart from the sch_path comment, because the drawn files keep every instance name and property, the instance order and the order of the port pins, which sets the .subckt port order. The old and new schematics were also compared as xschem LVS netlists (`set lvs_netlist 1`), in which netgen checks w, l, ng and m of every device. All three matched uniquely with no property error, and a copy of preamp with MI2 narrowed from 240u to 200u was reported with a property error on W.

After the change, `make -B netlists` gave the same leaf netlists and build/cells/core.spice as before for every cell except biquad, whose four cap_cmim sizes had been changed in its device list in the meantime.

## 7. Noise margin at the slow corners

The preamplifier input noise at slow, 1.08 V, 70 C was 68.8 nV/rtHz on the extracted core against the 70 nV/rtHz limit, a margin of 1.7%. A breakdown of the .noise run at that corner (extracted core, RB of 186 um, the per-device output densities of ngspice's noise1 plot) gives the share of the noise power below.

| Source                                   | Share of the noise power |
|------------------------------------------|--------------------------|
| Input pair (both halves)                 | 69%                      |
| Modulator PMOS switches (2.5u/0.13u)     | 13%                      |
| Fixed NMOS sinks (vbn)                   | 11%                      |
| Steered NMOS sinks (vcmfb)               | 6%                       |
| Modulator NMOS switches                  | 1%                       |

Only the bias can move without redrawing the core, so the reference current was raised by a shorter RB. The pair's gm rises with it, and the sinks' noise rises too, so the density falls more slowly than 1/sqrt(gm). The gain is still M ln K RL/RB and rises by the ratio, about 1.4 dB for 184 um. The densities below are from `signoff sim signoff/honpile.toml noise --corner CORNER` on 2026-12-25 between 06:10 and 06:30 UTC, extracted core.

| RB length (um) | typ_1p20V_27C | slow_1p08V_0C | slow_1p08V_70C | fast_1p32V_70C |
|----------------|---------------|---------------|----------------|----------------|
| 216 (before)   | 57.8          | 67.0          | 68.8           | 53.1           |
| 200            | 56.3          | 66.3          | 67.5           | 51.7           |
| 192            | 55.6          | 66.1          | 66.9           | 51.1           |
| 186            | 55.0          | 66.1          | 66.5           | 50.5           |
| 184 (taken)    | 54.8          | 66.1          | 66.3           | 50.4           |
| 180            | 54.4          | 66.1          | 66.0           | 50.0           |

RB is one segment of 184 um, so RL is no longer a whole number of RB segments. The ratio still tracks the sheet resistance, since both are rhigh of the same width, and the contact heads add the same small term to each segment. At slow, 0 C the density stays at 66.1 nV/rtHz below 192 um, so more current buys nothing there. The next step would be a quieter modulator switch or longer sinks in the drawn core.
