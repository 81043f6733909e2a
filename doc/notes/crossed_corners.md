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
