# Whole-circuit runs stop with "timestep too small"

## What happens

Whole-circuit transients (convert, sfdr, psr, settle) can stop partway with `Timestep too small ... trouble with node "vdda_l"`. On the first circuit the stop fell at the start of a p3 after tens of quiet periods, and only at ff_hot. With the rebuilt clock generator, reference driver and buffer it came within the first three periods at every corner. The time of a stop is repeatable for a given netlist and set of options.

The node in the message says nothing about the cause. ngspice names the first node that fails its convergence test, and once the step has been cut to 1e-21 s every node fails it, so the first free node of the deck is named. Moving the vdda feed lines behind the vdds feed in a copy of the tt convert run gave the same stop at the same time (2.02828 us, 11,187 points) with "trouble with node vdds_l", and moving the vref lines ahead of the supplies named "vref".

## What was tried

Each line is a whole-circuit deck on a copy of a signoff run folder, rerun with ngspice. "First circuit" is the netlist of the first landing, "array" adds the transmission-gate plate switches, "array and buffer" adds the vref-referenced bias and the faster buffer, and "rebuilt" is the present netlist with the drivers timed from the clk rise. The first ten lines are the convert deck at tt on the first circuit.

| netlist and change | result |
|---|---|
| first circuit, none (gear, default tolerances) | stops at 2.078 us |
| itl4 = 100 | stops at 2.078 us |
| maxord = 2 | stops at 2.078 us |
| gmin = 1e-10 | stops at 2.078 us |
| trap integration | stops at 0.928 us |
| maximum step 0.2 ns | stops at 0.878 us |
| abstol 1e-10, vntol 1e-5, chgtol 1e-15 | stops at 0.828 us |
| reltol 2e-3 | stops at 2.278 us |
| the supply inductors shorted (1 pH) | runs through 0.95 us, where the 0.2 ns case stopped |
| 1 kohm across each 1 nH | runs through 0.95 us, where the 0.2 ns case stopped |
| first circuit, convert at ff_hot, as built | stops at 2.378 us, 13,465 points (283 a period), 916 s |
| the same, the three supply inductors at 1 pH | stops at 0.827 us, 3,873 points (234 a period), 272 s |
| the same, 200 pF a rail behind 4.8 ohm, none direct | stops at 1.028 us, 5,485 points |
| array, convert at tt | runs to its end, max_error_lsb 0.459 |
| array, convert at ff_hot | stops at 1.428 us |
| array and buffer, convert at tt | stops at 2.028 us |
| the same, vdda feed moved behind vdds in the deck | stops at 2.028 us, naming vdds_l |
| the same, KLU | stops at 0.878 us |
| the same, rshunt = 1e12 | stops at 0.878 us |
| array and buffer, convert at ss_cold | runs to its end, max_error_lsb 1.57 |
| rebuilt, convert at tt, ss_cold and ff_hot | stops at 172, 94 and 65 ns |
| rebuilt, ff_hot, every rsil and rppd replaced by a plain resistor | stops at 64.2 ns |
| the same, 10 fF on each timer detector's output | stops at 64.4 ns |
| the same, trap integration | stops at 64.3 ns |
| the same, maxord = 2 and itl4 = 50 | stops at 64.2 ns |
| the same, reltol 1e-4 | runs through 400 ns, 925 points a period |
| rebuilt, ff_hot, comparator removed | stops at 65.3 ns |
| rebuilt, ff_hot, buffer, bias and comparator removed | stops at 241 ns |
| rebuilt, ff_hot, array removed (x to out through 10 kohm) | runs through 300 ns |
| rebuilt, ff_hot, dac_refdriver removed (gates tied low) | runs through 300 ns |
| rebuilt, ff_hot, array's boosted gates held static | stops at 116 ns |
| rebuilt, ff_hot, array's plate gates held static | stops at 64.9 ns |
| rebuilt, ff_hot, every gate of the array held static by sources, dac_refdriver left running unloaded | stops at 65.0 ns |
| the same, the boosters of dac_refdriver taken out | stops at 71.4 ns |
| the same, the plate-gate drivers taken out instead | stops at 65.7 ns |
| the same, the code latches taken out instead | stops at 71.4 ns |
| the same, boosters, plate-gate drivers and latches all taken out (128 MOSFETs of gate logic left) | stops at 171 ns |
| the same as the first of these, the trim capacitors and their switches taken out | stops at 165 ns |
| the same as the first of these, the estimated wire loads taken out | stops at 65.3 ns |
| rebuilt, ff_hot, the first circuit's array in place of the present one | stops, solution NaN |
| rebuilt, ff_hot, every m copy of a driver leaf written out as its own instance | stops at 65.0 ns |
| rebuilt, ff_hot, the S_X and S_AZ dummies (drain on source) replaced by capacitors | stops at 65.7 ns |
| rebuilt, ff_hot, 20 ohm in place of the 55 mohm inside every cap_cmim | stops at 65.3 ns |
| rebuilt, ff_hot, pivrel = 0.1 | stops at 191 ns |
| rebuilt, ff_hot, pivrel = 0.5 and pivtol = 1e-18 | stops, solution NaN |
| rebuilt, ff_hot, KLU | stops at 65.4 ns |
| rebuilt, ff_hot, vntol 1e-7 and abstol 1e-13 | stops at 272 ns |
| rebuilt, ff_hot, maximum step 50 ps | runs through 300 ns, 1,076 points a period, 210 s |
| rebuilt, ff_hot, trtol = 1 | runs through 300 ns, 4,415 points, 223 s |
| rebuilt, ff_hot, reltol 3e-4 | runs through 300 ns, 565 points a period, 194 s |

## What we know of the cause

With `set ngdebug` in the deck, ngspice reports at the stop that the solution is NaN ("non-convergence, node vdda_l is nan"), so a Newton iterate turns into NaN and every smaller step starts from it again. We read that as a device model returning NaN for one iterate, since the PSP and r3_cmc models of the kit carry no voltage limiting of their own.

The feed is not the cause: the runs with the supply inductors at 1 pH and with a fully damped decoupling stop as well. In every stop we read back (a copy run up to just before the stop with every node saved), the last accepted point has an RC timer of dac_clockgen crossing the threshold of its detector inverter, and the rails have moved by under 1 mV. No node stands more than 80 mV below vss or far above its rail at that point. On the rebuilt netlist the stop needs both the array and dac_refdriver in the circuit, but not the gates that join them: with every gate of the array held by a source it still comes at 65 ns, and it still comes when only the gate logic of dac_refdriver is left. Without the array, or without dac_refdriver, the same copy runs through. It comes sooner the more of the circuit switches at once. We did not find the device whose model returns NaN.

## Status

Tightening reltol to 3e-4 carried the rebuilt netlist past its first stop in a 300 ns copy, but in a clean-clone run of every bench at reltol 3e-4, ended by hand after 20 minutes, every whole-circuit run that had ended had stopped, between 71 ns and 845 ns, except settle at ss_cold; convert and psr at ff_hot were still running. On the netlist with the rebuilt buffer and plate switches and the first drivers, reltol 3e-4 ran convert at tt to its end (1.44 LSB) at 36 CPU-s a period, about twice the cost at 1e-3, and still stopped at ff_hot (0.93 us). reltol 1e-4 ran the rebuilt netlist through 400 ns at ff_hot, at about three times the time points of 1e-3.

Neither cost fits the CI time, so the whole-circuit decks stay at the default tolerances and the netlist keeps the first blocks (doc/notes/rebuilt_blocks.md). The rows that the stopped runs feed stand in signoff/pending with this note as their reason. The next step is to find the device that returns NaN: the stop of the rebuilt netlist at ff_hot comes after 65 ns and about 25 s, so a copy can be bisected device by device, for example by replacing the leaf cells of dac_refdriver one kind at a time with the first circuit's gates.
