# Array switches

dac_array holds the bit units, the dummy, the trims and both feedback capacitors, and the switches that sit right at their plates. Every bottom plate has its own copy of dac_plate_switch, and every trim capacitor its own copy of dac_trim_switch. Both are leaf cells drawn once and placed by symbol. tools/dac_array.py writes all three schematics, so edit the generator and run `make all`.

## Bottom-plate switches

A plate goes to vref through a transmission gate and to vss through an NMOS of minimum length. The reference side needs both halves of the gate at ss_cold, where a 0.6 V node leaves little overdrive for either device (doc/devices.rst, bottom-plate reference switches). The NMOS is at L = 0.5 um with br on its gate. The PMOS is at L = 0.25 um with its gate on a local inverter of br, so the only gate signals the cell needs are br and bg from dac_refdriver.

| device | bit 9 | scaling | reason |
|---|---|---|---|
| NMOS to vref, L = 0.5 um | 77 um, 16 fingers | halves each bit down, 1 um at least | 45 kohm um at ss_cold |
| PMOS to vref, L = 0.25 um | 77 um, 16 fingers | as the NMOS | 47 kohm um at ss_cold, about 300 ohm with the NMOS for bit 9 |
| NMOS to vss, L = 0.13 um | 16 um | halves each bit down, 0.3 um at least | unchanged, full vdds of overdrive |
| local inverter, L = 0.13 um | 1.5 um NMOS, 3 um PMOS | with the gate, 0.15 um at least | turns the PMOS off before bg rises |

The per-bit widths (wr, wg, wi and the finger counts ngr and ngg) are instance parameters of dac_plate_switch. The fingers stay at 5 um or less because the kit's PMOS cards lose most of their current in wider fingers (doc/notes/wide_pmos_fingers.md). A DC check of the bit-9 cell at ss_cold gives 196 ohm from plate to vref, against 16 Mohm for the same PMOS drawn as a single finger.

Bits 0 to 2 and the dummy are held at 1 um, which keeps their plates (one to four units plus about 5 fF of wiring) near 1 ns at ss_cold. The long reference devices leak about 1.6 nA per micron at ff_hot when off, so a plate sitting on vss through its small vss switch rests 0.04 to 0.08 mV above vss there. This offset is static and does not matter for the transfer.

The new gates load dac_refdriver more than before. Charge drawn from each gate over a full edge at tt, with the plate moving:

| bit | 9 | 8 | 7 | 6 | 5 | 4 | 3 | 0 to 2, dummy |
|---|---|---|---|---|---|---|---|---|
| br (fF) | 165 | 83 | 42 | 22 | 13 | 7.2 | 4.4 | 3.9 |
| bg (fF) | 22 | 12 | 6.9 | 3.4 | 1.7 | 0.8 | 0.5 | 0.5 |

## Trim switches

A trim capacitor that is on follows its bit's plate through an NMOS at L = 0.5 um and 2 um wide (23 kohm at ss_cold, 0.8 ns into the four-unit trim). One that is off sits on vss through a minimum NMOS driven by a static inverter of its trim bit. The PMOS that the first cut had beside the pass device is gone. At L = 0.13 um it gave 88 kohm at ss_cold, so the single long NMOS follows the plate faster than the old pair did.

Four devices a trim bit is the least that keeps both rules with active-high trim words: the park device needs the complement of the trim bit, and a PMOS cannot pull a node to vss. With the complement brought in as a port from the calibration logic, the inverter would go and each trim bit would take two devices.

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

From the schematic, `signoff sim signoff/verdigris.toml array_blk --corner CORNER`:

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| plate_error_max_mv, largest distance at the end of p1e or p3 (mV) | 0.0059 | 0.053 | 0.082 |
| step_residue_max_pct, largest residue of a p2 step when p3 starts (%) | 0.10 | 0.59 | 0.05 |
| trim_error_max_mv, trims at code 16 against their plates (mV) | 0.0010 | 0.043 | 0.0031 |

The worst plate at ss_cold is bit 9. It rises through its transmission gate in p2 while vref, fed through 50 ohm, dips by about 30 mV and recovers with a time constant near 1.5 ns, so the plate is 0.59 % short of vref when p3 starts. When S_X closes, T steps and pulls bit 9's plate down by about 49 mV through C_9, and the plate is back within 0.053 mV of vref at the end of p3. At ff_hot the figure is the leakage offset of the plates on vss. The plates that fall through their vss switches in p2 stay inside the same bounds.

## Feedback capacitors and top-plate switches

S_T, S_X, the S_X dummy and the four switches of each feedback capacitor are unchanged. Two things seen in the array_blk run at tt (period 0, C_FB joining) bear on the settling timeline:

- The idle capacitor's plates float from the end of its reset (16 ns) to p3 (22 ns), with only about 60 fF each to ground. When the 20 um reset switches open, their charge and gate coupling pull both plates from 0.6 V to 0.47 V. The capacitor still joins empty (its two plates stay within 0.1 mV of each other), but the X-side plate takes about 8 fC from x when it joins, the same every period. That is an offset near 1 mV on out, and any difference between the A and B reset switches shows at half the sample rate.
- The out-side switch of the joining capacitor closes 0.24 ns after its x-side one (50 % of the gate swing), because the 10 kohm rppd that delays the opening of the out-side switch also delays its closing. The x-side plate meets the array's charge with the out side still floating, and x jumps by about 0.12 V in the block run before the out side closes.

## Failures met

- The first netlist with the placed leaf cells held "IS MISSING" comments in place of the instances. xschem/xschemrc adds its own folder through `[info script]`, which is empty when xschem reads the rc file, so a symbol was found only by an absolute path. The Makefile now exports XSCHEM_USER_LIBRARY_PATH, which the kit's rc file appends to the library path.
- Widths written as `w={wr}` lost a brace in xschem's attribute parser. Quoted expressions (`w='wr'`) pass through to ngspice unchanged.
- In the first array_blk deck every plate read 120 mV off. ngspice's control language takes `>` as output redirection, so each comparison wrote a file instead of comparing. The deck now compares with `gt` and `le`.
