Design review
=============

Before any circuit was drawn, the plan was worked through by hand from the kit's data, case by concrete case, at the worst corner and with real loads (findings R1 to R11), and then fixed. A second reading of the plan against the specification added three cases (S1 to S3). The first circuit was then read as a whole, netlists, notes and a clean-clone CI run, which gave D1 to D12. Each row gives the failing case, its severity, the fix or the reason for none, and the run that covers it. "Later" names the part of the project that will bring the covering run; such a case also stands in signoff/pending until then.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - With the output reset to 0.6 V in p2, a step from code 0 to 1023 leaves the 0.1 % band early in p2 and reaches the new band about 33 ns later at ss_cold.
     - blocking
     - The output is held for the whole period. Two feedback capacitors take turns, so the output moves once, from the old value to the new one.
     - settle (codes 0, 1023, 0, each held three periods, at 48 % and 52 % duty, timed from the moment out leaves the initial band).
   * - R2
     - T ends p2 up to 0.3 V away from X, so X jumps by about 0.23 V when S_X closes, and the output travel takes 20.8 ns at 110 MHz and 80 V/us. At 55 % duty p3 is only 19.5 ns.
     - major
     - p3 is the low half of the clock less a p2 of 2 to 3 ns, the clock duty is held to 48 to 52 %, and the buffer is sized for 130 MHz and 100 V/us in both directions at ss_cold with a class-AB output.
     - settle at 48 % and 52 % duty at every corner, buffer_step.
   * - R3
     - When d9 is 0 the vref pin delivers 3.9 pC a period, so its average falls by 3.9 mV. A V+ filtered from the pin would put codes below 512 about 13 LSB low.
     - blocking
     - V+ is vref sampled at the instant T is released (end of p1e) onto a small capacitor and shared onto a hold capacitor.
     - convert holds codes 511 and 512 for eight periods each and judges every one of those periods against the endpoint line.
   * - R4
     - With Miller compensation the output device's gate follows out above the dominant pole, so vdda ripple is rejected only by the loop gain: 1.9 mV held at ss_cold, -43.5 dBc.
     - blocking
     - Indirect (cascode) compensation, so the output device's gate follows vdda at 5 MHz. Each rail is budgeted at 32 dB or more to the held output.
     - psr with 20 mV at 5 MHz on both rails, at every corner. The runs with the ripple on one rail at a time have not been made yet; stab prints the buffer's own rejection from vdda in hold (psr_hold_db).
   * - R5
     - A gate boosted to vref + vdds (1.92 V at ff_hot) puts 1.92 V across the device that pulls it down, and a static boosted gate droops by leakage.
     - blocking
     - Bootstrapped drivers refer to vref, their pull-downs are cascoded, the gate rests at 0 V, and no boosted gate is static in normal operation.
     - The stress check rides on the sfdr bench (stress_max_v and stress_boot_max_v over the sine, meas/stress.py), and convert at ff_hot. At tt it finds 1.94 V across the stacked devices of dac_refdriver's bottom-plate drivers and 1.59 V on booster pass devices, so this finding is still open (signoff/pending, stress_check).
   * - R6
     - The open-loop buffer integrates during a vote, so 37 ns gives a gain near 26. Switch injection and comparator offset push a flip point out of the trim range, and the auto-zero loop has about 45 degrees.
     - major
     - A vote spans 10 clocks (gain 200 or more), S_AZ is a minimum switch with a dummy, and the comparator's input pair is large enough for 5 mV of offset.
     - stab includes auto-zero with S_X open and closed; a switched 2 pF compensation capacitor, on only in auto-zero, brings the S_X-closed case from 31 to 76 degrees. Later: a transistor calibration run of one MSB in both polarities at ss_cold and ff_hot against the model's trim.
   * - R7
     - In the drawn array each bottom plate reaches past its MIM under T, adding 4 to 9 % to every unit that a schematic C_F lacks, and bit 0 to 5 routes under T add up to 0.46 Cu.
     - blocking
     - Both feedback capacitors are built of the array's own unit inside the array, T runs on TopMetal1 strips no wider than the MIM, bottom nets are shielded from T, and bits 0 to 5 may each gain at most 0.1 Cu.
     - The feedback capacitors are 1024 units each in dac_array (tools/dac_array.py), drawn in the array's own cell by layout/dac_array.tcl with T on TopMetal1 strips 1.64 um wide over 2 um MIMs and the bottom nets on Metal3 under a grounded Metal4 plane. The array's own row (extra_weight, signoff/dac_array.toml) holds on the extracted array at every corner. Later: the range rows on the extracted array, once its extraction is in the whole-circuit benches (signoff/pending, dac_array_extraction).
   * - R8
     - X touches only capacitors, a gate and off switches, so the operating point is set by gmin and a small-signal run would linearise a saturated buffer.
     - major
     - The loop-gain probe carries a DC path that vanishes above a few kHz, and the benches check out's operating point.
     - stab and noise print vout_op_v and fail outside 0.55 to 0.65 V.
   * - R9
     - With 0.5 Cu trim steps the mean of the two flip points leaves up to 0.375 LSB.
     - major
     - 5-bit trims in 0.25 Cu steps, the smallest made of two half units in series, range -4 to +3.75 Cu.
     - Trims as drawn in dac_array. Later: dnl and dnl_mismatch from the model.
   * - R10
     - About 11 sine runs, 21 weight runs and the fault reruns come to 130 to 190 CPU-minutes at 6 minutes a run.
     - major
     - Each bench's CPU time is measured and listed, weight runs stay at 20 periods or fewer, and faults are aimed at short benches.
     - The CPU table in README.md. The longest run takes 25 to 30 minutes, so the budget is missed and stands in signoff/pending (cpu_budget).
   * - R11
     - A long-channel NMOS has a threshold near 0.1 V at ff_hot and leaks microamperes at Vgs = 0, which is millivolts on C_F over a hold.
     - blocking
     - Only minimum-length devices held off at Vgs of -0.3 V or less touch X, T and V+, and code-dependent leakage into X stays below 10 nA at ff_hot.
     - The device sweep (doc/devices.rst) and convert at ff_hot, which now runs to its end (1.10 LSB, doc/notes/rebuilt_blocks.md).
   * - S1
     - An idle feedback capacitor shorted to out keeps its X-side plate at the old output, so its parasitic to ground carries charge from the previous sample into X. A full-scale step would land 2.7 mV away from its final value in its first period.
     - major
     - Each feedback capacitor has four switches. The idle one is cut from X and from out and both of its plates are reset to vref during p1, so it joins X with no charge and no memory of the old output.
     - settle holds each code three periods and takes the final value from the last. convert prints hold_drift_lsb, the largest change between the first and the last period of a held code. The first settle runs found a second source of memory, the out-side switch of the leaving capacitor opening first; its gate is now delayed (doc/notes/settling.md).
   * - S2
     - At power-up V+ is never charged in calibration mode, so the input pair is off, the comparator never changes, and each trim ends at its nominal code without any sign of failure.
     - major
     - In calibration, gvs and gvh are both high while az is high, which ties V+ to vref. S_X is opened during p1 of the auto-zero clock so that its booster recharges before each vote.
     - The logic of dac_refdriver (doc/cells.md). Later: the transistor calibration bench starts with both V+ capacitors discharged.
   * - S3
     - Bits 0 to 5 may each carry 0.1 Cu of extra weight. The error doubles up the MSBs, so bit 9 needs +4.8 Cu against a trim range that ends at +3.75 Cu, and DNL at 511 to 512 reaches about -1.05 LSB.
     - major
     - The layout rule becomes a total: bits 0 to 5 and Cd together may carry at most 0.3 Cu of extra weight, and the dnl row takes its weights from the extracted array.
     - Later: the drawn array and its extracted weights.
   * - D1
     - The buffer as planned (130 MHz, 100 V/us at ss_cold) crosses near 61 MHz in the transfer loop, whose feedback factor is about 0.47, so a 0.6 V step needs about 21 ns to come within 0.3 mV against 20.1 ns of p3. The buffer as built crossed at 46 MHz with 54 V/us, and function missed by 11 LSB at ss_cold.
     - blocking
     - At ss_cold the buffer slews 150 V/us both ways into the 5.7 pF transfer load and crosses at 80 MHz or more in transfer with 65 degrees and at 150 MHz or more in hold.
     - buffer_step's t_transfer_ns (transfer_time row, 17 ns at most) and slew at every corner, and convert at every corner with the rebuilt buffer in the netlist: 1.39 LSB at tt, 1.10 LSB at ff_hot and 4.34 LSB at ss_cold at first, where the held level crept over several periods after a code change. The V+ sampler's switch was too slow to follow vref back from the plate currents at ss_cold; with a wider one convert gave 1.03, 1.16 and 1.07 LSB at tt, ss_cold and ff_hot (`signoff sim signoff/verdigris.toml convert --corner CORNER`; doc/notes/dac_buffer.md, design failures).
   * - D2
     - The constant-gm bias gives 10 uA at tt, 6 uA at ss_cold and 16 uA at ff_hot, so a buffer fast enough at ss_cold burns about 2.3 mW at tt.
     - blocking
     - The reference current stays within a factor of 1.3 over the three corners. The buffer is budgeted at 1.6 mW and the macro at 2.0 mW at tt.
     - startup's reference current at each corner, a spread of 1.24 (doc/notes/rebuilt_blocks.md), and the power row on the sine at tt with the rebuilt bias in the netlist (README results).
   * - D3
     - A repeated code moved out by up to 200 mV at the start of every p3 and left it outside the 0.6 mV band from 25.8 to 52.2 ns of the period. The plates still moved in p3, the hand-over was skewed by 0.17 to 0.43 ns, phase edges moved out by about 1 mV and S_X's opening by about 1.5 mV, so a full-scale step could not settle in 25 ns (33.9 ns at tt).
     - blocking
     - The settling timeline: plates within 1 % of their step when p3 starts, the three hand-over switches within 50 ps of each other, a repeated code moving out by 5 mV or less, no edge outside p3 moving it by more than 0.3 mV, and S_X's step 2 mV or less and recovered 2.5 ns later.
     - settle runs meas/hold.py beside the settling figure, and hold_move, hold_edges, sx_step and sx_recovery are rows of the project's own. hold_move cannot be met in this architecture: the empty joining capacitor takes its out-side charge from out before the buffer answers, about 150 mV at code 0 (three attempts in doc/notes/settling.md). These rows and settling stand in signoff/pending.
   * - D4
     - convert and sfdr stopped at ff_hot with "timestep too small" at the start of a p3, and ten changes of options only moved the stop. A 1 pF pad at each feed node left the stop where it was, and the same stop was seen at tt with another code sequence.
     - blocking
     - The cause is found by bisecting the netlist, starting from the driver nodes that D5 finds below vss. A tolerance changed at any corner is checked against the numerical floor there.
     - Found: Newton diverges at a long step across a self-timed edge, the kit's OSDI models have no limiting, and ngspice restarts a failed step from the diverged iterate, so a NaN never leaves (doc/notes/ngspice_timestep.md). The whole-circuit decks hold the step to 0.1 ns (convert to 50 ps), and convert runs to its end at every corner. The tolerances are the defaults, so the numerical floor of doc/notes/numerical_floor.md was not run again on the sine. The step limit was checked against a finer one on convert at every corner: 0.05 ns moved the held samples by 0.26 mV at most and max_error_lsb by 0.17 to 0.23 LSB (doc/notes/numerical_floor.md, section on the step limit).
   * - D5
     - The pull-down NMOS of bit 6's plate-gate drivers saw 1.94 V from drain to gate at tt, because a node inside the driver is pulled below vss when a plate level falls. Booster pass devices saw 1.59 V against 1.5 V, and the sine at ff_hot never ran.
     - major
     - No node of a driver is pulled below vss or above its rail, boosted gates and their bootstrap capacitors aside.
     - driver_nodes_low and driver_nodes_high on refdriver_blk, and stress_oxide, stress_boosted and stress_junction on the sine at ff_hot. The first cut of the rebuilt drivers still dips a booster's pass gate to -0.58 V, so these stand in signoff/pending; a second cut that came within a few tens of millivolts broke the whole circuit (doc/notes/drivers.md).
   * - D6
     - Device evaluation is 81 % of a whole-circuit run and follows the 802 MOSFETs, 519 of them in dac_refdriver. A clean-clone CI run took 324 CPU-minutes, about 165 minutes on a 2-core machine against the 120-minute limit.
     - blocking
     - dac_refdriver holds 220 MOSFETs or fewer and the macro 500 or fewer, a whole-circuit period costs 10 CPU-s or less at tt, and one signoff run 200 CPU-minutes or less.
     - The CPU table in README.md, written by tools/cpu_table.py from ngspice's own analysis time in the CI run's logs, one row per bench and corner with the sum. Open: 712 MOSFETs in the netlist and about 28 CPU-s a whole-circuit period at tt (signoff/pending, device_count and cpu_budget), with four attempts recorded in doc/notes/ngspice_timestep.md (section on the cost of a period).
   * - D7
     - Each bottom-plate reference switch was a PMOS at L = 0.13 um, 1.37 kohm for bit 9 at ss_cold against 300 ohm, so bit 9's plate was still short of vref when S_X opened and every code below 512 sat 6 to 7 mV high there.
     - blocking
     - A transmission gate of an NMOS at L = 0.5 um and a PMOS at L = 0.25 um (doc/devices.rst), scaled by bit, with every plate within 0.2 mV of its level at the end of p1e and of p3.
     - array_blk's plate_error_max_mv (plate_levels row, 0.2 mV at most) on the schematic at every corner, with the transmission-gate array in the netlist. On the extracted array the plates of bits 0 to 5 settle too slowly, and the whole circuit does not convert on it (signoff/pending, dac_array_extraction).
   * - D8
     - With p3 ending on the next clk rise, p3 lasted 21.0 to 22.5 ns at 48 % duty, longer than the 21 ns a late S_X step can afford.
     - major
     - Every phase is timed from the rising clk edge: p1 about 16 ns, p2 about 5 ns and p3 19 ns on timers.
     - clockgen_blk at 48 % and 52 % duty (phase_gaps and phase_gaps_max rows), with the clock generator timed from the clk rise in the netlist and the samples of convert, sfdr, psr and settle 21.5 ns after the clk rise. At the crossed corner of fast transistors and slow passives the p1 timer runs 24 ns and p2 never starts (signoff/pending, crossed_corners).
   * - D9
     - Slew is I_tail/Cc and the transfer crossover 0.47 gm1/(2 pi Cc), so 150 V/us with 80 MHz asks the input pair for a gm/Id of 14 or less. The buffer noise frozen when S_X opens is 190 to 300 uV, not the 80 uV first estimated.
     - major
     - A slew path of the first stage's own, or crossovers near 130 and 280 MHz with 60 degrees at every corner, auto-zero included. The sampled-noise estimate is reported beside the .noise figure.
     - buffer_step and stab on the rebuilt buffer in the netlist, and noise's vn_sampled_uv beside vn_uv.
   * - D10
     - At 22.2 ms of device evaluation per MOSFET and period a 450-MOSFET macro costs 14.2 CPU-s a period, and one MSB of transistor calibration is about 67 CPU-minutes a corner.
     - major
     - 500 MOSFETs in the macro and 220 in dac_refdriver, fewer time points per period, faults aimed at block rows, and the transistor calibration a recorded make target.
     - The CPU table with its sum. Open (signoff/pending, device_count and cpu_budget).
   * - D11
     - With only bits 6 to 9 trimmed, DNL at every bit-5 transition is e5 less the sum of e0 to e4, so 0.1 Cu for each of bits 0 to 5 allows -0.5 LSB there before mismatch.
     - major
     - The extra weight of bits 0 to 5 and Cd together is held to 0.3 Cu (as S3 set).
     - array_extra_weight and array_trim_margin on the schematic at every corner and ten samples, and the extra_weight row of signoff/dac_array.toml on the extracted array at every corner (0.019 to 0.256 Cu), with a planted layout fault that it catches. Later: dnl_mismatch.
   * - D12
     - A boosted gate holds up to 1.73 V at ff_hot for a whole phase, so the drain of each booster's pull-down cascode sits there against its body on vss, and a check that counts drain to body against vdds can never pass.
     - major
     - Each terminal pair is judged by its own limit: gate pairs and drain to source within vdds (bootstrapped switches 1.62 V), junctions to the body within the process's 12 V breakdown.
     - meas/stress.py judges each pair by its own limit and prints stress_max_v, stress_boot_max_v and stress_junction_max_v apart, on the sine (sfdr).
   * - D13
     - Hold loop at 39.5 degrees (ss_cold): the drawn feedback plates put 2.6 pF on out.
     - major
     - No Metal4 under the feedback units, buffer re-sized.
     - stab, every loop at 0.3, 0.6 and 0.9 V with the drawn plates.
   * - D14
     - Boosted gates leave the out-side feedback NMOS weak: 39.5 degrees in hold at ss_cold, out at 0.9 V.
     - major
     - A 60 um PMOS beside it.
     - stab, boosted gates at 10/11 of vref + vdds.
   * - D15
     - Power at tt 2.44 mW with the extracted array: the re-sized buffer left less margin than the drawn wiring takes.
     - major
     - Timer MIMs of dac_clockgen cut to a third, rsil lengthened.
     - power_drawn, the sine with the extracted array.
   * - D16
     - Ripple spur -35.9 dBc on the drawn array at tt: gate buses beside gfa_r and gfb_r left C_FA's reset incomplete.
     - major
     - Reset-gate buses spaced 1.5 um in both channels.
     - psr_drawn and psr_drawn_continuous (sine_drawn).

The numerical floor of the whole-circuit runs is recorded in doc/notes/numerical_floor.md: the sine at tt gives 67.49 dB at the default tolerances and 67.55 dB at tolerances ten times tighter.
