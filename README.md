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

The cells, their ports and the phase timing are in doc/cells.md. The design review and the run that covers each of its findings are in doc/design_review.rst.

## Results

<!-- results: written by tools/results_table.py from no run yet -->
<!-- results end -->

## Set-up

The project needs the EDA tools of this machine on PATH (ngspice, xschem, make) with the IHP SG13G2 kit under PDK_ROOT, Python 3 with numpy, scipy, matplotlib and pytest, and `signoff`, the sign-off command, which judges every bench against the locked limits. Only a run of `signoff run` whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed stands in signoff/pending.

Run the whole DAC on the 64-point sine at the typical corner and print its figures:

    make sine

Build everything from source, run the measurement scripts' tests and the whole sign-off:

    make test

## CPU time

<!-- cpu: written by tools/cpu_table.py from no run yet -->
<!-- cpu end -->
