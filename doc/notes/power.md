# Power

The specification allows at most 2.4 mW at typical, 1.2 V. Two rows judge it, both at tt on the 64-point sine (5 cycles, -0.5 dBFS, every trim word at 10000), each as the mean of pin voltage times current of vdda, vdds and vref over the 64 periods of the record (250 to 3450 ns):

| row | configuration | bench | array |
|---|---|---|---|
| power | signoff/verdigris.toml (locked) | sfdr, power_mw | dac_array's schematic, with its estimated wire loads |
| power_drawn | signoff/dac_array.toml (the project's own row) | power, power_mw | dac_array as Magic extracts it from layout/dac_array.tcl |

signoff/dac_array.toml keeps dac_array's layout key, so every bench it runs simulates the extraction; the other cells are their schematics, which its [spice] include lists. benches/power.sp is the sfdr bench's record, step and window with the supplies alone saved, and prints each rail apart as well as the total. The whole macro on the extracted array does not convert yet (signoff/pending, dac_array_extraction), so power_drawn weighs the switched capacitance of the drawing in a circuit whose held levels are wrong at some codes; the plates and gates switch as they do in a converting circuit, because the drivers and the clock generator follow the code and the clock alone.

## Figures

| figure (mW, tt) | vdda | vdds | vref | total | run |
|---|---|---|---|---|---|
| power_drawn, extracted array | 2.040 | 0.316 | 0.081 | 2.437 | `signoff sim signoff/dac_array.toml power --corner tt` on the commit that adds the power bench |
| power, schematic array | | | | 2.294 | sfdr at tt in the clean-clone CI run of b5fac2c |

The plan gives the buffer 1.6 mW, the bias 0.05, the clock generator, drivers and latches 0.25, the reference charge 0.1 and the comparator 0.01. On the extracted array vdda carries the buffer (1.94 mW in buffer_step at tt), the bias and the comparator; vdds carries the clock generator (116.9 uA in clockgen_blk at tt, most of it the 5 pF of timer MIMs charged once a period), dac_refdriver and the plate and gate wiring of the drawn array, whose br and bg buses and boosted gates carry up to 270 fF each; vref carries the bottom-plate charge.

The power bench on the extracted array took 56 CPU-minutes at tt, against 33 for the sfdr bench on the schematic in the CI run of b5fac2c.
