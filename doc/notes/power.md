# Power

The specification allows at most 2.4 mW at typical, 1.2 V. Two rows judge it, both at tt on the 64-point sine (5 cycles, -0.5 dBFS, every trim word at 10000), each as the mean of pin voltage times current of vdda, vdds and vref over the 64 periods of the record (250 to 3450 ns):

| row | configuration | bench | array |
|---|---|---|---|
| power | signoff/verdigris.toml (locked) | sfdr, power_mw | dac_array's schematic, with its estimated wire loads |
| power_drawn | signoff/dac_array.toml (the project's own row) | sine_drawn, power_mw | dac_array as Magic extracts it from layout/dac_array.tcl |

signoff/dac_array.toml keeps dac_array's layout key, so every bench it runs simulates the extraction; the other cells are their schematics, which its [spice] include lists. benches/sine_drawn.sp is the sfdr bench's record, step and window with the supplies, out and p3 saved, and prints each rail apart as well as the total. meas/sine_drawn.py runs it twice side by side, as written and with 20 mV of 5 MHz on vdda and vdds, and power_drawn takes the run without ripple; the two runs also give the ripple rows psr_drawn and psr_drawn_continuous. The whole macro on the extracted array does not convert yet (signoff/pending, dac_array_extraction), so power_drawn weighs the switched capacitance of the drawing in a circuit whose held levels are wrong at some codes; the plates and gates switch as they do in a converting circuit, because the drivers and the clock generator follow the code and the clock alone.

## Where it goes

The plan gives the buffer 1.6 mW, the bias 0.05, the clock generator, drivers and latches 0.25, the reference charge 0.1 and the comparator 0.01, 2.0 mW in all.

- vdda carries the buffer (1.94 mW in buffer_step at tt), the bias (0.04 mW) and the comparator. The buffer's output stage (96 units) and first stage (24 units of tail in 26-unit fold sources) hold the hold loop at 60 degrees with the drawn feedback plate on out (doc/notes/dac_buffer.md), and each 0.1 mW taken from them costs about 1.3 degrees of that loop's margin of 1.5 degrees (see the failure below).
- vdds carries the clock generator (63.3 uA in clockgen_blk at tt, most of it the 1.67 pF of timer MIMs and the rsil's own capacitance, charged once a period), dac_refdriver (87 uA at tt in an earlier form of refdriver_blk, doc/notes/drivers.md) and the plate and gate wiring of the drawn array: its br and bg buses and its boosted gates carry up to 270 fF each in Magic's extraction, and a br bus rises by about 0.64 V a period on the sine (the CI record of b5fac2c at tt), so by that estimate the br buses alone take about 35 uW.
- vref carries the bottom-plate charge.

## Figures

| figure (mW, tt) | vdda | vdds | vref | total | run |
|---|---|---|---|---|---|
| power_drawn, extracted array | 2.040 | 0.252 | 0.081 | 2.373 | `signoff sim signoff/dac_array.toml power --corner tt --out build/signoff/pw12_tt` (the bench was named power then and ran the record without ripple alone) |
| power_drawn, extracted array with the reset-gate buses spaced | 2.027 | 0.248 | 0.081 | 2.355 | `signoff sim signoff/dac_array.toml sine_drawn --corner tt` |
| power, schematic array | | | | 2.230 | `signoff sim signoff/verdigris.toml sfdr --corner tt --samples 0 --out build/signoff/w13_sfdr_tt` |

The power bench on the extracted array took about an hour of CPU at tt (60.0 CPU-minutes in the run above, on a machine running five other simulations), against 33 for the sfdr bench on the schematic in the CI run of b5fac2c. sine_drawn runs that record twice side by side; in the sine_drawn run above each took 44.8 to 44.9 CPU-minutes on a machine running six to ten simulations.

## Failures

| failure | cause | fix |
|---|---|---|
| 2.437 mW at tt on the extracted array (vdda 2.040, vdds 0.316, vref 0.081 mW), against 2.4 mW, while the schematic array gave 2.29 mW | the buffer, re-sized for the hold loop with the drawn feedback plates (output stage 72 to 96 units, tail and fold 22 and 24 to 24 and 26 units), draws about 0.37 mW more on vdda than before, and the switched wiring of the drawing adds about 0.13 mW, mostly on vdds (br and bg buses, boosted gates) and vref | the clock generator's timer MIMs cut to a third (0.67, 0.33 and 0.67 pF) with their rsil lengthened to 1894, 1271 and 2351 um, so its vdds current falls from 116.9 to 63.3 uA at tt with every phase within 0.2 ns of before (clockgen_blk, doc/notes/drivers.md); 2.373 mW (vdds 0.252 mW) |

Tried first on the buffer, in copies of the build (stab and buffer_step at tt and ss_cold, `signoff sim signoff/verdigris.toml BENCH --corner CORNER`, read once and not kept); the smallest margin of the hold loops against 61.53 and 61.58 degrees now:

| attempt | change | hold margin at tt / ss_cold (deg) | transfer at ss_cold (ns) | buffer power at ss_cold (mW) |
|---|---|---|---|---|
| 1 | output stage 88 units (MNO 44 fingers) | 60.24 / 60.09 | 16.81 | 1.300 (1.374 now) |
| 2 | output stage 80 units | 58.75 / 58.34 | not run | not run |
| 3 | fold sources 25 units | 61.22 / 61.12 | 16.84 | 1.358 |
| 4 | output stage 92 units on 5 um fingers, fold 25 units | 60.75 / 60.54 | 16.86 | 1.331 |

MNO and MNB4 on 5 um fingers rather than 4.5 um, MPO of 24 fingers, or RC shortened to 4.4 um moved the margin by 0.3 degrees or less with 88 units. Only the fold sources of 25 units keep the hold loop a degree above its row, and they save about 0.02 mW (0.016 mW at ss_cold), so the buffer keeps its sizes and the clock generator, the largest load on vdds, gives the margin back. Its MIMs were first halved (1, 0.5 and 1 pF on 1357, 925 and 1700 um of rsil), which gave 2.387 mW (vdds 0.266 mW) in the same run on a copy of the build; at a third they give 2.373 mW. At a quarter (lengths scaled in the ratio of the MIMs alone) p1 grew by 11 % and p2 by 27 % at tt and p3 ran past the period, because the rsil's own capacitance then takes a large share of each timer; that size was not pursued. The timers at a third cost supply rejection at ss_cold: psr's spur there is -46.40 dBc against -49.36 with the first timers (both with a 50 ps step), within the -46 dBc row by 0.4 dB (doc/notes/drivers.md, Timers).
