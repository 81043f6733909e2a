# Rebuilt blocks

The review of the first circuit (D1 to D12) asked for a faster buffer on a reference current that holds over the corners, transmission-gate plate switches, and drivers timed from the rising clk edge with fewer devices. All three were built and brought through their block benches on the schematic, and all three are now in the netlist. For a while they were not, because the whole circuit stopped with them; that stop is a Newton divergence that the whole-circuit decks now make rare by holding the step to 0.1 ns (doc/notes/ngspice_timestep.md). In between, the main branch carried each block as a merge followed by a revert, and the reverts were reverted when the blocks came back:

| block | merge | revert |
|---|---|---|
| dac_buffer and dac_bias, vref across an rppd | 459cff0 | 7d89708 |
| dac_array with transmission-gate plate switches, array_blk, array_weights | ab0a93c and 36246d3 | de75fa8 and dfdb2a4 |
| dac_clockgen and dac_refdriver timed from the clk rise, with leaf cells | 49ca691 | 60b8c41 |

Each block's own note holds its sizes, reasons and failures. The figures below are from the block benches on the schematic, each run with `signoff sim signoff/verdigris.toml BENCH --corner CORNER` in the tree of that merge; the README's results come from the CI run of the whole netlist.

## Buffer and bias

dac_bias forces vref across a 65 kohm rppd with a small amplifier, so the unit current is 10.6 uA at tt, 9.6 uA at ss_cold and 11.8 uA at ff_hot (a spread of 1.24, against 1.3 allowed). The buffer keeps its topology with about twice the current, a degenerated input pair, a lead resistor in series with Cc and a 0.18 um output PMOS. Buffer and bias hold 43 MOSFETs.

| figure | bench | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| pm_deg, every configuration and the bias loop (deg) | stab | 61.5 | 61.7 | 62.4 |
| transfer crossover (MHz) / margin (deg) | stab | 105.4 / 68.8 | 102.0 / 70.0 | 102.6 / 69.7 |
| hold crossover (MHz) / margin (deg) | stab | 234 / 61.5 | 245 / 61.7 | 227 / 62.4 |
| t_transfer_ns, rise / fall | buffer_step | 14.0 / 14.9 | 10.2 / 16.1 | 11.6 / 11.3 |
| slew, rise / fall (V/us) | buffer_step | 173.5 / 167.2 | 155.6 / 150.9 | 183.4 / 170.6 |
| buffer and bias power (mW) | buffer_step | 1.612 | 1.146 | 2.173 |
| vn_uv (.noise) / vn_sampled_uv (estimate) | noise | 101.8 / 262 | 90.9 / 231 | 131.3 / 299 |
| open-loop gain at out = 0.3 / 0.6 / 0.9 V (dB) | stab | 56.9 / 59.0 / 56.7 | 59.4 / 60.7 / 52.8 | 44.3 / 51.7 / 54.2 |
| start_ratio | startup | 1.000 | 1.000 | 1.000 |

The open-loop gain misses the plan's 60 dB at out = 0.3 V at ff_hot, and the sampled-noise estimate is above the plan's 190 uV. Every other figure of D1, D2 and D9 is met.

## Array switches

Each plate reaches vref through an NMOS at L = 0.5 um beside a PMOS at L = 0.25 um, 77 um each for bit 9, halved each bit down. A trim capacitor follows its plate through a 2 um NMOS at L = 0.5 um. The array holds 150 MOSFETs (the aim was 140).

| figure | bench | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| plate_error_max_mv (limit 0.2) | array_blk | 0.0059 | 0.053 | 0.082 |
| trim_margin_cu, smallest of ten samples (at least 1) | array_weights | 2.87 | 3.17 | 3.08 |
| extra_weight_cu, largest of ten samples (0.3 at most) | array_weights | 0.072 | 0.076 | 0.074 |

## Drivers

Every phase is timed from the clk rise on rsil and MIM timers. The first cut of the drivers held 416 MOSFETs in dac_refdriver (519 before, 220 aimed at), with a hand-over skew of 104 to 431 ps. The first cut is in the netlist. A second cut, kept in the history of the main branch as the merge cd1247d and its revert 18ca3d7 and not in the netlist, holds 219: the booster is three devices and its bootstrap capacitor, the plate gates are switches from shared rails, and the code latches are gone, so d must hold until about 1 ns after p1 ends. It met its block rows better, but it broke the whole circuit (see below). dac_clockgen is unchanged at 74. doc/notes/drivers.md has the tables of the first cut.

| figure | bench | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| p1 / p2 / p3 width (ns) | clockgen_blk | 16.56 / 5.14 / 19.23 | 17.63 / 5.51 / 19.73 | 16.22 / 5.19 / 19.27 |
| smallest / largest gap (ns) | clockgen_blk | 0.50 / 0.52 | 0.83 / 0.97 | 0.32 / 0.34 |
| p3 start after the clk rise (ns) | clockgen_blk | 23.10 | 25.52 | 22.35 |
| hand-over skew (ps, limit 50), first / second cut | refdriver_blk | 206 / 26 | 431 / 39 | 104 / 12 |
| lowest inner node of the drivers (V), first / second cut | refdriver_blk | -0.55 / -0.046 | -0.58 / -0.051 | -0.50 / -0.051 |
| worst ordinary pair (V), first / second cut | refdriver_blk | 1.76 / 1.28 | 1.67 / 1.15 | 1.85 / 1.40 |

The clock generator meets its timeline at both duties. The second cut meets the hand-over in its block bench, and its inner nodes still pass their rails by a few tens of millivolts.

## The whole circuit with them

| netlist | convert at tt | convert at ff_hot |
|---|---|---|
| first blocks, plate switches rebuilt, reltol 1e-3 | runs to its end, max_error_lsb 0.459 | stops at 1.43 us |
| the same and the rebuilt buffer, reltol 1e-3 | stops at 2.03 us | |
| the same, reltol 3e-4 | runs to its end, max_error_lsb 1.44, 36 CPU-s a period | stops at 0.93 us |
| every block rebuilt, reltol 3e-4 | stops at 0.14 us | still running when the run was ended by hand (sfdr there stopped at 0.37 us) |

With the rebuilt buffer and plate switches the convert run at ss_cold (reltol 1e-3) came to 1.57 LSB, against 11.04 LSB with the first blocks, which is the repair D1 and D7 were after. A clean-clone run of every bench with all three blocks rebuilt, ended by hand after 20 minutes, had stopped in every whole-circuit run that had ended but one (settle at ss_cold), so those rows gave no figure, and at 36 CPU-s a period the runs that do finish would not fit the CI time. The netlist kept the first blocks until the stop was understood.

With the step held to 0.1 ns (doc/notes/ngspice_timestep.md) every block rebuilt runs convert to its end at all three corners: max_error_lsb 1.39 at tt, 4.34 at ss_cold and 1.10 at ff_hot, code 0 at 0.3012, 0.2954 and 0.3124 V, code 1023 at 0.8997, 0.8964 and 0.9075 V (the convert deck of `signoff sim signoff/verdigris.toml convert --corner CORNER`, run with ngspice on copies of its run folders, 28 CPU-s a period at tt). That is the netlist today.

The second cut of the drivers was then put in, with the step at 50 ps, and a clean-clone CI run of it gave max_error_lsb 7.84 at tt, 14.56 at ss_cold and 5.95 at ff_hot, and code 0 at 0.3169 V at ff_hot, out of its range. The whole-circuit benches change d 1 ns after the clk rise, far from the end of p1, so the longer hold time it needs is not the cause, and the cause was not found in the time left. The second cut was taken out again; the CI run was ended by hand once convert had finished.
