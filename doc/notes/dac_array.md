# Array switches

dac_array holds the bit units, the dummy, the trims and both feedback capacitors, and the switches that sit right at their plates. Every bottom plate has its own copy of dac_plate_switch, and every trim capacitor its own copy of dac_trim_switch. Both are leaf cells drawn once and placed by symbol. tools/dac_array.py writes all three schematics, so edit the generator and run `make all`.

## Bottom-plate switches

A plate goes to vref through a transmission gate and to vss through an NMOS of minimum length. The reference side needs both halves of the gate at ss_cold, where a 0.6 V node leaves little overdrive for either device (Devices, section "Bottom-plate reference switches"). The NMOS is at L = 0.5 um with br on its gate. The PMOS is at L = 0.25 um with its gate on a local inverter of br, so the only gate signals the cell needs are br and bg from dac_refdriver.

The widths were first scaled down from bit 9's by the bit's units, for plates with 5 to 11 fF of wiring. The drawn plates carry far more (table below), and the widths were set again on the extracted array at ss_cold. Bits 0 to 4 and the dummy now take bit 5's NMOS, so every br up to bit 5 carries about the same gate load, and dac_refdriver needs no pads on them. The PMOS of bits 4 to 8 grows beyond its NMOS, because its gate hangs on the local inverter, which adds only its own input to br. Bit 6's NMOS doubles to that of bit 7. Widths are in um, with the finger count in parentheses where it is more than one:

| bit | NMOS to vref, L = 0.5 um | PMOS to vref, L = 0.25 um | NMOS to vss, L = 0.13 um | local inverter, NMOS and PMOS |
|---|---|---|---|---|
| 9 | 77 (16) | 77 (16) | 16 (4) | 1.5, 3 |
| 8 | 38.5 (8) | 77 (16) | 8 (2) | 1.5, 3 |
| 7 | 19.25 (4) | 57.75 (12) | 4 | 1.12, 2.24 |
| 6 | 19.25 (4) | 38.5 (8) | 4 | 0.75, 1.5 |
| 5 | 4.8 | 14.4 (3) | 1.5 | 0.28, 0.56 |
| 4 | 4.8 | 9.6 (2) | 1 | 0.19, 0.38 |
| 0 to 3, dummy | 4.8 | 4.8 | 1 | 0.15, 0.3 |

The NMOS at L = 0.5 um gives 45 kohm um at ss_cold and the PMOS at L = 0.25 um 47 kohm um (Devices, section "Results"). The local inverter turns the PMOS off before bg rises, and its width follows the PMOS (1.5 um for 77 um, 0.15 um at least). The vss switch has the full vdds of overdrive.

The per-bit widths (wr, wp, wg, wi and the finger counts ngr, ngp and ngg) are instance parameters of dac_plate_switch. The fingers stay at 5 um or less because the kit's PMOS cards lose most of their current in wider fingers (the note "Wide PMOS fingers lose their current"). An operating point of the bit-9 cell alone at ss_cold, with the plate 10 mV below vref, gave 196 ohm from plate to vref, and 16 Mohm for the same PMOS drawn as a single finger (a one-off deck on the schematic netlist, not kept as a testbench).

The bottom-plate wiring of the drawn array, from Magic's extraction (`signoff extract signoff/dac_array.toml dac_array`), is now the wire load CWB of each plate in the schematic, lumped to vss:

| plate | b0 | b1 | b2 | b3 | b4 | b5 | b6 | b7 | b8 | b9 | bx |
|---|---|---|---|---|---|---|---|---|---|---|---|
| units | 1 | 2 | 4 | 8 | 16 | 32 | 60 | 124 | 252 | 508 | 1 |
| wiring (fF) | 72 | 107 | 127 | 137 | 166 | 211 | 1153 | 1538 | 1946 | 2706 | 110 |

In the drawn array a good part of the wiring of bits 6 to 9 is coupling between their own tracks, which loads a plate only while its neighbour moves the other way, so the schematic is the harsher of the two for these bits.

At ff_hot a plate resting on vss sits a little away from it at both judged instants. We take this to be the off current of the long reference devices (about 1.6 nA per micron at ff_hot, Devices, section "Results") through the vss switch. It is static and does not matter for the transfer.

The table gives the charge drawn from each gate over a full edge, divided by vdds, from a one-off transient of the cells alone at tt with a 1 pF plate (not kept as a testbench). The same deck gave 12.3 fF on br and 2.0 fF on bg for bit 5's former switch, and 4.1 and 0.6 fF for the former 1 um switches:

| bit | 9 | 8 | 7 | 6 | 5 | 4 | 0 to 3, dummy |
|---|---|---|---|---|---|---|---|
| br (fF) | 161 | 86 | 46 | 44 | 12.9 | 12.4 | 12.3 |
| bg (fF) | 26 | 14 | 7.9 | 7.9 | 3.0 | 2.0 | 2.0 |

Against the former switches, br of bits 5, 7 and 8 carries about 4 to 10 % more, through the wider local inverters, and br of bit 6 twice as much. dac_refdriver's pads on br of bits 0 to 4 and the dummy, which brought them to bit 5's load, are gone. Bit 6's plate-gate driver, two copies of the unit that drives bit 5, would need four for its former edge.

## Trim switches

A trim capacitor that is on follows its bit's plate through an NMOS at L = 0.5 um, 10 um wide in two fingers (4.5 kohm at ss_cold). One that is off sits on vss through a minimum NMOS driven by a static inverter of its trim bit. The PMOS that the first cut had beside the pass device is gone. At L = 0.13 um it gave 88 kohm at ss_cold, so the single long NMOS follows the plate faster than the old pair did. The drawn trim nets carry 190 to 270 fF of wiring besides their units, and the first pass device, 2 um wide, left the four-unit trims 42 mV short of their plates at the end of p1e at ss_cold on the extracted array (trim_error_max_mv in array_blk). The trim words are static, so the wider gate costs no timing.

Four devices a trim bit is the least that keeps both rules with active-high trim words, because the park device needs the complement of the trim bit and a PMOS cannot pull a node to vss. With the complement brought in as a port from the calibration logic, the inverter would go and each trim bit would take two devices.

## Device count

| part | MOSFETs |
|---|---|
| 11 bottom plates, 5 each | 55 |
| 20 trim bits, 4 each | 80 |
| series node of the 0.25-unit trims | 4 |
| feedback capacitors, 4 switches each | 8 |
| S_T, S_X and the S_X dummy | 3 |
| total | 150 (159 in the first cut) |

## Plate settling

The array_blk testbench runs dac_array alone on the phase timeline, with codes 0, 1023, 511 and 512 after a first period of code 0, so that bit 9 falls in p1 and rises in p2 while the other bits do the reverse. Every gate comes from a source through 100 ohm, br and bg with 1 ns edges (10 to 90 %) and a 0.2 ns gap, the boosted gates with 0.3 ns edges. x and out are each 0.6 V through 100 ohm, vref comes through 50 ohm into dac_decap, and the trims are at code 16. A plate's level is vref while its br is high and 0 otherwise, taken at the same instant.

From the schematic with the first switches and the estimated wire loads, `signoff sim signoff/verdigris.toml array_blk --corner CORNER`, before the layout key came into the configuration:

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| plate_error_max_mv, largest distance at the end of p1e or p3 (mV) | 0.0059 | 0.053 | 0.082 |
| step_residue_max_pct, largest residue of a p2 step when p3 starts (%) | 0.10 | 0.59 | 0.05 |
| trim_error_max_mv, trims at code 16 against their plates (mV) | 0.0010 | 0.043 | 0.0031 |

The worst plate at ss_cold is bit 9. It rises through its transmission gate in p2 while vref, fed through 50 ohm, dips by about 30 mV and recovers with a time constant of about 1.3 ns, so the plate is 0.59 % short of vref when p3 starts. When S_X closes, T steps and pulls bit 9's plate down by about 49 mV through C_9, and the plate is back within 0.053 mV of vref at the end of p3. At ff_hot the figure is the offset of the plates resting on vss. In a rerun of the same deck at ss_cold with every plate saved, the plates that fall through their vss switches in p2 (code 511) were within 0.14 % of their step when p3 started (bit 4 the worst), so the vss switches kept their first-cut sizes then.

Those plates carried 5 to 11 fF of estimated wiring. On the drawn array, with the switches sized again, plate_error_max_mv is 0.059 mV at tt, 0.52 mV at ss_cold (missed) and 0.17 mV at ff_hot, and the schematic with the extracted wire loads gives 0.66 mV at ss_cold (the note "Drawn array", section "Plate settling"). tests/faults/plate_nmos_on_bg.patch puts bg on the NMOS of every reference switch, in the schematic and in the drawn array alike, and array_blk on the faulted extraction read 405, 437 and 344 mV at tt, ss_cold and ff_hot (`signoff run signoff/verdigris.toml --only faults -j 1`, stopped once it went on to the unbroken whole-circuit benches).

## Feedback capacitors and top-plate switches

S_T, S_X, the S_X dummy and the four switches of each feedback capacitor are unchanged. Two things seen in reruns of the array_blk deck at tt and ss_cold with more nodes saved (period 0, C_FB joining) bear on the settling timeline:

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
