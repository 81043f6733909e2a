# verdigris-dac

verdigris-dac is a 10-bit, 20 MS/s transmit DAC hard macro on IHP SG13G2 for a wireless microcontroller. It turns the on-chip direct digital synthesizer's sine codes into a held analog baseband for a 900 MHz ISM transmitter, from a 0.6 V reference and sg13_lv devices on 1.08 to 1.32 V.

No current is steered. A binary-weighted MIM array samples the code onto its bottom plates in p1, shares charge across its top plate T in p2, and in p3 hands that charge through S_X to the virtual ground X of a two-stage Miller buffer. Two feedback capacitors, each 1024 units of the array's own cell, take turns: one holds the output for a whole period while the other is reset to vref and joins X empty at the next transfer, so every sample starts from an uncharged capacitor. With C_F = 1024 Cu,

    out = V+ + (vref / C_F) (sum of d_i C_i - C_9)

which is 0.3 V at code 0 and 0.9 V less one LSB (586 uV) at code 1023. The four MSBs carry 5-bit trim capacitors, which a calibration state machine sets at start-up with a StrongARM comparator; in transistor runs the trim words are pins. The trims step by 0.25 units in the schematic. The drawn array does not keep that step, because the middle node of each series pair of half units, which makes the 0.25-unit bit, carries wiring capacitance of its own.

```
 d[9:0] dx ofs[9:6] swap cal az --> dac_refdriver --> bottom plates -------------+
 trim6..trim9[4:0] ----------------------------------> trim switches ------------+
 clk --> dac_clockgen --> p1 p1e p2 p3 --> dac_refdriver --> boosted gates        |  dac_array: 1008 bit units,
                                            (S_T S_X S_FA S_FB, resets, S_AZ, V+) |  trims, C_FA, C_FB, switches
 vref --> dac_decap, S_T, bottom-plate reference switches                         v
 dac_bias --> dac_buffer (x, class-AB output, V+ sampled from vref, S_AZ) --> out (2 pF, 5 kohm to 0.6 V)
 strobe --> dac_comparator (out against vref) --> cmp
```

The cells, their ports and the phase timing are in doc/cells.md. The buffer runs on a reference current that holds over the corners, the plate switches are transmission gates, and every phase is timed from the rising clk edge (doc/notes/rebuilt_blocks.md). dac_array is drawn in Magic by layout/dac_array.tcl and checked on its own in signoff/dac_array.toml, which also runs the sine on the whole macro with the extracted array, without and with supply ripple, for the power row power_drawn (doc/notes/power.md) and the supply-rejection rows psr_drawn and psr_drawn_continuous; the other benches simulate its schematic. On the drawn array the whole circuit does not convert yet at tt and ss_cold, so function and range_high are missed on it at both corners; its supply rejection at tt is judged there by psr_drawn and psr_drawn_continuous. Its boosted gates carry up to about three times the load their boosters were sized for, and the plates of the small bits settle too slowly (signoff/pending, dac_array_extraction). The design review and the run that covers each of its findings are in doc/design_review.rst, the device figures that set every switch in doc/devices.rst, and the design notes of each block, with the failures met on the way, in doc/notes/.

| path | contents |
|---|---|
| xschem/ | leaf cells as xschem schematics (dac_array.sch, and drawn/dac_array.sch for LVS, are written by tools/dac_array.py) |
| layout/ | the Magic Tcl script that draws dac_array (`make layout`; doc/dac_array_layout.png shows it) |
| spice/verdigris_dac.spice | the hand-written top level |
| benches/ | ngspice testbenches and the common harness of the whole-circuit benches |
| meas/ | measurement scripts (FFT, settling, held output, endpoint line, device stress) |
| tests/ | known-answer tests of the measurement scripts, with their inputs in tests/cases/ |
| tools/ | the array's schematic generator, stimuli, the device table, the crossed-corner runs and the CPU table |
| signoff/ | the sign-off configurations (the macro, and the drawn array with the macro's power on it), the locked limits and the pending list |

## Results

Every figure below is from the schematic (the kit's device models, estimated wire loads, no layout but the extracted capacitance of the four feedback plates) of the whole circuit or of the named block, from one clean-clone run of `.ci/run` on commit 3236ce7 (build/signoff/verdigris/spec in that clone, 50 minutes on eight cores, the two configurations side by side; the run of 50f8465 before it gave the same figures), except power_drawn, psr_drawn and psr_drawn_continuous, which signoff/dac_array.toml takes from the whole circuit on the extracted array in the same run. The netlist holds the re-sized buffer and bias, the transmission-gate array with the drawn feedback plates (their extracted wiring lumped on vss) and CMOS out-side feedback switches, the first cut of the drivers timed from the clk rise, and the clock generator's timers on MIMs of 0.67, 0.33 and 0.67 pF; its whole-circuit decks hold the step to 0.1 ns, convert and psr to 50 ps (doc/notes/ngspice_timestep.md). refdriver_blk loads the boosted gates with the array's own switches and places dac_decap (doc/notes/drivers.md). The drawn array has its own figures in doc/notes/dac_array_layout.md, and the same run gave SIGNOFF PASS for signoff/dac_array.toml. Rows that wait for the real-number model, the calibration logic or the extraction, and rows missed so far, stand in signoff/pending with their reasons; the run ended in SIGNOFF OPEN, with every failed row on that list. The sfdr bench runs the sine with every trim word at mid-code (10000) and prints sfdr_mid_trim_db, which is not the specification's post-calibration figure. The stress figures are printed at every corner and judged at ff_hot.

| row | figure | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| function_tt | convert.max_error_lsb | 2 LSB at most, tt | 0.885 | | |
| function | convert.max_error_lsb | 2 LSB at most | 0.885 | 0.711 | 1.450 |
| range_low | convert.vout_code0_v | 0.285 to 0.315 V | 0.2946 | 0.2930 | 0.3024 |
| range_high | convert.vout_code1023_v | 0.8844 to 0.9144 V | 0.8920 | 0.8904 | 0.8958 |
| (convert) | convert.hold_drift_lsb | | 3.23 | 2.45 | 3.76 |
| sfdr | sfdr.sfdr_db | 50 dBc at least, after calibration, extracted array | not yet: the sfdr bench prints sfdr_mid_trim_db | | |
| (sfdr) | sfdr.sfdr_mid_trim_db, trims at mid-code | | 63.59 | stopped at 0.869 us (timestep too small) | 60.57 |
| (sfdr, five mismatch samples at tt) | sfdr.sfdr_mid_trim_db, trims at mid-code | | 56.63 to 63.72 | | |
| power | sfdr.power_mw | 2.4 mW at most, tt | 2.230 | | |
| power_drawn (signoff/dac_array.toml) | sine_drawn.power_mw, extracted array | 2.4 mW at most, tt | 2.355 | | |
| psr | psr.spur_dbc | -46 dBc at most | -51.96 | -46.50 | -50.92 |
| psr_drawn, psr_drawn_continuous (signoff/dac_array.toml) | sine_drawn.spur_hold_dbc, spur_continuous_dbc, extracted array | -46 dBc at most, tt | -49.46, -50.03 | | |
| noise | noise.vn_uv (estimate for a clocked circuit) / vn_sampled_uv | 150 uV rms at most | 98.6 / 251 | 85.0 / 222 | 128.7 / 289 |
| stability | stab.pm_deg, with the drawn feedback plates, boosted gates at 10/11 of vref + vdds and out at 0.3, 0.6 and 0.9 V | 60 deg at least | 61.4 | 61.5 | 62.3 |
| startup | startup.start_ratio | 0.95 to 1.05 | 1.000 | 1.000 | 1.000 |
| transfer_time | buffer_step.t_transfer_ns, worse direction | 17 ns at most | 15.93 | 16.84 | 13.45 |
| settling | settle.t_settle_ns | 25 ns at most, extracted array | no step settles before its hold ends | 49.4 | 48.4 |
| (held output) | settle.hold_move_mv, edge_move_mv, sx_step_mv, sx_recover_mv | 5, 0.3, 2 and 0.3 mV | not printed | 127.3, 4.42, 1.76, 2.95 | 144.8, 5.87, 1.25, 4.55 |
| (stress) | sfdr.stress_max_v, stress_boot_max_v, stress_junction_max_v | vdds, vdds + 0.3 V, 12 V | 1.65, 1.36, 1.77 | not measured (the sine stopped) | 1.73, 1.44, 1.87 |
| plate_levels | array_blk.plate_error_max_mv | 0.2 mV at most | 0.0072 | 0.059 | 0.082 |
| array_trim_margin, array_extra_weight | array_weights, ten mismatch samples at tt | 1 Cu at least, 0.3 Cu at most | 2.87, 0.072 | | |
| comparator_offset | comparator_offset.offset_abs_mv, ten samples | 15 mV at most | 0.25 to 4.00 | | |
| phase_gaps | clockgen_blk.gap_min_ns and gap_max_ns | 0.3 to 1 ns | 0.50 to 0.52 | 0.82 to 0.97 | 0.32 to 0.34 |
| handover | refdriver_blk.handover_skew_ps | 50 ps at most | 104.8 | 199.9 | 54.8 |
| driver_nodes_low, driver_nodes_high | refdriver_blk.node_min_v, node_over_rail_v | -0.05 V at least, 0.05 V at most | -0.53, 0.19 | -0.56, 0.22 | -0.51, 0.15 |

The rows of the model (sfdr_mismatch, model_agreement, sfdr_long, dnl, dnl_mismatch, dnl_raw, cal_time) and of the calibration logic (cal_bench, cal_reset, cal_routing, cal_setup, cal_hold, cal_derate) have no bench yet.

## Set-up

The project needs the EDA tools of this machine on PATH (ngspice, xschem, make) with the IHP SG13G2 kit under PDK_ROOT, Python 3 with numpy, scipy, matplotlib and pytest, and `signoff`, the sign-off command, which judges every bench against the locked limits. Only a run of `signoff run` whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed stands in signoff/pending.

Run the whole DAC on the 64-point sine at the typical corner and print its figures:

    make sine

Build everything from source, run the measurement scripts' tests and the whole sign-off (the two configurations side by side):

    make test

Run the short block benches once at the crossed corners (slow and cold at 1.32 V, fast and hot at 1.08 V, each process corner against the other passives, and sf and fs at 27 C), outside CI, into build/crossed/:

    make crossed

## CPU time

The table is from the same clean-clone CI run as the results, which took 422.2 CPU-minutes of analysis in both configurations (50 minutes on eight cores), against the plan's 200. A whole-circuit period cost about 20 CPU-s at tt with the 0.1 ns step (sfdr) and 26 CPU-s with 50 ps (convert) in this run, on a machine running eight to ten simulations at once, against the plan's 10, because of the step limit and the kit's PSP model is evaluated for 712 MOSFETs at every Newton iteration; the four attempts on that cost are in doc/notes/ngspice_timestep.md, and both budgets stand in signoff/pending (cpu_budget). Against the run of a9793a5 (666.6 CPU-minutes, 85 minutes), signoff/dac_array.toml now runs the sine on the extracted array twice, without and with supply ripple (sine_drawn, 87.3 CPU-minutes for the two, the longest run, against 70.6 for the one record before), and the sine at ss_cold stopped after 5.8 CPU-minutes; the same benches on a netlist that differs only in four wire loads ran about 0.6 times as long as in that run (convert 21 against 36, psr 25 against 45 CPU-minutes a corner), so this machine was faster. stab places the whole array as its feedback network and measures fourteen loops, under 1 CPU-minute a corner. The sums of runs on different days compare only roughly: the run of 50f8465 just before this one, on the same netlist, took 508.9 CPU-minutes, and in the run of b5fac2c clockgen_blk on an unchanged circuit took 1.7 times as long as in the run before it.

<!-- cpu: written by tools/cpu_table.py from /work/ci/s25/build/signoff/verdigris/spec /work/ci/s25/build/signoff/dac_array/spec -->

| configuration | bench | corner | CPU-minutes |
|---|---|---|---|
| verdigris | array_blk | ff_hot | no figure |
| verdigris | array_blk | ss_cold | no figure |
| verdigris | array_blk | tt | no figure |
| verdigris | array_weights | tt_sample_1 | no figure |
| verdigris | array_weights | tt_sample_10 | no figure |
| verdigris | array_weights | tt_sample_2 | no figure |
| verdigris | array_weights | tt_sample_3 | no figure |
| verdigris | array_weights | tt_sample_4 | no figure |
| verdigris | array_weights | tt_sample_5 | no figure |
| verdigris | array_weights | tt_sample_6 | no figure |
| verdigris | array_weights | tt_sample_7 | no figure |
| verdigris | array_weights | tt_sample_8 | no figure |
| verdigris | array_weights | tt_sample_9 | no figure |
| verdigris | buffer_step | ff_hot | no figure |
| verdigris | buffer_step | ss_cold | no figure |
| verdigris | buffer_step | tt | no figure |
| verdigris | clockgen_blk | ff_hot | 0.87 |
| verdigris | clockgen_blk | ss_cold | 0.81 |
| verdigris | clockgen_blk | tt | 0.94 |
| verdigris | comparator_offset | tt_sample_1 | 0.51 |
| verdigris | comparator_offset | tt_sample_10 | 0.52 |
| verdigris | comparator_offset | tt_sample_2 | 0.52 |
| verdigris | comparator_offset | tt_sample_3 | 0.55 |
| verdigris | comparator_offset | tt_sample_4 | 0.49 |
| verdigris | comparator_offset | tt_sample_5 | 0.56 |
| verdigris | comparator_offset | tt_sample_6 | 0.58 |
| verdigris | comparator_offset | tt_sample_7 | 0.55 |
| verdigris | comparator_offset | tt_sample_8 | 0.56 |
| verdigris | comparator_offset | tt_sample_9 | 0.61 |
| verdigris | convert | ff_hot | 21.50 |
| verdigris | convert | ss_cold | 21.76 |
| verdigris | convert | tt | 21.08 |
| verdigris | noise | ff_hot | no figure |
| verdigris | noise | ss_cold | no figure |
| verdigris | noise | tt | no figure |
| verdigris | psr | ff_hot | 25.57 |
| verdigris | psr | ss_cold | 24.01 |
| verdigris | psr | tt | 25.49 |
| verdigris | refdriver_blk | ff_hot | no figure |
| verdigris | refdriver_blk | ss_cold | no figure |
| verdigris | refdriver_blk | tt | no figure |
| verdigris | settle | ff_hot | 8.68 |
| verdigris | settle | ss_cold | 7.55 |
| verdigris | settle | tt | 7.76 |
| verdigris | sfdr | ff_hot | 23.35 |
| verdigris | sfdr | ss_cold | 5.84 (stopped) |
| verdigris | sfdr | tt | 22.76 |
| verdigris | sfdr | tt_sample_1 | 22.44 |
| verdigris | sfdr | tt_sample_2 | 23.84 |
| verdigris | sfdr | tt_sample_3 | 21.67 |
| verdigris | sfdr | tt_sample_4 | 20.50 |
| verdigris | sfdr | tt_sample_5 | 20.94 |
| verdigris | stab | ff_hot | 0.55 |
| verdigris | stab | ss_cold | 0.87 |
| verdigris | stab | tt | 0.65 |
| verdigris | startup | ff_hot | no figure |
| verdigris | startup | ss_cold | no figure |
| verdigris | startup | tt | no figure |
| dac_array | array_weights | ff_hot | no figure |
| dac_array | array_weights | ss_cold | no figure |
| dac_array | array_weights | tt | no figure |
| dac_array | sine_drawn | tt | 87.33 |
| all | | | 422.2 |

ngspice's own analysis time, summed over the analyses of each run; a run that ngspice stopped counts up to its stop. The longest finished run was sine_drawn at tt, 87.3 minutes. 28 runs print no analysis time and are not in the sum.

<!-- cpu end -->
