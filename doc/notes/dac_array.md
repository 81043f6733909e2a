# Array switches

dac_array holds the bit units, the dummy, the trims and both feedback capacitors, and the switches that sit right at their plates. Every bottom plate has its own copy of dac_plate_switch, and every trim capacitor its own copy of dac_trim_switch. Both are leaf cells drawn once and placed by symbol. tools/dac_array.py writes all three schematics, so edit the generator and run `make all`.

## Bottom-plate switches

A plate goes to vref through a transmission gate and to vss through an NMOS of minimum length. The reference side needs both halves of the gate at ss_cold, where a 0.6 V node leaves little overdrive for either device (Devices, section "Bottom-plate reference switches"). The NMOS is at L = 0.5 um with br on its gate. The PMOS is at L = 0.25 um with its gate on a local inverter of br, so the only gate signals the cell needs are br and bg from dac_refdriver.

| device | bit 9 | scaling | reason |
|---|---|---|---|
| NMOS to vref, L = 0.5 um | 77 um, 16 fingers | halves each bit down, 1 um at least | 45 kohm um at ss_cold |
| PMOS to vref, L = 0.25 um | 77 um, 16 fingers | as the NMOS | 47 kohm um at ss_cold, about 300 ohm with the NMOS for bit 9 |
| NMOS to vss, L = 0.13 um | 16 um | halves each bit down, 0.3 um at least | unchanged, full vdds of overdrive |
| local inverter, L = 0.13 um | 1.5 um NMOS, 3 um PMOS | with the gate, 0.15 um at least | turns the PMOS off before bg rises |

The per-bit widths (wr, wg, wi and the finger counts ngr and ngg) are instance parameters of dac_plate_switch. The fingers stay at 5 um or less because the kit's PMOS cards lose most of their current in wider fingers (the note "Wide PMOS fingers lose their current"). An operating point of the bit-9 cell alone at ss_cold, with the plate 10 mV below vref, gave 196 ohm from plate to vref, and 16 Mohm for the same PMOS drawn as a single finger (a one-off deck on the schematic netlist, not kept as a testbench).

Bits 0 to 2 and the dummy are held at 1 um, which keeps their plates (one to four units plus about 5 fF of wiring) near 1 ns at ss_cold. At ff_hot a plate resting on vss sits 0.04 to 0.08 mV away from it at both judged instants. We take this to be the off current of the long reference devices (about 1.6 nA per micron at ff_hot, Devices, section "Results") through the small vss switch. It is static and does not matter for the transfer.

The new gates load dac_refdriver more than before. The table gives the charge drawn from each gate over a full edge, divided by vdds, from a one-off transient of the cells alone at tt with a 1 pF plate (not kept as a testbench):

| bit | 9 | 8 | 7 | 6 | 5 | 4 | 3 | 0 to 2, dummy |
|---|---|---|---|---|---|---|---|---|
| br (fF) | 165 | 83 | 42 | 22 | 13 | 7.2 | 4.4 | 3.9 |
| bg (fF) | 22 | 12 | 6.9 | 3.4 | 1.7 | 0.8 | 0.5 | 0.5 |

## Trim switches

A trim capacitor that is on follows its bit's plate through an NMOS at L = 0.5 um and 2 um wide (23 kohm at ss_cold, 0.8 ns into the four-unit trim). One that is off sits on vss through a minimum NMOS driven by a static inverter of its trim bit. The PMOS that the first cut had beside the pass device is gone. At L = 0.13 um it gave 88 kohm at ss_cold, so the single long NMOS follows the plate faster than the old pair did.

Four devices a trim bit is the least that keeps both rules with active-high trim words, because the park device needs the complement of the trim bit and a PMOS cannot pull a node to vss. With the complement brought in as a port from the calibration logic, the inverter would go and each trim bit would take two devices.

## Device count

| part | MOSFETs |
|---|---|
| 11 bottom plates, 5 each | 55 |
| 20 trim bits, 4 each | 80 |
| series node of the 0.25-unit trims | 4 |
| feedback capacitors, 5 switches each | 10 |
| S_T, S_X and the S_X dummy | 3 |
| total | 152 (159 in the first cut) |

## Plate settling

The array_blk testbench runs dac_array alone on the phase timeline, with codes 0, 1023, 511 and 512 after a first period of code 0, so that bit 9 falls in p1 and rises in p2 while the other bits do the reverse. Every gate comes from a source through 100 ohm, br and bg with 1 ns edges (10 to 90 %) and a 0.2 ns gap, the boosted gates with 0.3 ns edges. x and out are each 0.6 V through 100 ohm, vref comes through 50 ohm into dac_decap, and the trims are at code 16. A plate's level is vref while its br is high and 0 otherwise, taken at the same instant.

From the schematic, `signoff sim signoff/verdigris.toml array_blk --corner CORNER`:

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| plate_error_max_mv, largest distance at the end of p1e or p3 (mV) | 0.0059 | 0.053 | 0.082 |
| step_residue_max_pct, largest residue of a p2 step when p3 starts (%) | 0.10 | 0.59 | 0.05 |
| trim_error_max_mv, trims at code 16 against their plates (mV) | 0.0010 | 0.043 | 0.0031 |

The worst plate at ss_cold is bit 9. It rises through its transmission gate in p2 while vref, fed through 50 ohm, dips by about 30 mV and recovers with a time constant of about 1.3 ns, so the plate is 0.59 % short of vref when p3 starts. When S_X closes, T steps and pulls bit 9's plate down by about 49 mV through C_9, and the plate is back within 0.053 mV of vref at the end of p3. At ff_hot the figure is the offset of the plates resting on vss. In a rerun of the same deck at ss_cold with every plate saved, the plates that fall through their vss switches in p2 (code 511) were within 0.14 % of their step when p3 started (bit 4 the worst), so the vss switches keep their first-cut sizes.

These figures are from the schematic, whose plates carried 5 to 11 fF of estimated wiring. The drawn plates carry 70 to 200 fF for bits 0 to 5, and on the extracted array plate_error_max_mv is 0.42 at tt and 9.98 at ss_cold (the note "Drawn array", section "Results").

## Feedback capacitors and top-plate switches

Each feedback capacitor joins x through a 20 um NMOS and out through a 40 um NMOS, both on its boosted gate, the out-side one behind 10 kohm, and two 20 um NMOS reset its plates to vref. Beside the out-side NMOS a 60 um PMOS on gfa_b (gfb_b) closes the same switch: near the top of the output range the boosted gate, about 10/11 of vref + vdds, leaves the NMOS about 0.6 V of gate drive above a source at 0.9 V at ss_cold, too little for the buffer's hold loop with the out-side plate (about 1.2 pF) behind the switch (doc/notes/dac_buffer.md). gfa_b reaches the PMOS through 10 kohm in dac_refdriver, so the PMOS, like the NMOS, opens after the x side: in refdriver_blk gfa_b and gfb_b cross half of vdds 0.38 to 0.53 ns after their boosted gates cross 1.1 V at tt, ss_cold and ff_hot (`signoff sim signoff/verdigris.toml refdriver_blk --corner CORNER`). S_T, S_X and the S_X dummy are unchanged. Two things seen in reruns of the array_blk deck at tt and ss_cold with more nodes saved (period 0, C_FB joining) bear on the settling timeline:

- The idle capacitor's plates float from the end of its reset (16 ns) to p3 (22 ns), with only about 60 fF each to ground. Both plates are at 0.600 V during the reset (ss_cold) and at 0.47 V when p3 starts (tt and ss_cold). The likely cause is the channel charge and gate coupling of the 20 um reset switches as they open. The capacitor still joins empty (its two plates are within 0.1 mV of each other), but by our estimate its x-side plate takes about 8 fC from x as it comes up to 0.6 V. That charge does not depend on the code, so it is an offset near 1 mV on out, and any difference between the A and B reset switches would show at half the sample rate.
- The out-side switch of the joining capacitor closes 0.24 ns (tt) to 0.26 ns (ss_cold) after its x-side one, at 50 % of the gate swing, because the 10 kohm rppd that delays the opening of the out-side switch also delays its closing. The x-side plate meets the array's charge with the out side still floating, and x, held only through 100 ohm in the block run, jumps by 0.08 V (ss_cold) to 0.12 V (tt) before the out side closes. In the macro, x is the buffer's input and has no such hold.

## Weights

The array_weights testbench measures the MSB weights by charge, the way the calibration weighs them. T is held at 0.6 V through S_X and a 10 ohm source on x, and the charge into that source is integrated over a 12 ns window after each step. The unit Cu is C_FA/1024 from the first window, where out falls by 0.3 V across C_FA. Then bits 0 to 5 and the dummy rise together, which gives their sum, and each MSB rises in turn while the bits below it fall:

| window | step | gives |
|---|---|---|
| 8 ns | out falls by 0.3 V | Cu |
| 20 ns | bits 0 to 5 and Cd rise | their sum, lower_cu |
| 32 ns | bit 6 rises, bits 0 to 5 and Cd fall | weight6_cu |
| 44 ns | bit 7 rises, bit 6 falls | weight7_cu |
| 56 ns | bit 8 rises, bit 7 falls | weight8_cu |
| 68 ns | bit 9 rises, bit 8 falls | weight9_cu |

Each weight takes the plate steps as measured at the end of its window, so a plate that is still a little short of its level does not bias it. A plate or out that misses its step fails the run, and no figure is printed. Every trim word is at code 0.

From the weights the bench runs the calibration in order from bit 6 up. The trim an MSB needs is the sum of the bits below it and Cd, with the lower MSBs at their trimmed weights, less its own weight. That trim is rounded to a code at 0.25 units a step (code 16 is 4 units, the nominal), and the code sets the weight the next bit is weighed against. The figures are:

| figure | meaning |
|---|---|
| excess6_cu to excess9_cu | MSB weight less the sum below it, every trim at code 0 |
| trim6_cu to trim9_cu, trim6_code to trim9_code | trim that each MSB needs against the trimmed bits below it |
| trim_margin_cu | smallest distance of any needed trim from 0 or 7.75 units, 1 unit or more |
| extra_weight_cu | distance of bits 0 to 5 and Cd together from 64 units, 0.3 units or less |

From the schematic, `signoff sim signoff/verdigris.toml array_weights --corner CORNER` without mismatch:

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| cu_ff | 6.320 | 6.918 | 5.721 |
| trim9_cu | 3.960 | 4.004 | 4.065 |
| trim_margin_cu | 3.745 | 3.746 | 3.685 |
| extra_weight_cu | 0.007 | 0.011 | 0.012 |

With mismatch, `signoff sim signoff/verdigris.toml array_weights -j 2 --corner CORNER --samples 10`, over the ten samples:

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| trim6_cu to trim9_cu | 3.39 to 4.88 | 3.44 to 4.58 | 3.51 to 4.67 |
| trim_margin_cu, smallest | 2.87 | 3.17 | 3.08 |
| extra_weight_cu, largest | 0.072 | 0.076 | 0.074 |

Without mismatch the schematic has no capacitance from a bottom plate to T other than its own units, so every trim should come out at exactly 4 units and extra_weight_cu at 0. The figures above stay within 0.07 units of that, which is the accuracy of the measurement itself. The spread with mismatch comes from the kit's MIM mismatch (1 % over the square root of the area, 0.5 % a unit), drawn separately for every unit. A run takes about a minute.

## Failures met

- The first netlist with the placed leaf cells held "IS MISSING" comments in place of the instances. xschem/xschemrc adds its own folder through `[info script]`, which is empty when xschem reads the rc file, so a symbol was found only by an absolute path. The Makefile now exports XSCHEM_USER_LIBRARY_PATH, which the kit's rc file appends to the library path.
- Widths written as `w={wr}` lost a brace in xschem's attribute parser. Quoted expressions (`w='wr'`) pass through to ngspice unchanged.
- The first array_weights runs fed vref through 50 ohm, as the other testbenches do. Bit 9's weight came out 0.35 units low at ss_cold, because vref recovers from a bit-9 step with a time constant near 1.3 ns, the plates still follow it at the end of the window, and their current holds T about 0.15 mV above x. vref now comes through 5 ohm in that testbench.
- In the first array_blk deck every plate read 120 mV off. ngspice's control language takes `>` as output redirection, so each comparison wrote a file instead of comparing. The deck now compares with `gt` and `le`.
