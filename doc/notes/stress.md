# Device stress over the sine

The oxide limit of the sg13_lv devices is 1.65 V. Every device in the macro must stay within vdds between any two of its terminals, except the bootstrapped switches, whose gates reach vref + vdds (1.92 V at ff_hot). Their terminals stay within 0.3 to 0.9 V, so their gate to source and gate to drain voltages stay within 0.6 V + vdds - 0.3 V (1.62 V at ff_hot). The stress check proves both over a whole-circuit run of the sine.

## The testbench

The check rides on the sfdr testbench (benches/sfdr.sp), so the sine is simulated once for SFDR, power and stress. The deck stores the MOSFET terminal nets over the whole run, and the script judges the 64 periods of the record after the four warm-up periods (from 250 ns), whose codes run from 29 to 994 and include the steepest steps of the sine.

Saving every node would be too much data. The MIM and poly cells of the kit each add inner nodes, and the whole circuit has about 3,600 nodes against some 420 MOSFET terminal nets. So the deck first calls `meas/stress.py --saves` on the run's own netlist (run.sp and cells.spice in the run folder), which writes an ngspice script that puts every MOSFET terminal net in the variable `stress_nets`. The deck sources it and runs `save $stress_nets`. A `save` inside a sourced script does not reach the circuit, which is why the list travels in a variable. If the script fails, the deck stops before the transient instead of storing everything. The record is written as `stress.raw` (binary ngspice raw) in the run folder, about 70 MB for the whole sine.

## The script

meas/stress.py reads the netlists that the run used and the raw record. It flattens the subcircuit hierarchy the way ngspice does, so the device `xdut.xarray.xmst` has its drain on the net `xdut.xarray.t` and its gate on `xdut.gt`. Every instance of sg13_lv_nmos or sg13_lv_pmos is a device with the terminals d, g, s and b. Ground (`0`, `gnd`) needs no saved voltage.

A device is a bootstrapped switch when its gate net is on one of the boosted outputs of dac_refdriver (gt, gx, gx_b, gfa, gfb, gfa_r, gfb_r, gaz, gaz_b, gvs, gvh). These nets are found through the connections of every dac_refdriver instance, not by name. A net fed from a boosted net through a series resistor (the rppd gate delay of the out-side feedback switches in dac_array) counts as boosted too. For each pair of terminals the largest |V(a) - V(b)| over the record is taken, and the pairs are split as follows:

| device | pairs | figure |
|---|---|---|
| every other device | g-s, g-d, g-b, d-s | stress_max_v |
| bootstrapped switch | d-s | stress_max_v |
| bootstrapped switch | g-s, g-d | stress_boot_max_v |
| every device | d-b, s-b | stress_junction_max_v |
| bootstrapped switch | g-b | none |

The gate to body pair of a switch is left out because the inverted channel shields the body while the gate is boosted, and the gate sits at vss otherwise. Drain and source junctions to the body are held only to the process's junction breakdown of 12 V, because the drain of a booster's pull-down cascode sits at the boosted level against its body on vss for a whole phase, and no sg13_lv NMOS can avoid that. Note that the devices that drive a boosted net from its drain are ordinary devices, so their gate pairs and drain to source count against vdds.

The figures are printed as `name = number`. Lines without `=` follow them: the device count, the record span, the limits when vdds is known (from `--limit` or SIGNOFF_VDDS), and the worst pair of each kind with its voltage and time. The script does not judge the figures. The limits are vdds for stress_max_v, vdds + 0.3 V for stress_boot_max_v and 12 V for stress_junction_max_v.

```
stress_max_v = 1.2004
stress_boot_max_v = 1.5056
42 MOSFETs, 15 on boosted gates, 0.0500 to 0.2500 us
limits 1.200 V, boosted gates 1.500 V
worst: xbias.xms1 d-s 1.2004 V at 0.1793 us
worst boosted: xsfb_o g-d 1.5056 V at 0.2003 us
```

| option | use |
|---|---|
| `--record FILE` | the raw file to check |
| `--saves FILE` | write the list of nets for the deck instead, and stop |
| `--limit V` | vdds, if SIGNOFF_VDDS is not set |
| `--from T` | ignore the record before T (SPICE suffixes allowed) |
| `--worst N` | list the N worst pairs of each kind (1 by default) |
| `--booster`, `--boosted-ports` | another driver cell and its boosted outputs |
| `--inside INSTANCE` | judge only the devices under one instance, and print the lowest of its nets (node_min_v) and their largest excess over the rail (node_over_rail_v), boosted nets and bootstrap plates left out |
| `--rail NET`, `--skip REGEX` | the rail for node_over_rail_v (vdds by default) and the nets left out of the range (`.top` and `.bot` by default) |

The script stops with a message on a missing, empty or garbled netlist or record, on a terminal net with no saved voltage, and when the netlist has no MOSFET. tests/test_stress.py holds the known-answer tests on a small two-level netlist (tests/cases/stress_run.sp and stress_cells.spice) and a test that runs ngspice on a deck of resistors to check the raw reader and the save list against ngspice's own output.

## Runs

No whole-circuit record exists yet, because the operating point of the whole circuit failed. The two trials below used parts of it to check the testbench and the script. They are not sign-off results.

| run | record | stress_max_v | stress_boot_max_v |
|---|---|---|---|
| `signoff sim signoff/verdigris.toml stress --corner tt`, twice | none: every node NaN, gmin and source stepping failed, then the transient operating point. The list of nets was written and sourced (416 nets of 754 MOSFETs, then 429 of 779 after a dac_refdriver update). | | |
| buffer trial at tt: the circuit of the buffer_step testbench (dac_buffer, dac_bias and the array's switches), boosted gates from that testbench's sources and marked by a dummy cell given as `--booster`, 50 to 250 ns | 10,221 points, 3.3 MB | 1.2004 V (xbias.xms1 d-s) | 1.5056 V (xsfb_o g-d) |
| top trial at tt: the stress run's own deck with dac_array replaced by 100 kohm from x to out, 100 to 300 ns | 2,891 points of 325 nets, 7.6 MB | 2.9793 V (xdut.xrefdriver.xmp42 d-s) | 1.6117 V (xdut.xrefdriver.xmp214 g-d) |

In the top trial the worst pair is the node between the two 2 um PMOS of each bottom-plate driver (bg1_s between xmp42 and xmp43, and the same in the other bits). It falls to -1.78 V when lev1 falls, which is more than the 1.2 V gate step, so the coupling alone cannot explain it. It needs a look with the array in place before we read it as real stress. The boosted figure comes from the precharge PMOS of the gfa_r booster (gate on gfa_r, drain and body on its capacitor top), whose gate to drain voltage approaches vref + vdds while the gate is low. Its terminals are not confined to 0.3 to 0.9 V like those of a channel switch, so it reads 1.61 V against the 1.5 V limit at tt.

The record of the top trial grows by about 14 points per ns, so the full 10 periods of the whole circuit should come to roughly 25 MB.

The supplies reach the cells through 0.5 ohm and 1 nH, so a device across a rail can read a little more than vdds at the edges, as in the buffer trial.

## First whole-circuit result

From the sfdr bench at tt (`signoff sim signoff/verdigris.toml ... sfdr --corner tt`, schematic, 802 MOSFETs, 27 of them on boosted gates, record from 0.25 to 3.45 us):

| figure | value | limit at tt |
|---|---|---|
| stress_max_v | 1.94 V, xdut.xrefdriver.xmn95 drain to gate (xmn94 to xmn97 alike) | 1.2 V |
| stress_boot_max_v | 1.59 V, xdut.xrefdriver.xmp217 gate to drain | 1.5 V |

The worst ordinary devices are the stacked NMOS of the bottom-plate drivers, whose middle node is pulled below vss when a plate level falls, as the trial runs had shown. Both figures miss, and the finding stands in signoff/pending.
