# Drawn array

layout/dac_array.tcl draws dac_array in Magic, in batch, on the kit's technology. `make layout` runs it into build/layout/, which it empties first, and writes dac_array.mag with the generated device cells beside it, and dac_array.gds. The GDS is what signoff/dac_array.toml names as the layout. The script holds the placement of the units, a table of the switches, and a few loops that route them. It uses no router.

![dac_array](../dac_array_layout.png)

The picture is made by `python3 tools/layout_png.py build/layout/dac_array.gds doc/dac_array_layout.png --width 1100`.

## Floorplan

The capacitors fill a grid of 51 columns and 66 rows at a pitch of 3.6 um, on the right. The switches stand in seven rows along the left edge of the grid. Along the bottom edge of both runs a channel of Metal2 buses, one for each net, where every connection is made. The four lower rows send their risers (Metal4) down to this channel, and the three upper rows send theirs up to a second channel over the rows. Both channels are joined by Metal3 lines between the rows and the array, so that no riser ever crosses another. Every riser has a slot of its own on a 0.5 um grid, and each row is 1.3 times as wide as its devices, so that the risers of the rows above find slots over the devices below. Every port is labelled on its bus at the left end of the lower channel.

| region | contents |
|---|---|
| grid, 51 x 66 cells | 1007 bit units, Cd, 36 trim cells, C_FA and C_FB (1024 units each), a ring of dummies |
| above the grid | the T bus on TopMetal1 |
| below the grid | the fax bus (TopMetal1) and the fbx bus (TopMetal2) over grounded Metal4 |
| left of the grid | the T line down to the channel, the stacks of fax and fbx, the four series half units of the 0.25-unit trims |
| switch rows | the plate switches, trim switches, MTK, S_T, S_X and its dummy, the feedback switches and their rppd |

## Unit cell

Every unit is a 2 x 2 um MIM on a Metal5 plate of 3.2 x 3.2 um, with one Vmim in a 1.6 um contact area. The top plates of a column are joined by a TopMetal1 strip 1.64 um wide, the width rule of that layer, so the strip never overhangs the MIM (R7). Between two units the strip crosses the 0.6 um edges of both Metal5 plates, which every unit sees the same way, because the strip runs on over the ring.

The bottom plate goes down through Via4 and Via3 to its own Metal3 track under the column. Metal4 is a grounded plane over the whole grid and the band of top-plate buses below it, with a hole of 0.8 um around the pad of each live unit, so the bottom nets meet T only through their own plates. A T column has six tracks at a pitch of 0.45 um, and the centre column seven at 0.41 um. Every other track runs on Metal2, so that tracks of one layer stay 0.9 um apart (0.82 um in the centre column). Each track carries one bottom net down to its bus.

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

These dummies, and no estimated wire loads, are in the drawn view of the schematic, xschem/drawn/dac_array.sch, which `tools/dac_array.py --drawn` writes and LVS compares with the layout, because LVS refuses ideal elements. The whole-circuit and block benches of signoff/verdigris.toml simulate the extraction, and LVS there compares the layout with the drawn view as well, through the schematic key of the array's [[cell]] entry. xschem/dac_array.sch, without the dummies and with wire loads (the extracted ones on the bottom plates CWB*, estimates in CWT, CWX, CWO and CWF*), is what `signoff sim --schematic` runs.

## Switches

The devices come from Magic's generators (sg13_lv_nmos, sg13_lv_pmos, rppd), one cell for each size, without guard rings, with the gates joined on Metal1. Each row has a tap strip along its foot, and the PMOS rows sit in one n-well. In every device the drain stripes rise on Metal2 to a drain bar and the source stripes fall to a source bar. The gate leaves on Metal1 to the left and climbs to a gate bar. A riser takes each bar to its bus. In the two rows whose sources are all on one supply (vss for the small NMOS, vdds for the inverter PMOS) the source bar runs the length of the row and joins the tap.

A reference device of more than eight fingers is drawn as parts of eight in parallel, so that bit 9's two devices and bit 8's PMOS share one generated cell. The sizes of every bit are in the note on the array switches (section "Bottom-plate switches"). The switches of bits 0 to 5 and Cd sit in the lower rows, at their right ends, next to the array, so that their plates never reach the upper channel. Their buses keep 1.5 um of space on each side, and their risers, like those of t, x and fax, keep the slots beside them empty.

## Results

From the drawn and extracted array, `signoff run signoff/dac_array.toml -j 2` (SIGNOFF PASS, about 10.5 minutes on two cores):

| figure | value |
|---|---|
| area | 204,180 um2 (602 x 339 um), of which the grid with its buses is about 190 x 250 um |
| DRC, the kit's KLayout decks | no violation (density and antenna rules not run) |
| LVS | 3390 devices and 54 ports match |
| wiring capacitance that Magic extracts | 24,148 fF |
| `signoff extract signoff/dac_array.toml dac_array` | 10 s |
| extracted netlist | 357 kB, 10,815 lines: 3370 MIM units, 292 MOSFETs (fingers one by one), 2 rppd, 7146 wiring capacitors |

The weights of array_weights on the extracted array, from the same run, without mismatch:

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| cu_ff | 6.630 | 7.228 | 6.032 |
| lower_cu | 64.044 | 63.863 | 64.066 |
| extra_weight_cu (row: 0.3 at most) | 0.044 | 0.137 | 0.066 |
| weight9_cu | 507.51 | 507.28 | 507.43 |
| trim_margin_cu | 2.53 | 3.14 | 2.39 |

At tt bit 7 weighs 122.96 units and needs a trim of 5.13 units, and bit 9 one of 5.22, against the 4 units of the schematic. The margin left is still 2.4 units or more. `signoff sim signoff/verdigris.toml array_weights --corner CORNER --samples 0`, through the main configuration, gives the same figures.

With mismatch, `signoff sim -j 1 signoff/verdigris.toml array_weights --corner tt --samples 10`, over the ten samples of the extracted array:

| figure | tt |
|---|---|
| trim6_cu to trim9_cu | 3.64 to 5.26 |
| trim_margin_cu, smallest (row: 1 at least) | 2.49 |
| extra_weight_cu, largest (row: 0.3 at most) | 0.074 |

## Plate settling

The first extraction left the bottom plates far from their levels at the end of p1e, because their switches had been sized for the schematic's estimated wire loads of 5 to 11 fF a plate. array_blk gave plate_error_max_mv 0.42 mV at tt and 9.98 mV at ss_cold (b6 at the end of p1e, b3 8.0, b2 6.3, bx 2.6 and b0 1.8 mV), against 0.2 mV. The plates of bits 0 to 5 carried 70 to 203 fF, and those of bits 6 to 9 1.7 to 3.2 pF, much of it coupling between the tracks of the big bits.

The tracks now alternate between Metal2 and Metal3 (section "Unit cell"), and the switches were sized again (the note "Array switches", section "Bottom-plate switches"). The sizes were chosen on copies of the extracted netlist with the switches replaced, run with ngspice on the first three periods of array_blk at ss_cold (kept in build/ only). The worst plate of each trial:

| trial | worst plate at ss_cold (mV) |
|---|---|
| first layout, first switches (the whole testbench) | 9.98 (b6) |
| tracks on two layers, first switches | 8.11 (b3) |
| and bits 0 to 4 and Cd at bit 5's switch, b5 with a 9.6 um PMOS, b6 at 19.25 um, trims at 10 um | 1.86 (b7) |
| and the PMOS of bits 5 to 8 at 14.4, 38.5, 57.75 and 77 um | 0.58 (b7) |
| and besides the NMOS of bits 6 to 8 at 28.8, 38.5 and 57.75 um | 0.30 (b6) |

The drawn array has the sizes of the fourth trial, with b4's PMOS at 9.6 um as well. From the extracted array, `signoff sim signoff/verdigris.toml array_blk --corner CORNER`:

| figure (limit) | tt | ss_cold | ff_hot |
|---|---|---|---|
| plate_error_max_mv (0.2 mV) | 0.059 | 0.52 (missed) | 0.17 |
| worst plate, at the end of p1e | b7 | b7 | b6 |
| step_residue_max_pct | 0.64 | 3.12 | 0.38 |
| trim_error_max_mv | 0.029 | 0.39 | 0.013 |

Every plate is within 0.13 mV of its level at the end of p3 at every corner. At ss_cold the plates of bits 0 to 3 and Cd are 0.09 to 0.13 mV off at the end of p1e, b4 0.21, b5 0.15, b6 to b8 0.37 to 0.52, and b9, which falls in p1 for codes 0 and 511, 0.21 mV off vss. At ff_hot every plate resting on vss sits about 0.08 mV above it, the off current of its reference switch through its vss switch, as in the schematic.

At ss_cold the limit is vref rather than any one switch. Fed through the testbench's 50 ohm into dac_decap, vref is still 0.7 to 0.9 mV below 0.6 V at the end of p1e in period 2 (code 511), recovering with a time constant of about 2.2 ns, and it did so in every trial above, whatever the switches. Every plate lags vref by about its own time constant times vref's slope, so even the fastest plates (bits 0 to 3, 4.8 um on 80 to 200 fF) read about 0.1 mV, and bits 6 to 8, with 1.2 to 2 pF of wiring on their units, read 0.3 to 0.5 mV. Closing the row at ss_cold needs much shorter bottom-plate wiring for the big bits (their switches along a second edge of the array, nearer their columns, or fewer columns a bit), or a stiffer vref. The switches still stand along one edge: moving them to a second edge would redo the rows, the channels and the riser slots, which did not fit in this round.

The step residue, a plate that falls through its vss switch in p2 against its 0.6 V step when p3 starts, is 3.1 % at ss_cold against the 1 % of the settling timeline. It is no row, and the vss switches were not sized again.

The schematic, with the same switches and each plate's extracted wiring lumped to vss as its wire load, gives plate_error_max_mv 0.66 mV at ss_cold (b7), step_residue_max_pct 2.80 and trim_error_max_mv 0.055 (`signoff sim CONFIG array_blk --corner ss_cold`, with a copy of signoff/verdigris.toml without the layout key, kept in build/ only). Plate by plate it is 1.1 to 2.1 times the extraction at the end of p1e (b0 0.10, b3 0.22, b6 0.49, b9 0.44 mV), because a lumped load also counts the coupling between plates that move together. Its trims are closer to their plates, because the schematic's trim nets carry no wiring.

## Cost in a whole-circuit run

The extraction adds 3370 MIM units, 7146 wiring capacitors and the fingers of 292 MOSFETs one by one to the whole circuit, against the 150 MOSFETs and 18 lumped wire loads of the schematic. The convert deck's run folder at tt (from `signoff sim signoff/verdigris.toml convert --corner tt`, stopped once it had started, and the same with a copy of the configuration without the layout key) was copied and run with ngspice for 100 ns, two periods, with `rusage all`, one run at a time on a machine shared with other runs:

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

## Planted fault

tests/faults/layout_b0_beside_t.patch moves the bus of bit 0's bottom plate in the channel from among the trim plates to the place beside the bus of T, a slip in the order of one list that DRC and LVS both pass. signoff/dac_array.toml holds it as a [[fault]] that the extra_weight row must catch. In `signoff run signoff/dac_array.toml -j 2` the row caught it at tt (0.459 Cu) and ff_hot (0.522 Cu) against 0.3, and the fault check passed. At ss_cold the faulted array read 0.255 Cu, because there the unbroken group is 0.137 Cu light and the fault adds weight.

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
- On the first extraction the bottom plates of bits 0 to 6 and Cd settled too slowly for the plate-level budget (array_blk plate_error_max_mv 9.98 mV at ss_cold, b6 at the end of p1e). Their switches had been sized for the 5 to 11 fF of the schematic's estimated wire loads, and the drawn plates carry 70 to 210 fF (bits 0 to 5, Cd) and 1.74 pF (bit 6). The switches were sized again on the drawn loads (see "Plate settling" above).
- The bottom-net tracks of a T column ran side by side on Metal3, 0.25 um apart, over up to 240 um, and coupled the big bits into each other (b6 to b7 558 fF, b8 to b9 827 fF). Every other track now runs on Metal2, which brought the wiring of b6 from 1738 to 1153 fF, of b8 from 2587 to 1946 fF and of b9 from 3159 to 2706 fF.
- The trim capacitors at code 16 trailed their plates by 42 mV at the end of p1e at ss_cold, through 2 um switches into trim nets of about 250 fF. The switches are now 10 um, and the trims are within 0.39 mV.
