# verdigris-dac

verdigris-dac is a 10-bit, 20 MS/s transmit DAC hard macro on IHP SG13G2 for a wireless microcontroller. It turns the on-chip direct digital synthesizer's sine codes into a held analog baseband for a 900 MHz ISM transmitter, from a 0.6 V reference and sg13_lv devices on 1.08 to 1.32 V.

No current is steered. A binary-weighted MIM array samples the code onto its bottom plates in p1, shares charge across its top plate T in p2, and in p3 hands that charge through S_X to the virtual ground X of a two-stage Miller buffer. Two feedback capacitors, each 1024 units of the array's own cell, take turns: one holds the output for a whole period while the other is reset to vref and joins X empty at the next transfer, so every sample starts from an uncharged capacitor. With C_F = 1024 Cu,

    out = V+ + (vref / C_F) (sum of d_i C_i - C_9)

which is 0.3 V at code 0 and 0.9 V less one LSB (586 uV) at code 1023. The four MSBs carry 5-bit trim capacitors in 0.25-unit steps, which a calibration state machine sets at start-up with a StrongARM comparator; in transistor runs the trim words are pins.

```
 d[9:0] dx ofs[9:6] swap cal az --> dac_refdriver --> bottom plates -------------+
 trim6..trim9[4:0] ----------------------------------> trim switches ------------+
 clk --> dac_clockgen --> p1 p1e p2 p3 --> dac_refdriver --> boosted gates        |  dac_array: 1008 bit units,
                                            (S_T S_X S_FA S_FB, resets, S_AZ, V+) |  trims, C_FA, C_FB, switches
 vref --> dac_decap, S_T, bottom-plate reference switches                         v
 dac_bias --> dac_buffer (x, class-AB output, V+ sampled from vref, S_AZ) --> out (2 pF, 5 kohm to 0.6 V)
 strobe --> dac_comparator (out against vref) --> cmp
```

The cells, their ports and the phase timing are in doc/cells.md. The buffer runs on a reference current that holds over the corners, the plate switches are transmission gates, and every phase is timed from the rising clk edge (doc/notes/rebuilt_blocks.md). dac_array is drawn in Magic by layout/dac_array.tcl and checked on its own in signoff/dac_array.toml; the other benches still simulate its schematic. The design review and the run that covers each of its findings are in doc/design_review.rst, the device figures that set every switch in doc/devices.rst, and the design notes of each block, with the failures met on the way, in doc/notes/.

| path | contents |
|---|---|
| xschem/ | leaf cells as xschem schematics (dac_array.sch, and drawn/dac_array.sch for LVS, are written by tools/dac_array.py) |
| layout/ | the Magic Tcl script that draws dac_array (`make layout`; doc/dac_array_layout.png shows it) |
| spice/verdigris_dac.spice | the hand-written top level |
| benches/ | ngspice testbenches and the common harness of the whole-circuit benches |
| meas/ | measurement scripts (FFT, settling, held output, endpoint line, device stress) |
| tests/ | known-answer tests of the measurement scripts, with their inputs in tests/cases/ |
| tools/ | the array's schematic generator, stimuli, the device table, the crossed-corner runs and the CPU table |
| signoff/ | the sign-off configurations (the macro, and the drawn array alone), the locked limits and the pending list |

## Results

Every figure below is from the schematic (the kit's device models, estimated wire loads, no layout) of the whole circuit or of the named block. The netlist holds the rebuilt buffer and bias, the transmission-gate array and the first cut of the drivers timed from the clk rise, and its whole-circuit decks hold the step to 0.1 ns (doc/notes/ngspice_timestep.md). No clean-clone CI run of this netlist was completed: the figures come from single runs at each corner, `signoff sim signoff/verdigris.toml BENCH --corner CORNER --samples 0` for psr, sfdr and settle, the convert deck run with ngspice on copies of its run folders, and the block benches' runs recorded in doc/notes/rebuilt_blocks.md. refdriver_blk loads the boosted gates with the array's own switches and places dac_decap, and its figures here are from that bench (doc/notes/drivers.md). The drawn array has its own figures in doc/notes/dac_array_layout.md; no figure here is from the extracted array. Rows that wait for the real-number model, the calibration logic or the extraction, and rows missed so far, stand in signoff/pending with their reasons. The sfdr bench runs the sine with every trim word at mid-code (10000) and prints sfdr_mid_trim_db, which is not the specification's post-calibration figure.

| row | figure | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| function_tt | convert.max_error_lsb | 2 LSB at most, tt | 1.39 | | |
| function | convert.max_error_lsb | 2 LSB at most | 1.39 | 4.34 (missed) | 1.10 |
| range_low | convert.vout_code0_v | 0.285 to 0.315 V | 0.3012 | 0.2954 | 0.3124 |
| range_high | convert.vout_code1023_v | 0.8844 to 0.9144 V | 0.8997 | 0.8964 | 0.9075 |
| (convert) | convert.hold_drift_lsb | | 2.77 | 3.93 | 2.55 |
| sfdr | sfdr.sfdr_db | 50 dBc at least, after calibration, extracted array | not yet: the sfdr bench prints sfdr_mid_trim_db | | |
| (sfdr) | sfdr.sfdr_mid_trim_db, trims at mid-code | | 60.96 | not run | 59.94 |
| power | sfdr.power_mw | 2.4 mW at most, tt | 1.92 | | |
| psr | psr.spur_dbc | -46 dBc at most | -49.01 | -54.86 | -53.99 |
| noise | noise.vn_uv (estimate for a clocked circuit) / vn_sampled_uv | 150 uV rms at most | 101.8 / 262 | 90.9 / 231 | 131.3 / 299 |
| stability | stab.pm_deg | 60 deg at least | 61.5 | 61.7 | 62.4 |
| startup | startup.start_ratio | 0.95 to 1.05 | 1.000 | 1.000 | 1.000 |
| transfer_time | buffer_step.t_transfer_ns, worse direction | 17 ns at most | 14.9 | 16.1 | 11.6 |
| settling | settle.t_settle_ns | 25 ns at most, extracted array | no step settles before its hold ends | run stopped at 269 ns | 49.1 |
| (held output) | settle.hold_move_mv, edge_move_mv, sx_step_mv, sx_recover_mv | 5, 0.3, 2 and 0.3 mV | not printed | not printed | 149.4, 7.38, 2.22, 7.55 |
| (stress) | sfdr.stress_max_v, stress_boot_max_v, stress_junction_max_v | vdds, vdds + 0.3 V, 12 V | | | 1.73, 1.43, 1.89 |
| plate_levels | array_blk.plate_error_max_mv | 0.2 mV at most | 0.0059 | 0.053 | 0.082 |
| array_trim_margin, array_extra_weight | array_weights, ten samples | 1 Cu at least, 0.3 Cu at most | 2.87, 0.072 | 3.17, 0.076 | 3.08, 0.074 |
| comparator_offset | comparator_offset.offset_abs_mv, ten samples | 15 mV at most | 0.25 to 4.00 | | |
| phase_gaps | clockgen_blk.gap_min_ns and gap_max_ns | 0.3 to 1 ns | 0.50 to 0.52 | 0.83 to 0.97 | 0.32 to 0.34 |
| handover | refdriver_blk.handover_skew_ps, the array's switches as gate loads | 50 ps at most | 103 | 201 | 53.8 |

The rows of the model (sfdr_mismatch, model_agreement, sfdr_long, dnl, dnl_mismatch, dnl_raw, cal_time) and of the calibration logic (cal_bench, cal_reset, cal_routing, cal_setup, cal_hold, cal_derate) have no bench yet.

## Set-up

The project needs the EDA tools of this machine on PATH (ngspice, xschem, make) with the IHP SG13G2 kit under PDK_ROOT, Python 3 with numpy, scipy, matplotlib and pytest, and `signoff`, the sign-off command, which judges every bench against the locked limits. Only a run of `signoff run` whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed stands in signoff/pending.

Run the whole DAC on the 64-point sine at the typical corner and print its figures:

    make sine

Build everything from source, run the measurement scripts' tests and the whole sign-off:

    make test

Run the short block benches once at the crossed corners (slow and cold at 1.32 V, fast and hot at 1.08 V, each process corner against the other passives, and sf and fs at 27 C), outside CI, into build/crossed/:

    make crossed

## CPU time

The table is from the last clean-clone CI run that finished, which simulated the previous netlist (the first blocks, ngspice's default step) and took 333.5 CPU-minutes of analysis. The netlist of the results above costs more, because its decks hold the step to 0.1 ns: the convert run took 1,484 to 1,545 s of analysis at the three corners (ngspice alone on a machine shared with twelve other runs), and a 300 ns copy of it with six runs on the machine took 28 CPU-s a period at tt, against the plan's 10. The plan's budgets (10 CPU-s a whole-circuit period, 200 CPU-minutes a run) are missed (signoff/pending, cpu_budget).

<!-- cpu: written by tools/cpu_table.py from build/signoff/verdigris/spec -->

| bench | corner | CPU-minutes |
|---|---|---|
| clockgen_blk | ff_hot | 0.79 |
| clockgen_blk | ss_cold | 0.80 |
| clockgen_blk | tt | 0.73 |
| comparator_offset | tt_sample_1 | 0.80 |
| comparator_offset | tt_sample_10 | 0.81 |
| comparator_offset | tt_sample_2 | 0.87 |
| comparator_offset | tt_sample_3 | 0.75 |
| comparator_offset | tt_sample_4 | 0.77 |
| comparator_offset | tt_sample_5 | 0.79 |
| comparator_offset | tt_sample_6 | 0.75 |
| comparator_offset | tt_sample_7 | 0.90 |
| comparator_offset | tt_sample_8 | 1.02 |
| comparator_offset | tt_sample_9 | 0.85 |
| convert | ff_hot | 18.02 (stopped) |
| convert | ss_cold | 18.95 |
| convert | tt | 18.41 |
| noise | ff_hot | no figure |
| noise | ss_cold | no figure |
| noise | tt | no figure |
| psr | ff_hot | 21.27 |
| psr | ss_cold | 21.89 |
| psr | tt | 20.77 |
| settle | ff_hot | 8.84 |
| settle | ss_cold | 9.32 |
| settle | tt | 8.89 |
| sfdr | ff_hot | 10.82 (stopped) |
| sfdr | ss_cold | 25.61 |
| sfdr | tt | 24.88 |
| sfdr | tt_sample_1 | 25.23 |
| sfdr | tt_sample_2 | 24.63 |
| sfdr | tt_sample_3 | 22.43 |
| sfdr | tt_sample_4 | 21.40 |
| sfdr | tt_sample_5 | 21.47 |
| stab | ff_hot | no figure |
| stab | ss_cold | no figure |
| stab | tt | no figure |
| startup | ff_hot | no figure |
| startup | ss_cold | no figure |
| startup | tt | no figure |
| all | | 333.5 |

ngspice's own analysis time, summed over the analyses of each run; a run that ngspice stopped counts up to its stop. The longest finished run was sfdr at ss_cold, 25.6 minutes. 9 runs print no analysis time and are not in the sum.

<!-- cpu end -->
