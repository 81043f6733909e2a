Design review
=============

Before any circuit was drawn, the plan was worked through by hand from the kit's data, case by concrete case, at the worst corner and with real loads (findings R1 to R11), and then fixed. A second reading of the plan against the specification added three cases (S1 to S3). Each row gives the failing case, its severity, the fix or the reason for none, and the run that covers it. "Later" names the part of the project that will bring the covering run; such a case also stands in signoff/pending until then.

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
     - The feedback capacitors are 1024 units each in dac_array (tools/dac_array.py). Later: the range rows and the array's own row on the extracted array.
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
     - The device sweep (doc/devices.rst) and convert at ff_hot, which so far stops with "timestep too small" before its end (doc/notes/ngspice_timestep.md).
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

The numerical floor of the whole-circuit runs is recorded in doc/notes/numerical_floor.md: the sine at tt gives 67.49 dB at the default tolerances and 67.55 dB at tolerances ten times tighter.
