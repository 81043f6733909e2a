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

Every figure below is from the schematic (the kit's device models, estimated wire loads, no layout but the extracted capacitance of the four feedback plates) of the whole circuit or of the named block, from one clean-clone run of `.ci/run` on commit a9793a5 (build/signoff/verdigris/spec in that clone, 85 minutes on eight cores, the two configurations side by side), except power_drawn, which signoff/dac_array.toml takes from the whole circuit on the extracted array in the same run. The netlist holds the re-sized buffer and bias, the transmission-gate array with the drawn feedback plates and CMOS out-side feedback switches, the first cut of the drivers timed from the clk rise, and the clock generator's timers on MIMs of 0.67, 0.33 and 0.67 pF; its whole-circuit decks hold the step to 0.1 ns, convert and psr to 50 ps (doc/notes/ngspice_timestep.md). refdriver_blk loads the boosted gates with the array's own switches and places dac_decap (doc/notes/drivers.md). The drawn array has its own figures in doc/notes/dac_array_layout.md, and the same run gave SIGNOFF PASS for signoff/dac_array.toml. Rows that wait for the real-number model, the calibration logic or the extraction, and rows missed so far, stand in signoff/pending with their reasons; the run ended in SIGNOFF OPEN, with every failed row on that list. The sfdr bench runs the sine with every trim word at mid-code (10000) and prints sfdr_mid_trim_db, which is not the specification's post-calibration figure. The stress figures are printed at every corner and judged at ff_hot.

| row | figure | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| function_tt | convert.max_error_lsb | 2 LSB at most, tt | 0.874 | | |
| function | convert.max_error_lsb | 2 LSB at most | 0.874 | 0.705 | 1.345 |
| range_low | convert.vout_code0_v | 0.285 to 0.315 V | 0.2946 | 0.2931 | 0.3023 |
| range_high | convert.vout_code1023_v | 0.8844 to 0.9144 V | 0.8921 | 0.8904 | 0.8957 |
| (convert) | convert.hold_drift_lsb | | 3.24 | 2.50 | 3.89 |
| sfdr | sfdr.sfdr_db | 50 dBc at least, after calibration, extracted array | not yet: the sfdr bench prints sfdr_mid_trim_db | | |
| (sfdr) | sfdr.sfdr_mid_trim_db, trims at mid-code | | 64.10 | 62.41 | 60.62 |
| (sfdr, five mismatch samples at tt) | sfdr.sfdr_mid_trim_db, trims at mid-code | | 57.07 to 63.84 | | |
| power | sfdr.power_mw | 2.4 mW at most, tt | 2.230 | | |
| power_drawn (signoff/dac_array.toml) | sine_drawn.power_mw (then power.power_mw), extracted array | 2.4 mW at most, tt | 2.373 | | |
| psr | psr.spur_dbc | -46 dBc at most | -52.06 | -46.40 | -50.99 |
| noise | noise.vn_uv (estimate for a clocked circuit) / vn_sampled_uv | 150 uV rms at most | 98.6 / 251 | 85.0 / 222 | 128.7 / 289 |
| stability | stab.pm_deg, with the drawn feedback plates, boosted gates at 10/11 of vref + vdds and out at 0.3, 0.6 and 0.9 V | 60 deg at least | 61.5 | 61.6 | 62.4 |
| startup | startup.start_ratio | 0.95 to 1.05 | 1.000 | 1.000 | 1.000 |
| transfer_time | buffer_step.t_transfer_ns, worse direction | 17 ns at most | 15.93 | 16.84 | 13.45 |
| settling | settle.t_settle_ns | 25 ns at most, extracted array | no step settles before its hold ends | 49.4 | 48.5 |
| (held output) | settle.hold_move_mv, edge_move_mv, sx_step_mv, sx_recover_mv | 5, 0.3, 2 and 0.3 mV | not printed | 127.7, 4.38, 1.74, 2.92 | 144.6, 5.86, 1.25, 4.47 |
| (stress) | sfdr.stress_max_v, stress_boot_max_v, stress_junction_max_v | vdds, vdds + 0.3 V, 12 V | 1.66, 1.36, 1.77 | 1.58, 1.26, 1.66 | 1.73, 1.44, 1.87 |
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

The table is from the same clean-clone CI run as the results, which took 666.6 CPU-minutes of analysis in both configurations (85 minutes on eight cores), against the plan's 200. A whole-circuit period cost about 34 CPU-s at tt with the 0.1 ns step (sfdr) and 45 CPU-s with 50 ps (convert) in this run, on a machine running eight to ten simulations at once, against the plan's 10, because of the step limit and the kit's PSP model is evaluated for 712 MOSFETs at every Newton iteration; the four attempts on that cost are in doc/notes/ngspice_timestep.md, and both budgets stand in signoff/pending (cpu_budget). Two runs are new against the run of b5fac2c (499.1 CPU-minutes): psr now holds its step to 50 ps (about 45 CPU-minutes a corner against 30), and signoff/dac_array.toml runs the sine on the extracted array for power_drawn (70.6 CPU-minutes, the longest run). stab places the whole array as its feedback network and measures fourteen loops, about 1.3 CPU-minutes a corner. The sums of runs on different days compare only roughly: in the run of b5fac2c, clockgen_blk on an unchanged circuit took 1.7 times as long as in the run before it.

<!-- cpu: written by tools/cpu_table.py from /work/ci/s20/build/signoff/verdigris/spec /work/ci/s20/build/signoff/dac_array/spec -->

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
| verdigris | clockgen_blk | ff_hot | 1.50 |
| verdigris | clockgen_blk | ss_cold | 1.52 |
| verdigris | clockgen_blk | tt | 1.63 |
| verdigris | comparator_offset | tt_sample_1 | 0.92 |
| verdigris | comparator_offset | tt_sample_10 | 0.85 |
| verdigris | comparator_offset | tt_sample_2 | 0.86 |
| verdigris | comparator_offset | tt_sample_3 | 0.94 |
| verdigris | comparator_offset | tt_sample_4 | 0.84 |
| verdigris | comparator_offset | tt_sample_5 | 0.99 |
| verdigris | comparator_offset | tt_sample_6 | 1.04 |
| verdigris | comparator_offset | tt_sample_7 | 1.00 |
| verdigris | comparator_offset | tt_sample_8 | 1.05 |
| verdigris | comparator_offset | tt_sample_9 | 1.01 |
| verdigris | convert | ff_hot | 36.70 |
| verdigris | convert | ss_cold | 34.71 |
| verdigris | convert | tt | 35.98 |
| verdigris | noise | ff_hot | no figure |
| verdigris | noise | ss_cold | no figure |
| verdigris | noise | tt | no figure |
| verdigris | psr | ff_hot | 45.06 |
| verdigris | psr | ss_cold | 43.47 |
| verdigris | psr | tt | 45.17 |
| verdigris | refdriver_blk | ff_hot | no figure |
| verdigris | refdriver_blk | ss_cold | no figure |
| verdigris | refdriver_blk | tt | no figure |
| verdigris | settle | ff_hot | 14.22 |
| verdigris | settle | ss_cold | 13.79 |
| verdigris | settle | tt | 14.61 |
| verdigris | sfdr | ff_hot | 39.21 |
| verdigris | sfdr | ss_cold | 33.74 |
| verdigris | sfdr | tt | 38.86 |
| verdigris | sfdr | tt_sample_1 | 37.51 |
| verdigris | sfdr | tt_sample_2 | 37.99 |
| verdigris | sfdr | tt_sample_3 | 35.92 |
| verdigris | sfdr | tt_sample_4 | 35.65 |
| verdigris | sfdr | tt_sample_5 | 35.59 |
| verdigris | stab | ff_hot | 1.08 |
| verdigris | stab | ss_cold | 1.44 |
| verdigris | stab | tt | 1.13 |
| verdigris | startup | ff_hot | no figure |
| verdigris | startup | ss_cold | no figure |
| verdigris | startup | tt | no figure |
| dac_array | array_weights | ff_hot | no figure |
| dac_array | array_weights | ss_cold | no figure |
| dac_array | array_weights | tt | no figure |
| dac_array | power | tt | 70.63 |
| all | | | 666.6 |

ngspice's own analysis time, summed over the analyses of each run; a run that ngspice stopped counts up to its stop. The longest finished run was power at tt, 70.6 minutes. 28 runs print no analysis time and are not in the sum.

<!-- cpu end -->
