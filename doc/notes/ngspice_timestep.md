# Whole-circuit runs stop with "timestep too small"

## What happens

Long whole-circuit transients (convert, sfdr, psr) can stop partway with `Timestep too small ... trouble with node "vdda_l"`. The stop always falls at the start of a p3, 28.0 to 28.4 ns into a period, after tens of quiet periods. The nodes that were saved up to the stop (out, x, the supplies, the buffer's inner nodes, the boosted gates) show nothing unusual at that instant. The time of the stop is repeatable for a given netlist and set of options, so a rerun of the same bench stops at the same place.

## What was tried

Each line is the convert deck at tt on one netlist, run with ngspice on a copy of the signoff run folder.

| change | result |
|---|---|
| none (gear, default tolerances) | stops at 2.078 us |
| itl4 = 100 | stops at 2.078 us |
| maxord = 2 | stops at 2.078 us |
| gmin = 1e-10 | stops at 2.078 us |
| trap integration | stops at 0.928 us |
| maximum step 0.2 ns | stops at 0.878 us |
| abstol 1e-10, vntol 1e-5, chgtol 1e-15 | stops at 0.828 us |
| reltol 2e-3 | stops at 2.278 us |
| the supply inductors shorted (1 pH) | runs through 0.95 us, where the 0.2 ns case stopped |
| 1 kohm across each 1 nH | runs through 0.95 us, where the 0.2 ns case stopped |

Options that leave the step sequence alone (itl4, maxord, gmin) leave the stop where it was, while anything that changes the step sequence moves it. The supply inductors take part: without them the same stretch runs clean. The 1 kohm across each inductor was kept in the harness, since it moves the feed impedance by under 0.1 % below 5 GHz, but it only moved the stop: the sfdr run at ff_hot still stopped at 1.178 us.

Earlier, the damping resistor of dac_decap sat between vdda and its capacitors and ngspice warned that the rppd's terminal voltage against its body was above the model's limit. Moving the resistor to the vss side removed the warning but not the stop.

## Status

The cause is not found. A run that stops gives no figure, so every row that a stopped run feeds stands in signoff/pending with this note as its reason, and its figure from the stretch before the stop where one can be read. The next things to try are a supply inductor with its own series resistance split in two, the kit's decoupling with a small resistance in each rail, and a bisection of the netlist with the blocks of one rail at a time replaced by their figures.
