# Drawn array

layout/dac_array.tcl draws dac_array in Magic, in batch, on the kit's technology. `make layout` runs it into build/layout/, which it empties first, and writes dac_array.mag with the generated device cells beside it, and dac_array.gds. The GDS is what signoff/dac_array.toml names as the layout. The script holds the placement of the units, a table of the switches, and a few loops that route them. It uses no router.

![dac_array](../dac_array_layout.png)

The picture is made by `python3 tools/layout_png.py build/layout/dac_array.gds doc/dac_array_layout.png --width 1100`.

## Floorplan

The capacitors fill a grid of 51 columns and 66 rows at a pitch of 3.6 um, on the right. The switches stand in seven rows along the left edge of the grid. Along the bottom edge of both runs a channel of Metal2 buses, one for each net, where every connection is made. The four lower rows send their risers (Metal4) down to this channel, and the three upper rows send theirs up to a second channel over the rows. Both channels are joined by Metal3 lines between the rows and the array, so that no riser ever crosses another. Every riser has a slot of its own on a 0.5 um grid, and each row is 1.3 times as wide as its devices, so that the risers of the rows above find slots over the devices below. The buses of the boosted reset gates gfa_r and gfb_r keep 1.5 um of space on each side in both channels, and their joins a free place on each side, because every femtofarad beside them lowers the level their boosters reach (see Failures met). Every port is labelled on its bus at the left end of the lower channel.

| region | contents |
|---|---|
| grid, 51 x 66 cells | 1007 bit units, Cd, 36 trim cells, C_FA and C_FB (1024 units each), a ring of dummies |
| above the grid | the T bus on TopMetal1 |
| below the grid | the fax bus (TopMetal1) and the fbx bus (TopMetal2) over grounded Metal4 |
| left of the grid | the T line down to the channel, the stacks of fax and fbx, the four series half units of the 0.25-unit trims |
| switch rows | the plate switches, trim switches, MTK, S_T, S_X and its dummy, the feedback switches and their rppd |

## Unit cell

Every unit is a 2 x 2 um MIM on a Metal5 plate of 3.2 x 3.2 um, with one Vmim in a 1.6 um contact area. The top plates of a column are joined by a TopMetal1 strip 1.64 um wide, the width rule of that layer, so the strip never overhangs the MIM (R7). Between two units the strip crosses the 0.6 um edges of both Metal5 plates, which every unit sees the same way, because the strip runs on over the ring.

The bottom plate goes down through Via4 and Via3 to its own Metal3 track under the column. Metal4 is a grounded plane over the T columns, the ring and the band of top-plate buses below the grid, with a hole of 0.8 um around the pad of each live unit, so the bottom nets meet T only through their own plates. The live units of C_FA and C_FB have no plane under them. Their bottom plates (fao and fbo) hang on out through the closed out-side switch, and a ground under them would load the buffer (see below). A T column has six tracks at a pitch of 0.45 um. The centre column has seven at 0.41 um, every other one on Metal2, so that tracks of one layer stay 0.82 um apart. Each track carries one bottom net down to its bus.

The half units (1.714 x 1.14 um, as the schematic's 1.14 x 1.714) lie with their long side across the strip.

## Placement

The columns run, from the centre out on each side, A A T B B T, and so on, which gives 17 T columns, 16 of C_FA (A) and 16 of C_FB (B), with a ring column at each edge. No A column touches a B column. This matters for the weights (see below).

Every cell of a T column and its point reflection about the centre of the grid carry the same net, so each bit has its centroid at the centre. The single cells pair up as b0 with bx, tm with tb_1 of the same trim bit, and tb6_2 with tb7_2, tb8_2 with tb9_2. The centre column holds the 64 units of bits 0 to 5 and Cd, between two A columns, so these units have the same neighbours as a unit of C_FA. Bits 6 to 9 and the spare cells are dealt over the other T columns in turn, each to the cell where it lags most behind its share, so every bit is spread over all rows and columns. Each of those columns carries at most six bottom nets.

## Dummies

The ring columns are shorted dummies. Their strip and their plates are on vss, joined through TopVia1 below the grid, so LVS drops them. The two ring rows, and the 44 spare cells of the T columns, keep their column's top plate over a bottom plate on vss, because a strip must run over them. They are in the schematic, written by tools/dac_array.py:

| instances | plates | count |
|---|---|---|
| CDT_0 to CDT_77 | t, vss | 78 (34 in the ring rows, 44 spare) |
| CDA_0 to CDA_31 | fax, vss | 32 |
| CDB_0 to CDB_31 | fbx, vss | 32 |

These dummies, and no estimated wire loads, are in the drawn view of the schematic, xschem/drawn/dac_array.sch, which `tools/dac_array.py --drawn` writes and LVS compares with the layout, because LVS refuses ideal elements. The whole-circuit and block benches of signoff/verdigris.toml still simulate xschem/dac_array.sch, with the estimated wire loads (CWT, CWX, CWO, CWB*), the four feedback plates' extracted capacitance lumped on vss (CWF*), and without the dummies, until the extracted array takes its place there (signoff/pending, dac_array_extraction).

## Switches

The devices come from Magic's generators (sg13_lv_nmos, sg13_lv_pmos, rppd), one cell for each size, without guard rings, with the gates joined on Metal1. Each row has a tap strip along its foot, and the PMOS rows sit in one n-well. The PMOS halves of the out-side feedback switches stand in the lower PMOS row, beside the small bits' reference PMOS, so that fao, fbo, out and their gates gfa_b and gfb_b stay in the lower channel; with them in the upper PMOS row, out ran beside fax in the upper channel and coupled 63 fF into C_FA's x-side plate alone, which would have made the two feedback capacitors differ (`signoff extract signoff/dac_array.toml dac_array` on that variant of the script, not kept). In every device the drain stripes rise on Metal2 to a drain bar and the source stripes fall to a source bar. The gate leaves on Metal1 to the left and climbs to a gate bar. A riser takes each bar to its bus. In the two rows whose sources are all on one supply (vss for the small NMOS, vdds for the inverter PMOS) the source bar runs the length of the row and joins the tap.

Bit 9's reference devices are drawn as two of bit 8's in parallel, so that one generated cell serves both bits. The switches of bits 0 to 5 and Cd sit in the lower rows, at their right ends, next to the array, so that their plates never reach the upper channel. Their buses keep 1.5 um of space on each side, and their risers, like those of t, x and fax, keep the slots beside them empty.

## Results

From the drawn and extracted array: area from `make layout`, DRC and LVS from `signoff run signoff/dac_array.toml --only drc,lvs -j 2`, and the capacitances from the netlist of `signoff extract signoff/dac_array.toml dac_array`:

| figure | value |
|---|---|
| area | 204,700 um2 (590 x 347 um), of which the grid with its buses is about 190 x 250 um |
| DRC, the kit's KLayout decks | no violation (density and antenna rules not run) |
| LVS | 3392 devices and 56 ports match |
| wiring capacitance that Magic extracts | 22,425 fF |
| fao, fbo to every net but their own capacitor's x-side plate | 1213 fF, 1096 fF (450 and 433 fF of it to vss, 466 and 447 fF to the bit plates beside them, 73 and 54 fF to out) |
| fax, fbx to every net but their own capacitor's out-side plate | 535 fF, 528 fF (286 and 269 fF of it to T) |
| boosted gates gt, gfa_r, gfb_r: wiring | 168, 110, 105 fF |
| `signoff extract signoff/dac_array.toml dac_array` | 9 s |
| extracted netlist | 361 kB, 11,016 lines: 3370 MIM units, 269 MOSFETs (fingers one by one), 2 rppd, 7370 wiring capacitors |

The weights of array_weights on the extracted array (`signoff sim signoff/dac_array.toml array_weights --corner tt,ss_cold,ff_hot`), without mismatch:

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| cu_ff | 6.638 | 7.236 | 6.040 |
| lower_cu | 64.021 | 63.750 | 64.039 |
| extra_weight_cu (row: 0.3 at most) | 0.021 | 0.250 | 0.039 |
| weight9_cu | 509.78 | 509.26 | 510.02 |
| trim_margin_cu | 2.83 | 0.49 | 1.53 |

The four MSBs read heavier than in the same configuration's run on the drawing with Metal4 under the feedback columns, bit 9 by 1.5 to 2.2 Cu (weight9_cu 507.5 to 507.8 there, trim_margin_cu 2.81 to 3.56), about 0.01 Cu for each fF that a bit's plate couples into fbo. Before the PMOS halves of the out-side feedback switches were drawn, weight9_cu read 509.75 to 510.60 and trim_margin_cu 0.46 to 1.80; their drain junctions put part of fbo on the n-well at vdds, which keeps back some of the charge described next. The testbench leaves both plates of C_FB floating, as the whole circuit does with the idle feedback capacitor in p2, when the plates step. A step then reaches fbo, crosses C_FB to fbx, and reaches T through the 269 fF between the TopMetal1 strips of fbx and T. With 1.74 pF from fbo to vss most of that charge used to stay on the plane. The trim of bit 9 now sits 0.49 Cu from the end of its range at ss_cold, against the 1 Cu that the array_trim_margin row asks of the schematic; this configuration holds no row on it.

At ss_cold the plates of bits 1 to 3, whose reference switches are 1 to 1.2 um wide, are still 8 to 18 mV short of vref at the end of their 12 ns window, while b0's plate, on the shortest wire, is 4 mV short (a rerun of the same deck at ss_cold with those plates saved). The testbench weighs the whole group against b0's step, so the group reads low. Their plates carry 70 to 200 fF of wiring (b0 70 fF, b3 133 fF, b5 203 fF), against the 5 to 11 fF that the switches were sized for (the estimated wire loads of the schematic). The same plates miss the plate-level budget on the extracted array. array_blk was run on it through a copy of the array's configuration with that testbench added (kept in build/ only, `signoff sim CONFIG array_blk --corner CORNER`):

| figure (limit) | schematic, tt | extracted, tt | extracted, ss_cold |
|---|---|---|---|
| plate_error_max_mv (0.2) | 0.0062 | 0.42 (b6, end of p1e) | 9.98 (b6, end of p1e) |
| step_residue_max_pct (1) | 0.090 | 2.12 | 5.74 |
| trim_error_max_mv | 0.0011 | 0.70 | 42.1 |

At ss_cold b3 is 8.0 mV and b2 6.3 mV off at the end of p1e, and every plate is within 0.2 mV at the end of p3. The reference switches were sized against the estimated wire loads, and the drawn wiring asks for them to be sized again (or for a longer p1e).

## Planted fault

tests/faults/layout_b0_beside_t.patch moves the bus of bit 0's bottom plate in the channel from among the trim plates to the place beside the bus of T, a slip in the order of one list that DRC and LVS both pass. signoff/dac_array.toml holds it as a [[fault]] that the extra_weight row must catch. In the clean-clone CI runs of 50f8465 and 3236ce7 the row caught it at every corner, with 0.441 to 0.537 Cu against 0.3 (the unbroken array gives 0.021 to 0.250 Cu in the same run, SIGNOFF PASS).

## Weights and the floating C_FB

array_weights measures Cu from C_FA while C_FB floats, with both of its plates open. Any capacitance from a net that steps to a plate of C_FB, and from there to T, x or fax, adds to the charge that the testbench counts. The first drawn array put A and B columns side by side, and the 2 x 2 um Metal5 plates of C_FA coupled 550 fF into the plates of C_FB. That made Cu read 1.6 % high and bits 0 to 5 together 1.73 Cu low. With no A column beside a B column the coupling fell to about 1 fF.

The weights can be predicted from the extracted netlist alone, by solving the floating nodes (the plates of C_FB and the four series nodes tm6 to tm9) for a step on each net. At tt that prediction agreed with the testbench within 0.15 Cu for every bit, so each layout change was judged that way before the testbench was run. It leaves out settling, which is what remains at ss_cold.

## Failures met

- Bit 9's reference devices came out at 64 um against 77 um in LVS. Tcl's `expr` divides two integers as integers, so 77/16 gave a finger of 4 um. The finger width is now computed in floating point.
- Magic's GDS output reported "no room for contacts" on a via. Snapping each corner of a 0.2 um via to the 5 nm grid on its own could leave it 0.195 um wide. Centres are snapped first, then half the size is added.
- Magic writes no EXTBlock (111/0) for its generated rppd, so LVS saw no resistor. The rppd cell now carries a MASKHINTS_EXTBLOCK property over its body, which Magic writes to 111/0. The saved .mag keeps the property's name but not its rectangle, so a GDS written again from the .mag lacks EXTBlock once more. The configuration therefore names the GDS that the script writes.
- The first placement of risers ran out of slots, because the rows above took every slot over the devices below. The rows are now split between two channels, the rows of one source supply share one source bar, and each row is 1.3 times as wide as its devices need.
- When the rows were spread less widely, the rppd's source bar reached over the out bar of the next device, and gfa_o and gfb_o shorted to out in LVS. The rppd now has a footprint of 28 um.
- KLayout's deck found small Metal1 on the drain and source contacts (M1.d), Via1 too close to the edge of the gate lead (V1.c, V1.c1), and at the series half units TopMetal1 narrower than 1.64 um and too little TopMetal1 around TopVia1. Each contact now gets 0.45 um more Metal1, the gate via a pad, and the half units a wider TopMetal1 pad.
- With A and B columns side by side the extra weight read 1.73 Cu at tt (see above).
- The plates of the 1 um switches (bits 0 to 2, Cd) carried up to 380 fF of wiring at first, from long buses in both channels beside buses that step. bx was at the middle of the array, b0 beside it, and the testbench, which takes b0's step for all of bits 0 to 5, read the group 0.97 Cu low at tt. The small bits now stay in the lower channel, their buses keep 1.5 um of space, their risers keep the slots beside them free, and b0 sits at the bottom of the centre column, which brought its plate to about 70 fF.
- b1 had sat in a T column next to a B column and next to tm6, and coupled 0.18 Cu into T through the floating plates. The centre column now holds all of bits 0 to 5.
- Once the switches of the small bits had moved, bit 7 weighed 4.4 Cu too much at tt. A riser of br7 ran beside a riser of x for about 60 um and coupled 16 fF into x, and br7 swings by vdds while bit 7 is weighed. The risers of t, x and fax now keep the slots beside them empty, which left 1.7 fF.
- The first full run of the array's configuration could not judge the row. dac_decap, which the testbench needs, was listed as a cell without a layout, so the row was not measured, and the row gave no reason for a deck that never uses {vdd}. dac_decap now comes in through the configuration's SPICE includes, and the row says why vdd is unused.
- The out-side plates of the feedback capacitors sat over the grounded Metal4 like every other bottom plate, which put 1.76 pF of fao and 1.74 pF of fbo on vss. Through the closed out-side switch that loaded out, and the buffer's hold loop fell to 39.5 to 45.9 degrees. The plane now stops at the edges of each pair of A or B columns (a plane on the plate's own net, with a gap to the ground around it, left 1.67 pF in the same kind of extraction, `signoff extract signoff/dac_array.toml dac_array` on a variant of the script that was not kept, because the Metal4 then sees the substrate and the ground across the gap), and the buses and joins of fao and fbo keep 0.5 um more space from vref, br0, gfb_r and T. That left about 1.1 pF on each plate.
- The PMOS halves of the out-side feedback switches first had their 10 kohm rppd in the array. In the row of the out-side NMOS it widened every row, and the array, by 12 %; in the row of the small vss switches, whose source bar is vss, LVS found the rppd's far end and the PMOS gate on vss; and with PMOS and rppd in the upper rows, out ran beside fax (see Switches). The rppd now sits in dac_refdriver and the PMOS in the lower PMOS row, which left the area within 0.3 % of what it was (`make layout` and `signoff run signoff/dac_array.toml --only drc,lvs` on each variant of the script, not kept).
- With the PMOS halves of the out-side feedback switches drawn, the ripple's own spur on the whole circuit with the extracted array at tt was -35.88 dBc over the hold and -37.07 dBc in the continuous output, against -46 (`signoff sim signoff/dac_array.toml sine_drawn --corner tt`; SFDR of the held values without ripple 31.25 dB). The buses of their gates gfa_b and gfb_b ran beside those of the reset gates gfa_r and gfb_r in the lower channel, and in the upper one gfa_r ran between fax and vref and gfb_r between fbx and fbo: 244 and 238 fF of wiring on boosted gates whose boosters were sized for 60 fF. In a 20-period copy of the sine_drawn deck with code 0 held and the ripple on (ngspice on the extracted netlist, and on copies of it with capacitors taken out; the decks were not kept), gfa_r rose only to 1.24 to 1.27 V, C_FA's reset left 4 to 12 mV across it at the end of p1 where C_FB's left 0.06 mV (gfb_r at 1.36 V), and code 0 read 6.6 mV apart in alternate periods. Taking out the 88 fF between the gate buses and the reset gates (39 fF gfa_b to gfa_r, 43 fF gfb_b to gfb_r, 5 fF gfb_b to gfa_r) brought that to 0.48 mV, taking out every wiring capacitor of gfa_r and gfb_r to 0.15 mV, and setting the drain and source areas and perimeters of the PMOS halves to zero left it at 6.59 mV, so their junctions on fao and fbo were not the cause. The first attempt gave the reset-gate buses 1.5 um of space in the lower channel only: 200 and 147 fF, gfa_r at 1.29 to 1.33 V, C_FA's reset still up to 3.8 mV short at codes 1023 and 768 (a quiet copy of the same deck stepping through codes 0, 512, 1023 and 768), and psr_drawn -50.13 dBc, psr_drawn_continuous -51.21 dBc, the held value -48.29 dBc, power 2.368 mW. The second, kept, gives them the same space in the upper channel and a free place beside their joins: 110 and 105 fF, both gates at 1.42 to 1.47 V, every reset within 0.24 mV, and psr_drawn -49.46 dBc, psr_drawn_continuous -50.03 dBc, the held value -51.23 dBc, SFDR of the held values 38.77 dB, power 2.355 mW (the same bench). The area grew by 2 %. With code 0 or code 1023 held and no ripple, consecutive periods now lie 1.1 to 1.4 mV apart once settled (the drawing before the PMOS halves, dc0bb5a, gives 1.0 to 1.2 mV at code 0 in the same deck on its own netlist), and the two ends move apart from the middle in opposite periods, as a gain difference of about 0.4 % between the two feedback capacitors would make them. Scaling the 340 fF of wiring between fbx and fbo down to the 283 fF between fax and fao in a copy of the netlist left it at 1.2 mV, and its cause was not found.

## Switches sized for the drawn wiring, and the extraction in the whole circuit (not kept)

On the extraction the bottom plates settle too slowly, so the switches were sized again for the drawn loads and the layout redrawn to match (kept on the branch work/ext, merged into main and taken out again): 4.8 um NMOS and 4.8 to 14.4 um PMOS to vref on bits 0 to 5 and Cd, 19.25 to 77 um on bits 6 to 9, 10 um trim switches, the bottom-net tracks alternating between Metal2 and Metal3, and the schematic carrying each plate's extracted wiring (72 fF on b0 to 2.7 pF on b9) as a lumped load. DRC stayed clean and LVS matched, and on the extracted array plate_error_max_mv came to 0.059, 0.52 and 0.17 mV at tt, ss_cold and ff_hot (`signoff sim signoff/verdigris.toml array_blk --corner CORNER` with the layout key). At ss_cold vref itself is still recovering through its 50 ohm at the end of p1e, and smaller vref decoupling in copies of the build gave 0.30 mV (10 pF), 0.22 mV (5 pF) and 0.16 mV (none) against the 0.2 mV of plate_levels; the plan asks for 20 pF or more.

In the whole circuit these changes did not convert (`signoff sim signoff/verdigris.toml convert --corner CORNER`):

| netlist | tt | ss_cold | ff_hot |
|---|---|---|---|
| extracted array, `.option klu` in the deck | stopped at 1.39 us (timestep too small) | 410.8 LSB, alternate periods apart by up to 0.25 V | 46.9 LSB, code 1023 at 0.937 V |
| schematic with the new switches and the drawn wiring lumped | stopped at 1.97 us (timestep too small) | 2.08 LSB | not finished before the CI run |
| schematic as kept (for comparison) | 1.03 LSB | 1.16 LSB | 1.07 LSB |

On the extracted array at ss_cold the held level alternates from one period to the next, which points at one of the two feedback capacitors, but its cause was not found in the time. The array as drawn now, with the PMOS halves of the out-side feedback switches and the reset-gate buses spaced, gives max_error_lsb 70.5 at tt and 81.0 at ss_cold, code 1023 at 0.872 and 0.823 V and code 0 at 0.306 and 0.311 V (`signoff sim CONFIG convert --corner tt,ss_cold` through a copy of signoff/verdigris.toml with the layout key); ff_hot was not run. The switches and the benches therefore stay as sized before (the sections above the failures list), and signoff/pending keeps dac_array_extraction open.

What the extraction costs was measured on the same netlist. It adds 3370 MIM units, 7146 wiring capacitors and the fingers of 292 MOSFETs one by one to the whole circuit, against the 150 MOSFETs and 18 lumped wire loads of the schematic. The convert deck's run folder at tt (from `signoff sim signoff/verdigris.toml convert --corner tt`, stopped once it had started, and the same with a copy of the configuration without the layout key) was copied and run with ngspice for 100 ns, two periods, with `rusage all`, one run at a time on a machine shared with other runs:

| figure | schematic | extracted | schematic, KLU | extracted, KLU |
|---|---|---|---|---|
| circuit equations | 6005 | 6707 | 6005 | 6707 |
| total analysis time (s) | 57.1 | 133.0 | 57.3 | 76.9 |
| accepted time points | 1198 | 1180 | 1198 | 1180 |
| rejected time points | 114 | 96 | 114 | 96 |
| iterations | 4475 | 4465 | 4942 | 4681 |
| matrix load time (s) | 45.6 | 69.1 | 47.9 | 56.9 |
| matrix factor time (s) | 6.4 | 50.5 | 4.2 | 11.9 |

With ngspice's default sparse solver the extracted array costs 2.3 times the schematic, 66 CPU-s a period against 29, and most of the difference is in factoring the matrix, which the wiring capacitors fill in. With `.option klu` in the deck the extracted run takes 77 s, 1.34 times the schematic, and the schematic run does not change. The numbers of time points and iterations hardly move.
