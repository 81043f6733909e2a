# Settling of a full-scale step

The settle testbench steps the code 0, 1023, 0 with each code held three periods, at 48 % and 52 % clk duty. meas/settle.py times each step from the moment out leaves the band of 0.6 mV (0.1 % of full scale) around its held level before the step, to the moment after which it stays within that band of the final level. The final level is out's held sample (end of p1, 23 ns into the period) in the last period of the hold, so a first period that lands away from where the hold ends (memory) never counts as settled. out must stay in the band only up to the held sample of the step's own period (`--first-period`), because every later period starts with its own transfer. Note that in this architecture out is disturbed at the start of every p3 even when the code does not change: the feedback capacitor that joins is empty, and out and x both jump before the loop pulls them back.

## Where the time goes

A step at tt (schematic, 48 % duty) leaves the band about 1 ns after clk falls, as the phase edges couple into out, and moves mostly in the first 12 ns of p3. Two effects then set the figure:

- When S_X opens at the end of p3, about half of its channel charge lands on x, so the held output steps by 3 to 4 mV after p3 has settled. out then enters the final band only after p3 ends.
- The first period after a full-scale step held 1.1 mV (1.9 LSB) away from the following periods, toward the previous code.

## Attempts

| attempt | change | t_settle_ns at tt | run |
|---|---|---|---|
| 1 | none, first whole-circuit run; V+ still converging over tens of periods and out judged over the whole hold | 174.1 | `signoff sim ... settle --corner tt` |
| 2 | sampling capacitor equal to the hold capacitor, so V+ settles within the warm-up | 174.1 (the first period held 1.1 mV from the later ones) | the same |
| 3 | out-side feedback switches open 0.5 ns after the x-side ones (10 kohm rppd in their gate), out judged over the step's own period, held sample at 23 ns | 33.7 (memory down to 0.3 mV) | 48 % duty alone, ngspice on the signoff run folder |

The memory of attempt 2 came from the order in which a leaving feedback capacitor's two switches open. Both share one gate, and the out-side switch, whose source follows out, turns off first whenever out is above 0.6 V. The charge it injects onto the capacitor's out-side plate then couples through C_F into x while the x-side switch is still closed, and that charge depends on the old output. With the out-side gate delayed, the x-side switch always opens first.

| 4 | a 10 um dummy on x, driven by a boosted complement of gx (gx_b) that rises as gx falls | 33.9 at tt; at ss_cold the first period never comes within 0.6 mV of where the hold ends | the clean-clone run of `.ci/run` (signoff run, both duties) |

The dummy did not shorten the figure, so S_X's injection is not the whole story: at tt out still enters the final band only after p3 has ended. At ss_cold the buffer does not finish a full-scale step within p3 (the convert bench shows the same as 5.6 LSB of drift between the first and last period of a code). Three attempts are recorded, so the row stays in signoff/pending with its best figure until the rest of the specification is built.

## Held output of a repeated code

The settle bench also saves p1, p1e, p2 and p3 and runs meas/hold.py on the periods that repeat the code before them. It prints out's largest move over such a period (hold_move_mv, 5 mV at most by the settling timeline), its largest move after any phase edge outside p3 (edge_move_mv, 0.3 mV), S_X's step when p3 ends (sx_step_mv, 2 mV) and out's distance from its held level from 2.5 ns after that step until the next p3 (sx_recover_mv, 0.3 mV).

### The hand-over moves out

With the drivers timed from the clk rise, the leaving gate, gx and the joining gate cross 1.1 V within 46 ps of each other at ff_hot in the whole circuit, and still a repeated code moves out by about 150 mV at the start of every p3. The cause is in the charge balance, not in the skew. The joining capacitor arrives empty, and at the end of the transfer it must hold C_F (out - V+), about 2 pC for code 0 with C_F at 1024 units. The array delivers that charge to its x-side plate, but the equal and opposite charge on its out-side plate can only come from out. Until the buffer answers, out shares charge with C_F and moves toward x by roughly C_F / (C_F + C_L) of (out - V+), about three quarters with the 2 pF load, which is 0.2 V at code 0. To hold out within 5 mV the buffer would have to deliver those 2 pC within the 0.1 ns of the switch edges, some 20 mA, from a 1.6 mW buffer. The row therefore cannot be met by this architecture, whatever the timing of its switches.

| attempt | change | largest move of out in a repeated period (mV) | run |
|---|---|---|---|
| 1 | drivers timed from the clk rise, out-side feedback switches behind 10 kohm | 149.6 (hold_move_mv) | `signoff sim signoff/verdigris.toml settle --corner ff_hot`, step limit 0.2 ns |
| 2 | out-side feedback switches on the x-side gate, no delay | 147 | a 250 ns copy of that run folder, ngspice alone, read from out |
| 3 | the joining capacitor's out side closed ahead of p3 (its gate the complement of its reset gate, from a behavioural source in the copy only), so only its x side moves at the hand-over | 145 | the same copy |
| 1 again | as built, in the same copy | 102 | the same copy |

Attempts 2 and 3 were not kept, because they do not reduce the move. Attempt 2 also takes away the delay that removed the memory in attempt 3 of the settling table; its memory was not measured here. The row stays in signoff/pending with its best figure. The same charge sets the start of every transfer, so it also sets how long a step takes to come back into the band.
