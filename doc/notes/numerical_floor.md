# Numerical floor of the sine

The whole-circuit testbenches run at ngspice's default tolerances (gear integration, reltol 1e-3). To check that the tolerances do not set the spurs we read, the sine of the sfdr testbench at tt was run twice on the same netlist: once as the bench runs it, and once with reltol ten times tighter (1e-4), everything else equal.

| run | reltol | sfdr_mid_trim_db | power_mw |
|---|---|---|---|
| `signoff sim signoff/verdigris.toml ... sfdr --corner tt` (the pre-CI run of README.md) | 1e-3 | 67.49 | 0.9808 |
| the same run folder, with `.option method=gear reltol=1e-4`, run directly with ngspice | 1e-4 | 67.55 | 0.9805 |

The two SFDR figures agree within 0.06 dB, against the 1 dB allowed, so the default tolerances are kept. The tight run took about 65 minutes against 25 for the default one, on a machine shared with other runs. Both are from the schematic with the trim words at mid-code.

## The step limit of the whole-circuit decks

The whole-circuit decks hold the step to 0.1 ns (doc/notes/ngspice_timestep.md). To see what that limit leaves in the figures, the convert run of each corner (`signoff sim signoff/verdigris.toml convert --corner CORNER` on the netlist as it stands, with the 4 um V+ sampling switch) was run again on a copy of its run folder with the limit at 0.05 ns, everything else equal, directly with ngspice, and the copy's record was read with meas/convert.py. The differences of the held samples come from a short script, not kept, that read both records at the same sample instants as meas/convert.py.

| corner | max_error_lsb, 0.1 ns / 0.05 ns | largest difference of a held sample | mean difference | analysis time, 0.1 ns / 0.05 ns |
|---|---|---|---|---|
| tt | 1.025 / 1.256 | 0.25 mV | +0.15 mV | 1,718 s / 2,285 s |
| ss_cold | 1.163 / 1.362 | 0.21 mV | -0.09 mV | 1,599 s / 2,068 s |
| ff_hot | 1.068 / 1.235 | 0.26 mV | -0.17 mV | 1,712 s / 2,097 s |

The held samples move by 0.26 mV (0.45 LSB) at most, and the endpoint error by 0.17 to 0.23 LSB, against the 2 LSB of the function row. Most of the difference is a common offset, which the endpoint line takes out. The runs shared the machine with up to seven others, so their times compare only roughly. The sine benches were not run at the two limits.
