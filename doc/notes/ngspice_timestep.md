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

## Cause

A copy of the kit's PSP model, compiled from the kit's own Verilog-A source with one added statement that prints an instance's terminal voltages whenever one of them passes 3 V or a result is not finite, showed what happens (the copy served only for this reading and is not part of the project). In the ff_hot reproducer, Newton iterates visit 7 to 130 V at many time points and come back. At the stop, one iterate of a step of about 0.6 ns, taken across a self-timed edge of dac_clockgen, sends the buffer's and the array's nodes to kilovolts within a few iterations and then to 1e10 V, where the junction current of a trim switch overflows and the model returns NaN.

Two things turn that divergence into a stop. The kit's PSP and r3_cmc models have no `$limit`, so ngspice's OSDI interface limits nothing and evaluates a device at whatever voltages the iterate holds. And when Newton fails, ngspice cuts the step by eight but starts the next attempt from the last iterate, not from the last accepted point (the OSDI devices take their terminal voltages from that iterate, where the kit's built-in models would predict theirs from their own states). Once that iterate holds a NaN, every shorter step starts from NaN too, until the step reaches its floor. The node in the message is only the first free node of the deck.

The default step limit of a `.tran 1n` deck is 1 ns, and in the hold before a clk edge the step grows to that limit. The step that ends on the far side of a timer's detector switches a whole chain of gates and boosted gates at once, which is where Newton leaves. Everything that made the stop come sooner (a larger netlist, more gates switching together, the new drivers' self-timed edges) or later (reltol 3e-4, trtol 1) only changed how often such a step came.

## Cure

The whole-circuit decks limit the step to 0.1 ns (`.tran 1n ... 0 0.1n uic`). On the ff_hot reproducer, 600 ns long, the step limits gave:

| maximum step | result | accepted points a period | Newton iterations a period |
|---|---|---|---|
| 1 ns (default) | stops at 65.3 ns | 270 | 4,860 |
| 0.5 ns | stops at 321 ns | 373 | 5,130 |
| 0.3 ns | stops at 441 ns | 398 | 4,770 |
| 0.2 ns | runs to its end | 444 | 2,276 |
| 0.1 ns | runs to its end | 634 | 2,570 |
| 1 ns, reltol 3e-4 | runs to its end | 603 | 3,415 |

A 600 ns copy is not proof enough. With 0.2 ns in the decks, the convert runs stopped at 621 ns (tt), 626 ns (ss_cold) and 922 ns (ff_hot), each at a p3 start or a p2 end, and settle stopped at tt at 672 ns (`signoff sim signoff/verdigris.toml convert --corner CORNER` and the same for settle). With 0.1 ns the three convert runs ran to their ends, taking 1,484 to 1,545 s of analysis for 48 periods on a machine shared with twelve other runs, but settle at ss_cold stopped at 269 ns. A copy of that settle run, 450 ns long, ran to its end with 50 ps (9,350 accepted points and 207 rejected, 31,499 Newton iterations), with 0.1 ns and trtol 1 (7,960 and 2,227, 35,367) and with 0.1 ns and reltol 3e-4 (6,645 and 1,456, 29,431). 50 ps rejects the fewest steps and so leaves Newton the fewest chances to leave, but it costs about 40 CPU-s a period at tt against 28 CPU-s for 0.1 ns (300 ns copies of the convert run, six at a time on the machine), and with 50 ps in every deck a clean-clone CI run would not finish within its two hours. The decks therefore keep 0.1 ns, all but convert. The stops seen with it are settle at ss_cold, whose rows stand in signoff/pending for reasons of their own (doc/notes/settling.md), and a stop there fails those rows, as it should, and convert at ss_cold once the buffer's output stage and Cc had grown (96 units and 0.71 pF, doc/notes/dac_buffer.md): it stopped at 1.126 us with 0.1 ns (`signoff sim signoff/verdigris.toml convert --corner ss_cold`), and a copy of that run with 50 ps ran to its end in 1,364 s of analysis, 49,710 points, with max_error_lsb 0.775. convert therefore holds the step to 50 ps at every corner. sfdr, psr and settle ran to their ends with 0.1 ns at every corner on the same netlist, but in the clean-clone CI run of 391d36c the third mismatch sample of the sine at tt stopped at 173 ns; its row stands in signoff/pending for the model's calibration anyway. The 0.1 ns limit takes fewer Newton iterations a period than reltol 3e-4 and fewer than the default limit spent before its stop, most of which went into failed attempts, so its cost over the default is mostly the extra accepted points. The iteration counts above compare, the seconds do not, because every run shared the machine.

Note that a shorter step only makes a divergent Newton step rarer; it does not make one impossible. A run that stops still fails its rows, as it should.

Such stops still come, and where they fall moves with the netlist. In the clean-clone CI run of 391d36c the third mismatch sample of the sine at tt stopped at 173 ns. In that of b5fac2c, whose array has PMOS halves on its out-side feedback switches, that sample ran to its end and the sine at ss_cold stopped at 3.126 us instead, at a p3 start, where the run before had finished it. A copy of that sfdr run at ss_cold with the step held to 50 ps, as in convert, ran to its end (sfdr_mid_trim_db 63.04, 2,865 s of analysis on a host running two other simulations; `signoff sim signoff/verdigris.toml sfdr --corner ss_cold --samples 0` on a copy of the build with the deck edited, not kept). The sine keeps 0.1 ns: 50 ps would cost about twice its analysis time at every corner and sample, and its row waits on the calibration in any case. With the clock generator's timer MIMs cut to a third, psr at ss_cold stopped at 2.619 us (`signoff sim signoff/verdigris.toml psr --corner ss_cold`), where it had run through on the netlist before. psr's row is met and must be printed at every corner, so psr now holds its step to 50 ps, as convert does; at 50 ps it ran through at every corner, with spur_dbc of -52.06, -46.40 and -50.99 dBc at tt, ss_cold and ff_hot (`signoff sim signoff/verdigris.toml psr --corner CORNER --out build/signoff/w13_psr_CORNER`), against -52.24, -49.06 and -51.20 at 0.1 ns on the netlist before. At ss_cold the largest bin is the ripple's own (bin 16), 2.7 dB higher than before; the netlist before, with the same 50 ps step, gave -49.36 dBc there (`signoff sim signoff/verdigris.toml psr --corner ss_cold` on a clone of 8cba784 with this deck), so the new timers, not the step, moved it (doc/notes/drivers.md, Timers). The sfdr bench keeps 0.1 ns for the reason above. In the clean-clone CI run of 50f8465, the first with the schematic's feedback-plate lumps following the drawing with the reset-gate buses spaced (fax 535 and fbx 528 fF against 580 and 562 before), the sine at ss_cold stopped again, at 0.869 us (timestep too small, at node vdda_l), where the run of a9793a5 had finished it; at tt and ff_hot, and in every mismatch sample at tt, it ran to its end.

## What did not help

Newton's iteration limit did not move anything: itl4 of 5 and of 30 gave the same stop and the same iteration count as the default, which fits the floor of 100 iterations that ngspice's Newton loop puts on every limit. A diverging attempt therefore always has 100 iterations in which to reach NaN. cshunt of 1 fF on every node left the stop where it was, and 10 fF moved it to 316 ns at no extra cost a nanosecond, but it also loads every inner node of the MIM units and so changes the array's weights, so it was not kept.

## Cost of a whole-circuit period

The plan allows 10 CPU-s for a whole-circuit period at tt and 200 CPU-minutes for a signoff run. With the step held to 0.1 ns a period takes at least 500 accepted points, and each point about four Newton iterations. ngspice's rusage of the convert run at tt (`signoff sim signoff/verdigris.toml convert --corner tt`, 48 periods, on a machine running seven other simulations) gave 1,380 s of analysis, about 29 CPU-s a period. In the same kind of run at ss_cold the matrix load took 81 % of the analysis, about 10.7 ms an iteration, and nearly all of it is the evaluation of the kit's PSP model for the macro's MOSFETs (706 instances, against 3,096 MIM units and a few dozen resistors whose load is cheap).

| attempt | change | result | run |
|---|---|---|---|
| 1 | step limit of 0.2 ns | 444 points a period on the 600 ns reproducer, but the full convert runs stopped at 621 to 922 ns | the table of step limits above |
| 2 | step limit of 0.1 ns | runs to the end; about 28 CPU-s a period at tt | convert at tt, ss_cold and ff_hot |
| 3 | dac_refdriver of 219 MOSFETs (the second cut) | the whole circuit no longer converted (7.84 LSB at tt) | a clean-clone CI run (doc/notes/drivers.md) |
| 4 | dac_refdriver of 219 MOSFETs with its hand-over stage resized (d3a, 509 in the macro) | converts at tt (2.16 LSB) but misses at ss_cold and ff_hot in the short deck; about 27 CPU-s a period at tt on a fully loaded machine, so the saving was not measurable | doc/notes/drivers.md, Full convert of d3a |

The two budgets are out of reach with these models and this simulator. Even at the 500 MOSFETs of the device budget a period would cost about 20 CPU-s at a 0.1 ns step. The sine benches alone then exceed 200 CPU-minutes: sfdr and psr each run 68 periods at three corners, and sfdr runs five mismatch samples more. The budget stays in signoff/pending with its best figure.
