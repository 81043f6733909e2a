# Crossed corners

The locked corners pair slow transistors with cold, low supply and slow passives, and fast transistors with hot, high supply and fast passives. The block benches were also run once at the crossings that the specification's ranges allow, outside CI, with `make crossed` (tools/crossed.py writes build/crossed/crossed.toml from signoff/verdigris.toml with these corners and runs `signoff sim` on each block bench). Every figure is from the schematic of the blocks in the netlist today, which are the first blocks (doc/notes/rebuilt_blocks.md).

| corner | process | supply | temperature | passives |
|---|---|---|---|---|
| ss_cold_hv | ss | 1.32 V | -40 C | wcs |
| ff_hot_lv | ff | 1.08 V | 105 C | bcs |
| ss_cold_bcs | ss | 1.08 V | -40 C | bcs |
| ff_hot_wcs | ff | 1.32 V | 105 C | wcs |
| sf | sf | 1.2 V | 27 C | typical |
| fs | fs | 1.2 V | 27 C | typical |

| figure | bench | ss_cold_hv | ff_hot_lv | ss_cold_bcs | ff_hot_wcs | sf | fs |
|---|---|---|---|---|---|---|---|
| pm_deg (row: 60 at least) | stab | 69.9 | 67.0 | 63.3 | 74.7 | 66.7 | 66.6 |
| start_ratio (row: 0.95 to 1.05) | startup | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 |
| settling to 0.6 mV, rise / fall (ns) | buffer_step | 19.7 / 19.8 | 12.9 / 12.7 | 15.1 / 18.1 | 18.5 / 18.3 | 18.0 / 18.5 | 17.9 / 18.3 |
| slew, rise / fall (V/us) | buffer_step | 63 / 63 | 110 / 104 | 83 / 83 | 85 / 77 | 89 / 88 | 92 / 89 |
| decision errors / time (ns) | comparator_blk | 0 / 1.22 | 0 / 1.44 | 0 / 2.20 | 0 / 1.11 | 0 / 1.31 | 0 / 1.31 |
| smallest / largest gap (ns), row 0.3 to 1 | clockgen_blk | 0.49 / 0.52 | 0.49 / 0.51 | 0.79 / 0.81 | 0.37 / 0.40 | 0.50 / 0.51 | 0.51 / 0.53 |
| p2 width (ns) | clockgen_blk | 2.49 | 2.29 | 1.85 | 3.58 | 2.18 | 2.51 |
| shortest p3 (ns) | clockgen_blk | 20.05 | 20.36 | 20.04 | 19.27 | 20.40 | 20.06 |
| level and gate errors | refdriver_blk | 0 and 0 | 0 and 0 | 0 and 0 | 0 and 0 | 0 and 0 | 0 and 0 |
| boosted level, lowest (V) | refdriver_blk | 1.71 | 1.46 | 1.45 | 1.71 | 1.58 | 1.58 |
| break-before-make gap at 10 % of vdds (ns) | refdriver_blk | 0.58 | -0.15 | 1.15 | -0.28 | 0.28 | 0.51 |

Every row that these benches feed holds at every crossing. Three budgets of the first blocks miss, none of which is a new kind of miss. The p2 timer gives 1.85 ns with slow transistors and fast passives and 3.58 ns the other way round, against 2 to 3 ns, because its RC and its detector's delay no longer move together. The bottom-plate break-before-make gap goes negative with fast transistors at either supply, as it does at ff_hot. Slew at ss_cold_hv is 63 V/us, the same shortfall as at ss_cold. The rebuilt clock generator times its phases from the clk rise on rsil and MIM timers, and the rebuilt buffer and drivers change the other two figures, so these runs must be made again on the rebuilt blocks (signoff/pending, crossed_corners).

The whole-circuit benches were not run at the crossings.

## The rebuilt blocks

The block benches ran again at the crossings on the rebuilt blocks, with `make crossed` (tools/crossed.py) on the netlist of the whole-circuit runs. dac_clockgen was run in the tree of a later driver cut (the merge cd1247d), whose clock generator is the same cell as the one in the netlist.

| figure | bench | ss_cold_hv | ff_hot_lv | ss_cold_bcs | ff_hot_wcs | sf | fs |
|---|---|---|---|---|---|---|---|
| p1 / p2 / p3 width (ns) | clockgen_blk | 16.31 / 4.99 / 18.87 | 16.14 / 5.08 / 18.81 | 11.62 / 3.60 / 12.67 | 23.99 / none / none | 15.47 / 4.76 / 17.90 | 17.73 / 5.55 / 20.66 |
| p3 start / end after the clk rise (ns) | clockgen_blk | 22.68 / 41.56 | 22.54 / 41.35 | 17.49 / 30.16 | no p3 | 21.60 / 39.50 | 24.71 / 45.37 |
| smallest / largest gap (ns), rows 0.3 and 1 | clockgen_blk | 0.51 / 0.51 | 0.46 / 0.48 | 0.76 / 0.92 | not measured | 0.48 / 0.52 | 0.53 / 0.53 |
| level and gate errors | refdriver_blk | 0 and 0 | 0 and 0 | 0 and 11 | not measured | 0 and 0 | 0 and 0 |
| hand-over skew (ps), row 50 | refdriver_blk | 150 | 252 | not meaningful | not measured | 179 | 229 |
| break-before-make gap at 10 % of vdds (ns) | refdriver_blk | 0.86 | 0.50 | negative | not measured | 0.76 | 0.59 |
| pm_deg, the worst configuration (row 60) | stab | 65.3 | operating point not found | 53.0 (hold) | 71.1 | 61.9 | 61.1 |
| start_ratio (row 0.95 to 1.05) | startup | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 |
| t_transfer_ns, worse direction (row 17) | buffer_step | 15.98 | 10.73 | 13.18 | 15.97 | 15.17 | 14.62 |
| plate_error_max_mv (row 0.2) | array_blk | 0.0067 | 0.104 | 0.013 | 0.088 | 0.0060 | 0.0065 |
| decision errors / time (ns) | comparator_blk | 0 / 1.22 | 0 / 1.44 | 0 / 2.20 | 0 / 1.11 | 0 / 1.31 | 0 / 1.31 |

The clock generator's rows are from its timers before their MIMs were cut to a third (2, 1 and 2 pF on 710, 495 and 900 um of rsil). With the present timers (0.67, 0.33 and 0.67 pF on 1894, 1271 and 2351 um), `python3 tools/crossed.py --benches clockgen_blk` on a copy of the build gave p1 / p2 / p3 widths of 16.14 / 4.93 / 18.70, 16.28 / 5.16 / 19.11, 11.69 / 3.65 / 12.85, 23.99 / none / none, 15.44 / 4.77 / 17.94 and 17.69 / 5.56 / 20.68 ns in the same order of corners, within 0.3 ns of the row above; the other benches were not run again at the crossings.

The clock generator stops working where transistors and passives cross. Its timers are rsil into MIM, and over the locked corners their product holds within a few percent because the passive corner and the temperature pull against each other there (doc/notes/drivers.md). Fast and hot transistors on slow passives have both pulling the same way: the p1 timer runs 24 ns, and p2 and p3 never come within the period. Slow and cold transistors on fast passives shorten every phase by a third, and p3 lasts 12.7 ns, short of the 17 ns a transfer needs. Supply and temperature alone (ss_cold_hv, ff_hot_lv) and the skewed transistors (sf, fs) keep the timeline. A timer that holds over these crossings must not rest on the product of a resistor and a capacitor of the kit, for example one that counts a faster clock or is trimmed against the clk period. This is not built yet and stands in signoff/pending (crossed_corners).

dac_refdriver follows its clock generator: with the short phases of ss_cold_bcs eleven of its gates are wrong, and at ff_hot_wcs its measures find no p3 at all. Where the phases hold, its levels and gates are right, and the hand-over skew misses its row as it does at the locked corners. The buffer misses too: with slow, cold transistors on fast passives its hold loop has 53.0 degrees against 60, and fast, hot transistors at 1.08 V give stab no operating point (gmin and source stepping fail), so its margins there are not known. Start-up, the transfer time, the plate levels and the comparator hold at every crossing. The whole-circuit benches were not run at the crossings.
