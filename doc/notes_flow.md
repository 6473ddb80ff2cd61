# Sequencer flow notes

## 1. Design

flow/run.sh takes rtl/sequencer.sv through the stock OpenROAD-flow-scripts at $FLOW_HOME on the ihp-sg13g2 platform, from synthesis to the routed database 5_route.odb. It works in $SIGNOFF_DIR under signoff, or in build/flow with `make flow`, and clears its ORFS folder first, so every run starts from the RTL. NUM_CORES comes from the environment or is 2, TMPDIR is /tmp and the router's seed is fixed (OR_SEED = 1). The last ORFS stage (metal fill and GDS) is not run, because only the routed database is judged.

After routing, the script opens the routed database once for each corner, in a fresh OpenROAD session that holds that corner's Liberty alone. Each session extracts the parasitics with the platform's OpenRCX rules, reads the SDC, sets a 5% derate and writes its check_setup, electrical and timing reports. The script then prints three figures read from those reports.

| Figure         | Meaning                                                                  |
|----------------|--------------------------------------------------------------------------|
| setup_slack_ns | worst setup or recovery slack over the slow and fast corners             |
| hold_slack_ns  | worst hold slack over both corners                                       |
| violations     | the detailed router's last DRC count plus the nets that check_antennas flags |

The router's count must agree with its DRC report. A failed step, a missing report, a slack line that does not parse, an unclean check_setup or a broken slew, load or fanout limit ends the script with exit 1 before any figure is printed (flow/tests). The bench flow in signoff/honpile.toml runs it once with no_corners, and its rows are judged at typ_1p20V_27C only.

## 2. Settings

The following table gives the settings of flow/config.mk and their reasons.

| Setting                                  | Value                                          | Reason |
|------------------------------------------|------------------------------------------------|--------|
| CORNERS, SLOW_LIB_FILES, FAST_LIB_FILES  | slow (1.08 V, 125 C), fast (1.32 V, -40 C)     | the stock flow repairs one corner unless it is given both; the two Liberty corners lie outside the project's 0 to 70 C |
| HOLD_SLACK_MARGIN, SETUP_SLACK_MARGIN    | 0.1 ns                                         | repair leaves slack beyond the flow's own estimate |
| CORE_UTILIZATION, PLACE_DENSITY          | 25%, 0.60                                      | gives a die of 99.4 um square, which holds the platform's power ring and TopMetal stripes |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE       | 8, 100 um                                      | Liberty's fanout limit of 8 binds the clock tree too |
| MAKE_TRACKS (flow/tracks.tcl)            | 0.48 um in x, 0.42 um in y on Metal1 to Metal5 | the platform's tracks miss the cells' grid |
| FASTROUTE_TCL (flow/fastroute.tcl)       | layer adjustment 0.3                           | with these tracks, signoff's notes on closing report routing in a third of the time; it was not compared here |
| FILL_CELLS, PRE_DETAIL_ROUTE_TCL (flow/fill.tcl) | sg13g2_fill_1 and sg13g2_fill_2, placed before detailed routing | decap cells are left out, as signoff's notes on closing advise, and the router sees the fill |
| SYNTH_HDL_FRONTEND                       | slang                                          | the RTL is SystemVerilog |

## 3. Constraints

The SDC (flow/sequencer.sdc) holds the constraints in the following table.

| Item                       | Constraint                                                                 | Reason |
|----------------------------|----------------------------------------------------------------------------|--------|
| clk                        | period 156.25 us (6.4 kHz)                                                 | |
| en, bias_ok                | zero input delay on clk, set_max_delay of one clk period with -ignore_clock_latency, false path for hold | both clear every register asynchronously; on release only the first synchroniser stage sees its data change, because run stays low, and the clear must reach every register before run rises one period later |
| chop, run, rst_int, ready  | output delay of the period less 1 us (maximum) and 0 (minimum)             | clkgen's level shifters get them within 1 us of the rising clk edge, far ahead of the biquad's sample 78 us later |
| drivers and loads          | sg13g2_buf_4 on the inputs, 10 fF on the outputs                           | |
| derate                     | 0.95 early and 1.05 late, on cells and nets                                | the specification's 5% |

The period is set through a variable named clk_period, because ORFS reads ABC's clock period from that line of the SDC. The run.sh sessions set the derate again after reading the SDC.

## 4. Results

The figures below come from `signoff sim signoff/honpile.toml flow --corner typ_1p20V_27C --out build/signoff/flow`, run on 2026-12-24 at 16:36 UTC on commit 6724e3b. It printed setup_slack_ns = 999.048, hold_slack_ns = 0.127 and violations = 0, so the rows flow_setup, flow_hold and flow_violations are met. The following table gives each corner's worst paths.

| Corner | Setup slack (ns) | Worst setup path         | Hold slack (ns) | Worst hold path      |
|--------|------------------|--------------------------|-----------------|----------------------|
| slow   | 999.048          | sync[1] to the port run  | 0.302           | sync[0] to sync[1]   |
| fast   | 999.606          | sync[1] to the port run  | 0.127           | sync[0] to sync[1]   |

The setup slack is set by the 1 us output budget. The clear paths from en and bias_ok have 156248.969 ns of slack at slow against their bound of one period. The detailed router ended with 0 violations (26 after its first iteration), check_antennas found 0 net and 0 pin violations, and no slew, load or fanout limit was broken (sync[1] drives 8 pins, at its limit).

Synthesis gave 50 cells of 1038 um2, 13 of them sg13g2_dfrbpq_1. The routed block holds 61 cells at 29% utilisation, among them 3 sg13g2_buf_2 of the clock tree, 7 sg13g2_buf_1 at the ports and on the clear net and a tie cell, and 773 fill cells. The run took 49 s of wall time and 46.2 s of user and 14.3 s of system CPU time (GNU time around signoff sim, NUM_CORES unset, so 2).

## 5. Traps and caveats

The following table lists what was met while building the flow.

| Issue | Cause | Fix |
|-------|-------|-----|
| check_setup warned that en and bias_ok had no input delay | set_max_delay from a port times the path without one, but check_setup still flags the port | a zero input delay on clk, which the max delay overrides; the script now fails on any check_setup warning |
| The router's DRC count leaves some rules out | the detailed router skips the kit's LEF58_ENCLOSURE rules that have no cut class on Cont, Via1 to Via4, TopVia1 and TopVia2 (DRT-0349) | none yet; no KLayout DRC of the sequencer's GDS is run, since the flow stops at the routed database |
| The stock fill stage places nothing | fill.tcl has already filled every gap before detailed routing | none needed; 5_3_fillcell reports 0 fill instances |
