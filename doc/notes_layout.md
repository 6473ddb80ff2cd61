# Core layout notes

## 1. Floorplan

The drawn core is the single cell `core`, which holds the input modulator (xmod), the preamplifier (xpre), its CMFB (xcmfb) and the output demodulator (xdem). It is drawn by layout/core.tcl with the kit's Magic device generators (sg13g2::*_draw through magic::gencell_makecell) and a few procedures of its own for placement and wiring. The cell measures 247.7 um by 162.9 um (40,355 um2).

Every block is a row, or a pair of rows, of devices with its source and drain buses on one side and its gate buses on the other. Device terminals drop to the buses on Metal2, the buses run on Metal3, and every bus continues left to a channel of Metal4 trunks, one trunk a net, at the left edge of the cell. No two nets share a bus height, because a bus also crosses the rows to its left. The four clock trunks have a vss shield trunk on either side, which runs the full height of the channel and is tied to every vss bus it crosses. The two nets of each signal pair (inp and inn, ap and an, pp and pn, outp and outn) get trunks of the same length, and their buses start at the same x in the channel. The MIM capacitors use Metal5 and TopMetal1 and are fed on Metal4 from the buses below them. The blocks are placed from the bottom up as given in the table below.

| Band (bottom up) | Contents                                                   | Height  |
|------------------|------------------------------------------------------------|---------|
| 1                | Demodulator xdem                                           | 20.0 um |
| 2                | Load resistors RL1 and RL2, 16 rhigh segments of 216 um    | 36.9 um |
| 3                | NMOS sinks MS1 and MS2                                     | 10.6 um |
| 4                | NMOS cascodes MC3, MC4, steered sinks MS3, MS4, CMFB loads MD, MDA, and to their right the capacitors CB1, CB2, CG1, CG2 | 15.5 um |
| 5                | PMOS cascodes MC1, MC2, CMFB pair MA, MB and its tail MT   | 16.5 um |
| 6                | Input pair MI1 and MI2, two rows                           | 21.5 um |
| 7                | Tail MT of the preamplifier                                | 10.3 um |
| 8                | Modulator xmod                                             | 20.0 um |

A picture of the layout is kept in doc/core_layout.png, made by `$PYTHON_EXE layout/core_png.py build/layout/core.gds doc/core_layout.png`.

## 2. Matching

The device groups and the way each is matched are listed in the next table.

| Group                   | Layout                                                                                  | Matching |
|-------------------------|-----------------------------------------------------------------------------------------|----------|
| Input pair MI1, MI2     | 8 units of 12 fingers (5u/2u), rows ABBA over BAAB, one dummy finger at each row end     | Common centroid in both axes, dummies tied to cs on gate, source and drain |
| Tail MT                 | 4 units of 12 fingers in one row at the pitch of the pair, dummy fingers at the ends    | Same finger pitch and ends as the pair, dummies tied to vdda |
| Load resistors RL1, RL2 | 8 segments each in the order ABBA ABBA ABBA ABBA, bare GatPoly strip at each side       | Common centroid (both at segment 7.5), with the same joins on Metal1 and Metal2 |
| Capacitors              | One row CG1 CB1 CB2 CG2                                                                 | Mirrored about the centre of the row, equal tabs and drops |
| Sinks MS1, MS2          | 10 single fingers of 1u/40u in two rows, ABABA below and BABAB above, about shared source and drain buses | Checkerboard, with the upper row set 1 um right so that the drain drops of the two rows never share a track |
| MS3, MC3, MC4, MS4      | One row MS3 MC3 MC4 MS4                                                                 | Mirror symmetric about the middle |
| PMOS cascodes MC1, MC2  | 16 fingers each, side by side in their own wells                                        | Same orientation and stubs |
| Choppers xmod, xdem     | Switches in the order a to outa (ch), a to outb (chb), b to outa (chb), b to outb (ch), each between its two half-width dummies, the right two drawn as the left two mirrored. The phases run on buses between the NMOS and PMOS rows, and the signal buses lie in the order outa, ina, inb, outb, with vss (NMOS side) or vdda (PMOS side) between them and the phases | The a path mirrors the b path, every bus spans the whole row, and no signal bus faces a phase bus |

The input pair, the tail and the sinks are drawn as several parallel devices. LVS merges them, and it takes RL1 and RL2 (b = 7 in the schematic) as eight series segments of 216 um, so the schematic needs no change.

## 3. Wells and ties

The PMOS devices sit in five kinds of n-well, each tied by its own N+ strip to its source net: the input pair on cs, MC1 on da, MC2 on db, the CMFB pair on tc, and the tails and the chopper PMOS on vdda. Wells of different nets are at least 2.0 um apart (NW.b1 asks 1.8 um). Every NMOS row has a P+ substrate tie along it, and the resistor array has one below and one above, so every N+ area outside a well lies within 20 um of a tie (LU.b). The ties reach their buses on Metal2 stubs beside the devices.

## 4. Ports

Every port is labelled on its Metal4 trunk, at the trunk's upper end, in the top cell. The trunk positions are given below. The vss shields are at 4.2 um and 8.2 um.

| Port  | Trunk x (um) | Port  | Trunk x (um) | Port  | Trunk x (um) |
|-------|--------------|-------|--------------|-------|--------------|
| vdda  | 1.0          | ch_n  | 5.8          | vbnc  | 21.0         |
| vss   | 1.8          | chb   | 6.6          | vbn   | 21.8         |
| inp   | 2.6          | chb_n | 7.4          | vocm  | 22.6         |
| inn   | 3.4          | vbp   | 19.4         | outp  | 23.4         |
| ch    | 5.0          | vbpc  | 20.2         | outn  | 24.2         |

## 5. Build and checks

`make layout` runs Magic on layout/core.tcl (build/layout/core_magic.gds) and then layout/rhigh_layers.py, which copies pSD onto nSD and EXTBlock in the rhigh cells, because Magic writes rhigh without them. The result is build/layout/core.gds. The generators are called without guard rings, rhigh with bar 0 (CntB.h1) and vias 0, and cap_cmim without guard (guard 1 would turn it into a cap_rfcmim). The results below are from `signoff run signoff/core.toml` of 2026-12-24, 08:01 UTC, on that GDS.

| Check  | Result                                                                 |
|--------|------------------------------------------------------------------------|
| drc    | No violation in the kit's KLayout decks (density and antenna not run)  |
| lvs    | 70 devices and 15 ports match build/cells/core.spice                   |
| pex    | core.wiring_fF = 1839.5 fF (capacitance only)                          |
| spec   | core_noise met at the four corners (section 6)                         |
| faults | pair_quadrant_drain caught by lvs                                      |
| area   | core.area_um2 = 40,355                                                 |

The largest nets are vss (826 fF, counting every capacitor that touches it) and cs (285 fF). The coupling between the preamplifier outputs pp and pn is 53.6 fF and between its inputs ap and an 25.5 fF, since each pair runs on neighbouring buses and trunks.

The planted fault tests/faults/pair_quadrant_drain.patch gives the third unit of the upper pair row the gate of MI1 and the drain bus of MI2, so one quadrant of the pair has its drain on the wrong side. The faults check rebuilds the GDS with `make layout`, and LVS fails because the layout then has one PMOS more than the schematic after parallel devices are merged, and the nets of the pair no longer match.

## 6. Noise on the extracted core

The preamplifier input noise at 3.2 kHz (core_noise, at most 70 nV/rtHz) is given below for the extracted core, from the signoff run of section 5, and for the schematic, from `signoff sim signoff/core.toml core_noise --schematic` of the same date.

| Corner          | Extracted (nV/rtHz) | Schematic (nV/rtHz) |
|-----------------|---------------------|---------------------|
| typ_1p20V_27C   | 57.808              | 57.811              |
| slow_1p08V_0C   | 66.967              | 66.965              |
| slow_1p08V_70C  | 68.831              | 68.831              |
| fast_1p32V_70C  | 53.090              | 53.096              |

The wiring changes the noise by less than 0.01 nV/rtHz, so the margin of 1.2 nV/rtHz at slow_1p08V_70C is the schematic's own.

## 7. Clock coupling of the choppers

A chopper cancels its clock feedthrough only if every phase couples equally to the two nets of each pair that it switches. The first cut did not. The chb_n trunk ran beside the ap trunk for 38 um, and below the input pair it faced the pp trunk 4.8 um away with no trunk between them. The topmost NMOS bus of each chopper (outb, so an and outn) faced the ch bus, and the inn trunk lay next to the ch trunk. The layout now keeps the phases away from the signals, with a vss shield either side of the clock trunks and the vss and vdda buses of each chopper next to its phase buses, and it draws the two paths alike (sections 1 and 2).

The couplings of the phases to the signal nets, in fF, are given below from `signoff extract signoff/core.toml core` (2026-12-24) before and after the change.

| Net  | ch before | ch_n before | chb before | chb_n before | ch after | ch_n after | chb after | chb_n after |
|------|-----------|-------------|------------|--------------|----------|------------|-----------|-------------|
| ap   | 0.22      | 0.19        | 0.20       | 3.95         | 0.22     | 0.19       | 0.20      | 0.21        |
| an   | 0.71      | 0.21        | 0.21       | 0.23         | 0.22     | 0.20       | 0.20      | 0.22        |
| pp   | 0.24      | 0.20        | 0.21       | 1.10         | 0.22     | 0.20       | 0.20      | 0.22        |
| pn   | 0.31      | 0.20        | 0.20       | 0.22         | 0.23     | 0.20       | 0.20      | 0.22        |
| outp | 0.23      | 0.20        | 0.20       | 0.22         | 0.23     | 0.20       | 0.20      | 0.22        |
| outn | 0.56      | 0.21        | 0.21       | 0.23         | 0.23     | 0.20       | 0.20      | 0.22        |
| inp  | 0.25      | 0.19        | 0.20       | 0.21         | 0.22     | 0.20       | 0.20      | 0.21        |
| inn  | 0.79      | 0.22        | 0.22       | 0.22         | 0.21     | 0.19       | 0.20      | 0.21        |

The 0.19 to 0.23 fF that remain are the same on both nets of every pair within 0.01 fF. The couplings between the modulator's inputs and outputs are matched in pairs as well, as the next table shows.

| Coupling | Before (fF) | After (fF) |
|----------|-------------|------------|
| ap, inp  | 12.54       | 12.35      |
| an, inn  | 12.45       | 12.37      |
| ap, inn  | 2.55        | 2.36       |
| an, inp  | 2.32        | 2.37       |

The residual input offset of the offset bench with no mismatch (`signoff sim signoff/honpile.toml offset --corner CORNER --samples 0`, 2026-12-24) is given below. The first cut's runs are in build/signoff/offset_ext_ff0 and offset_ext_typ0, the new ones in offset_layoutfix_ff and offset_layoutfix_typ.

| Corner          | Schematic core (uV) | First cut (uV) | Symmetric wiring (uV) |
|-----------------|---------------------|----------------|-----------------------|
| fast_1p32V_70C  | 3.51                | 6.66           | 6.63                  |
| typ_1p20V_27C   | -                   | 2.01           | 1.99                  |

The symmetric wiring leaves the offset where it was, so the clock coupling of the wiring is not what raised it. Scratch runs of the same deck at fast_1p32V_70C confirm this. With every wiring capacitor taken out of the extracted core the offset is 6.64 uV, and with the drain and source areas taken from the model's own formula instead of the extraction it is 6.61 uV (switches only) and 6.65 uV (all other devices only). The same deck with the schematic core in its place gives 3.51 uV. The rise therefore comes from the devices as extracted and not from the wiring, and its cause is still open. The load resistors drawn as 16 rhigh segments, the MIM capacitors, and the split and dummy devices have not yet been tried one at a time.

The cause was found later (Chain integration notes, section 11): the kit's MOS subcircuit reads an extracted as = 0 as 'not given' and puts its schematic estimate in place of all four junction values, and Magic writes as = 0 on 28 of the core's devices, the dummies among them. The run above that took the areas from the model's formula therefore changed nothing on those devices. With every extracted area taken as it is, the core part at fast 70 C is -2.48 and -2.62 uV in samples 1 and 3, against -5.54 and -5.81 uV before.

## 8. Failures met

The following failures were met while the core was drawn and revised, each with its cause and fix.

| Failure | Cause | Fix |
|---------|-------|-----|
| No device placed in the core ("The box is in cell ..., not in the edit cell") | magic::gencell_makecell leaves its new cell as the edit cell | The script returns to the core after each new cell |
| LVS: one MIM unconnected, placed over the demodulator | Returning to the core with `select top cell` moves the box, and the capacitor's cell was first asked for after the box was set | Every cell is asked for before the box is set |
| LVS: segments of RL1 and RL2 shorted together at the joins | The rhigh generator puts Via1 and Metal2 on every contact by default (vias 1), so the Metal2 jumps touched the pads they passed | rhigh drawn with vias 0, Via1 only where a join lands |
| LVS: one rhigh more in the layout than in the schematic | Grounded dummy rhigh strips are parallel to each other and are not dropped as shorted dummies | Dummy strips of bare GatPoly |
| DRC M2.d at the free resistor ends | The Metal2 between the stacked Via1 and Via2 was 0.09 um2, under 0.144 um2 | 0.5 um square Metal2 pad |
| DRC M2.a at the row-end dummies | The Metal2 jog of the dummy gate left a 0.1 um notch where it turned | Both legs extended by half the wire width |
| LVS: xa and xb shorted after the sinks were split into a checkerboard | A drain drop of the lower row and one of the upper row, on the same track, overlapped between the two drain buses | Upper row set 1 um right |
| DRC M3.d at the right end of the sinks | The right tie stub landed beyond the end of the vss bus, so its Via2 stood alone on Metal3 | Sink buses lengthened past the stub |
| Phases coupled unequally to the two paths of each chopper (ap to chb_n 3.95 fF against 0.23 fF to an, section 7) | The clock trunks had signal trunks beside them, long gaps in the channel let a trunk see one 4.8 um away, and the outb bus of each chopper faced the ch bus | vss shield trunks either side of the clock trunks, vss and vdda buses next to the phase buses, the right half of each chopper mirrored, and equal trunk lengths and bus starts for both nets of a pair |
