# clkgen and sequencer design notes

## 1. Design

The sequencer (rtl/sequencer.sv) is cleared asynchronously while en or bias_ok is low. A two-stage synchroniser on clk releases it, and a saturating edge counter then drives registered outputs, so none of them can glitch. The counts are the parameters RELEASE_CYCLE and READY_CYCLE.

The following table gives the clk edges, counted from the release of the clear, at which each output changes.

| Output  | Cleared | Changes at edge      |
|---------|---------|----------------------|
| run     | low     | 2, rises             |
| chop    | low     | 3 and every later edge, toggles |
| rst_int | high    | 16, falls            |
| ready   | low     | 176, rises           |

clkgen (cells/src/clkgen.cir) is a transistor-only leaf cell. Every signal that crosses between vddd and vdda passes a cross-coupled level shifter. Each shifter has an extra pull-down on one latch node, gated by a detector of the missing source supply (a long PMOS and an NMOS inverter whose input is that supply), so its output is low whenever its source supply is absent. phi1 and phi2 come from a cross-coupled NAND pair whose feedback passes an RC delay of rhigh and cap_cmim, and a second RC delay stretches the fall of phi1 and phi2 behind phi1e and phi2e. ch and chb use the same structure with a shorter delay.

## 2. Results

clkgen was simulated alone with ideal vddd-level inputs (run, chop, rst_int, en, bias_ok), 100 fF on every phase output and 1.2 ms of run time. The figures below were read at vdda/2.

| Corner                 | Non-overlap (ns) | Early fall (ns) | Break before make (ns) | Supply (nA) |
|------------------------|------------------|-----------------|------------------------|-------------|
| tt, 1.2 V, 27 C        | 291.7            | 95.9            | 16.8                   | 43          |
| ss, 1.08 V, 0 C, wcs   | 401.2            | 132.8           | 23.5                   | 33          |
| ff, 1.32 V, 70 C, bcs  | 186.4            | 61.0            | 11.0                   | 112         |

The supply figure is the mean of the vdda and vddd currents with the phases running, including the charge of the 100 fF loads. It is 12% over the 0.1 uA budget at the fast and hot corner.

With vdda at 1.2 V and vddd at 0 V, en_a, phi1, phi2, ch and chb settle low and rst and hold high, and vdda draws 1.9 nA. With vddd at 1.2 V and vdda at 0 V, bias_ok_d settles low.

The RTL testbench (rtl/sequencer_tb.sv) passes on the RTL and on the synthesised gate netlist with the kit's cell models (`make -C rtl`), with no failures and no unknown outputs. The synthesised sequencer has 52 cells and 1040 um2 of cell area.

## 3. Design failures

1. The sequencer on standard-cell transistors stops with "Timestep too small" at a clk edge, at every corner tried, in benches/clock.sp and in a deck of three sg13g2_dfrbpq_1 cells alone. The node named is a flop output or a floating stack node inside a flop (net12 between two off NMOS). It is not fixed. Wire loads on every net, rshunt, gmin, abstol, vntol, itl4, KLU, pivrel, trtol and method=trap each move the failure to another edge but do not remove it, and chgtol=1e-12 removes it at tt and ff but not at ss. Only maxord=1 (backward Euler) passed all three corners of the three-flop deck over 20 ms, at 2 to 6 times the CPU time. clkgen alone, with no standard cells, runs without this failure at every corner.
2. Without a maximum step, ngspice uses the print step of 20 ns as its largest step, and 1.2 ms of the clock bench took 675 s of CPU time. The bench now sets a maximum step of 2 us.
3. The RTL reset test first reported unknown outputs at power-up because en and bias_ok were initialised at time zero, before the asynchronous clear was sensitive. The testbench now drives them low after 1 ps.
4. The kit's tie-high cell holds its output only through leakage in SPICE, so the converter ties constant inputs straight to vddd or vss instead of using tie cells.
5. The environment's PDK variable can name a different kit, so rtl/Makefile names the ihp-sg13g2 folder directly.

## 4. Wake-up count

ready rises 160 clk periods (25 ms) after the integrators are released, while a Butterworth step from rest enters the 1% band 21.0 ms after release. A 4 mV starting error at a 10 uV input (10 mV output, 0.1 mV band) settles within that time when the error sits at the output. An error stored in the first integrator reaches the output through the second integrator and can take longer, and this has not been simulated. READY_CYCLE should therefore be set from a chain run at 10 uV with a fixed-seed mismatch sample. A count of 224 moves ready from about 28.0 ms to about 35.5 ms after enable in the clock bench. No row of the specification limits the rise of ready itself, because the 30 ms row bounds the settling of the output.
