# Numerical floor of the sine

The whole-circuit testbenches run at ngspice's default tolerances (gear integration, reltol 1e-3). To check that the tolerances do not set the spurs we read, the sine of the sfdr testbench at tt was run twice on the same netlist: once as the bench runs it, and once with reltol ten times tighter (1e-4), everything else equal.

| run | reltol | sfdr_mid_trim_db | power_mw |
|---|---|---|---|
| `signoff sim signoff/verdigris.toml ... sfdr --corner tt` (the pre-CI run of README.md) | 1e-3 | 67.49 | 0.9808 |
| the same run folder, with `.option method=gear reltol=1e-4`, run directly with ngspice | 1e-4 | 67.55 | 0.9805 |

The two SFDR figures agree within 0.06 dB, against the 1 dB allowed, so the default tolerances are kept. The tight run took about 65 minutes against 25 for the default one, on a machine shared with other runs. Both are from the schematic with the trim words at mid-code.
