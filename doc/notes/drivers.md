# Clock generator, reference driver and comparator

These three cells run on the digital side of the macro. dac_clockgen makes the phases from the rising clk edge, dac_refdriver turns the code and the phases into bottom-plate gates and bootstrapped switch gates, and dac_comparator gives the calibration logic its decision. All of them are xschem schematics built from kit devices, rppd, rsil and cap_cmim only. tools/drivers.py writes the schematics of dac_clockgen, dac_refdriver and the leaf cells of dac_refdriver, with the reason for each size beside the device. Every figure below is from a schematic run of the block bench named with each table (kit models, junction areas computed by the model, and the estimated wire loads drawn in the benches).

## Clock generator

Every phase is timed from the rising clk edge, so neither the clk duty nor the corner moves the transfer. The clk fall is not used at all.

| phase | starts | ends |
|---|---|---|
| p1, p1e | 0.3 to 0.6 ns after the clk rise | p1e when the p1 timer fires (about 16 ns), p1 0.3 to 0.5 ns later |
| p2 | when a gap RC after the p1 timer runs out | on the p2 timer, about 5 ns |
| p3 | when a gap RC after the p2 timer runs out | on the p3 timer, 19 ns |

After p3 every phase stays low until the next clk rise. p2 and p3 are each held by a NOR latch, set when the timer of the phase before fires and reset by the next p1e (p2) or p1 (p3). The p1 timer is reset by the clk fall, which comes after it has fired at every duty, while p2 and p3 run on past the clk fall. p1 is also gated by p3 low, so the order of the phases holds even if a timer ran long.

### Timers

A timer is a node precharged to vdds by a 4 um PMOS while its start signal is low, and discharged through an rsil into a MIM once the start rises. A detector inverter (1 um NMOS, 0.8 um PMOS) sees only one small inverter, and a second inverter gives the timer its fired output.

We first built the timers from rppd and MIM, as the gap delays were. The product of an rppd and a MIM moves by about a fifth each way over the corners (up at ss_cold, down at ff_hot), and no detector threshold made up for that. A detector near the NMOS threshold made ss_cold slower still, because its weak PMOS needed the node to fall far below the threshold before the output moved. The silicided poly resistor (rsil) rises with temperature while the MIM falls, so their product holds within a few percent over the three corners. These spreads come from short trial decks of the kit's resistor and MIM models at the three corners, which were not kept. The price is length: the p1 timer is a 1894 um rsil (0.5 um wide) into a 21.08 um square MIM (0.67 pF). Every timer MIM is charged to vdds once a period, so its capacitance is paid for in vdds current, and the MIMs are kept small and the rsil long. The kit's rsil model carries the resistor's own capacitance to the substrate, which at a third of the first MIMs lengthened each phase by 7 to 12 % at tt (clockgen_blk on a copy of the build with each rsil lengthened only in the ratio of its MIM); the lengths below take that back. It also takes a larger share of the timer's capacitance at ss_cold, so p3 there is 0.2 ns shorter than with 2 pF MIMs. With these timers the supply ripple of the psr bench reaches the held output more strongly at ss_cold: spur_dbc there is -46.40 dBc against -49.36 with 2, 1 and 2 pF, both with psr's 50 ps step, and -52.06 and -50.99 dBc at tt and ff_hot, so the psr row holds at ss_cold by 0.4 dB. Why smaller timer MIMs let more of the ripple through was not found in the time.

The detector then sets the rest of the spread. In a trial deck of the p1 timer alone, an inverter with a 0.5 um NMOS and a 1.2 um PMOS fired early at ff_hot and late at ss_cold, and a 2 um NMOS with a 0.3 um PMOS did the reverse. 1 um and 0.8 um lie between, and the timers then moved by 3 % at most over the corners in the clockgen_blk runs below (the p3 width). The detector's output must drive nothing but one small inverter: the timer node crosses the threshold slowly, and a detector that also drove the p1e lead RC fired 3.8 ns after the node crossed vdds/2 in a clockgen_blk run at tt.

| timer | rsil (0.5 um wide) | MIM | discharge NMOS |
|---|---|---|---|
| p1 | 1894 um | 21.08 um square (0.67 pF) | 8 um |
| p2 | 1271 um | 14.9 um square (0.33 pF) | 8 um |
| p3 | 2351 um | 21.08 um square (0.67 pF) | 8 um |

### Gaps and the p1e lead

The p1e lead is an rppd (0.5 by 6 um) into an 8 um square MIM between the p1 timer and the p1 gate, so it is mostly RC. The two gaps come from the latch that starts the next phase, a small RC and one inverter. Each latch gate that drives a gap or a timer is strong (1 um NMOS, 2.4 um PMOS), because a weak one made the gap track gate delays, 1.1 ns at ss_cold against 0.4 ns at ff_hot.

### Figures

From `signoff sim signoff/verdigris.toml clockgen_blk --corner CORNER --out build/signoff/cg12_CORNER`. The bench runs two clock generators, one at 48 % and one at 52 % clk duty, each phase loaded with 20 fF, and measures the fourth period at vdds/2 from the clk rise. Every figure came out the same at both duties (the largest difference of the p3 start and end between them is printed as duty_shift_ns, 0.000 ns at every corner).

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| p1 rise after the clk rise (ns) | 0.37 | 0.58 | 0.28 |
| p1 width (ns) | 16.52 | 17.43 | 16.36 |
| p1e falls ahead of p1 (ns) | 0.36 | 0.47 | 0.28 |
| p1 to p2 gap (ns) | 0.52 | 0.97 | 0.32 |
| p2 width (ns) | 5.15 | 5.44 | 5.27 |
| p2 to p3 gap (ns) | 0.50 | 0.82 | 0.34 |
| p3 width (ns) | 19.27 | 19.54 | 19.57 |
| p3 start after the clk rise (ns) | 23.07 | 25.24 | 22.58 |
| p3 end after the clk rise (ns) | 42.34 | 44.78 | 42.14 |
| hold, p3 end to the next clk rise (ns) | 7.66 | 5.22 | 7.86 |
| vdds current (uA) | 63.3 | 55.1 | 86.5 |

The ss_cold column is the longest because the gate delays ahead of each timer and in the gaps grow there, while the timers themselves stay within 3 %. p3 starts 22.58 ns or more after the clk rise, so the sample taken about 21 ns after the clk rise always falls in the hold. Most of the current charges the 1.67 pF of timer MIMs and the rsil's own capacitance once a period; with MIMs of 2, 1 and 2 pF it was 116.9, 107.6 and 140.5 uA (cg10 runs of the same bench).

## Reference and switch driver

dac_refdriver is drawn from four leaf cells, each drawn once and placed by its symbol. Copies of a cell for a larger load are one instance with a multiplier (m), so ngspice evaluates each device once whatever the copies.

| cell | MOSFETs | placed | copies (m) |
|---|---|---|---|
| dac_latch | 6 | once per code bit | as the bit's plate-gate driver |
| dac_plategate | 8 | bits 0 to 5 and the dummy | 1 |
| dac_plategate_ofs | 18 | bits 6 to 9 | 2, 4, 8, 16 |
| dac_booster | 10 | ten boosted gates | 1 to 6 |

### Code and levels

The ten code bits are held in latches that are transparent while p1 or cal is high: a transmission gate into an inverter and a second inverter, so that both polarities are driven. d does not change while a latch holds, so the stored node keeps its level without a keeper. The dummy level dx, ofs6 to ofs9 and swap are static controls and are not latched.

A single signal `ph` says which level the plates take. It is p1e in normal operation and the stretched az (`azs`) in calibration, exchanged by swap. From ph and a late copy of it we form two states that every plate-gate driver shares:

- A, the p1 state, is high while ph and its late copy are both high.
- C, the p3 state, is high while both are low.

The late copy comes from an RC with two resistors, so it follows a ph rise after 2.5 ns and a ph fall after about 1.2 ns. C therefore ends as soon as ph rises and A starts 2.5 ns later, once the code has settled (it is valid 2 ns after the clk rise). A ends as ph falls and C starts about 1.2 ns later. Between the two states both gates of every moving plate are low, so a plate never has both switches on.

| plate | in the p1 state (A) | in the p3 state (C) | between |
|---|---|---|---|
| br of bits 0 to 5 and the dummy | d | 0 | 0 |
| bg of bits 0 to 5 and the dummy | not d | 1 | not d |
| br of bits 6 to 9 | d | o | d and o |
| bg of bits 6 to 9 | not d | not o | not d and not o |

dac_plategate makes br as NOR(not d, not A) and bg as NAND(d, not C). dac_plategate_ofs makes them with two AOI22 gates, br = not (not o and not A, or not d and not C) and bg the same for the complements, with an inverter for not o in every copy. In calibration the stretched az (an rppd of 0.5 by 30 um into a 12 um square MIM) delays the move until well after S_AZ has opened.

Note that the level logic no longer follows the code during p1. The plates take the p1-state levels 2.5 ns after p1e rises, so the half-nanosecond return to the old code that the first cut showed is gone.

### Bottom-plate gates

Each output is a complex gate followed by an rppd, so the edge is set mostly by the resistor and moves less over the corners than a gate does. One copy of a driver is sized for bit 5's switch gates (about 4.8 um of NMOS at L = 0.5 um and its local inverter on br, 1 um of NMOS on bg). Bits 6 to 9 take 2 to 16 copies, and bits 0 to 4 and the dummy, whose switches are smaller, get a MIM on br to bit 5's load, so that no edge is faster than 1 ns.

| device | size | reason |
|---|---|---|
| br rppd | 0.5 by 70 um (80 um in dac_plategate_ofs) | br edge near 1.3 ns at tt into bit 5's load; the complex gate is stronger, so its resistor is longer |
| bg rppd | 0.5 by 50 um | bg edge near 1.3 ns |
| bg MIM | 3.5 um square | bg's own load is a 1 um switch, so the pad sets its edge |
| gate NMOS, PMOS | 1 um, 2 um | a few kohm, small against the resistor |
| br pads, bits 0 to 4 and dummy | 2 to 2.6 um square | bit 5's load |

The stacked devices are ordered so that A and C sit next to the rail. The node between two PMOS of the NOR then cannot float while d moves, which is what pulled stack nodes below vss and above vdds in the first cut.

### Bootstrapped gates

Ten of the thirteen gates are bootstrapped. gfa_b and gfb_b are inverters of the booster enables of gfa and gfb, each through a 10 kohm rppd, and close the PMOS halves of the out-side feedback switches; the rppd makes the PMOS, like the NMOS beside it, open after the x side. gaz_b is a plain inverter output on vdds. It drives only the dummy of S_AZ and the switch of the auto-zero compensation capacitor, which needs gaz_b low (more than 0.6 V below vdda) to add the capacitor and high to leave it out. Both switches on x and T stay off at 0 V, that is -0.6 V from their terminals, so no gate lost its hold-off.

Every boosted gate uses the same booster cell, sized for 20 fF of switch gate with a 200 fF bootstrap capacitor. Larger gates take copies: gt, gx, gfa_r and gfb_r three (60 fF), gfa and gfb six (120 fF), gaz, gvs, gvh and gx_b one. Because a copy carries its share of the load, every boosted edge has the same shape, which is what the hand-over needs.

| device | connection | size | reason |
|---|---|---|---|
| Cb | top to bottom plate | 11.5 um square, 200 fF | ten times the gate |
| inverter | en to not en | 0.5 um, 1 um | drives MNB and MNQ |
| MPG | vdds to the pass gate, gate on en | 0.67 um | holds the pass device off while en is low |
| MNG | pass gate to the bottom plate, gate on en | 0.34 um | turns the pass device on; its gate never sees more than vdds above the plate |
| MNB | bottom plate to vss, gate on not en | 0.8 um | g falls with the plate, so this width sets much of the fall |
| MNL | vref to the bottom plate, gate on g | 0.67 um | lifts the plate once g has passed vdds; g stays within vdds of the plate |
| MPP | top plate to g, gate on the pass gate, body on top | 1 um | the pass device |
| MPR | vdds to the top plate, gate on g, body on top | 0.17 um | recharges the top plate while g is low |
| MNP | g to the pull-down, gate on vdds | 1.5 um | cascode, so the pull-down sees vdds at most once g has settled |
| MNQ | pull-down to vss, gate on not en | 0.35 um | with MNB, sets the fall so that a falling gate crosses 1.1 V near a rising one at tt |

The first cut lifted the bottom plate with an NMOS and a PMOS from vref. Here the lift NMOS has its gate on g: g reaches about vdds through the pass device and the top plate's charge before the lift starts, and from then on g stays within vdds of the plate. The cascode's drain junction sits at the boosted level against the body on vss, which the junction rule allows.

### Hand-over at the start of p3

The leaving feedback gate, gx and the joining gate switch from the same p3 edge through paths of the same depth: the clock generator's p3 inverter, the toggle's slave switch, an inverter and a NOR for gfa and gfb, and an inverter and two NOR gates for gx. The last NOR of gx has half the strength of those of gfa and gfb, as it drives half the booster copies. The toggle's slave has both sides written, so r and its complement come out together. A rising boosted gate crosses 1.1 V only once its plate has been lifted, so the booster's fall must take as long to reach 1.1 V. MNB pulls the bottom plate down with g following it, and MNB and MNQ set how quickly.

gx_b is the booster output of not gx. It has the same load per copy as gx (20 fF), so its rise mirrors the gx fall at the end of p3 and in calibration.

| gate | on while |
|---|---|
| gt | p1e and not cal |
| gx | p3 in normal operation, and in calibration always except while az and p1 are both high |
| gfa, gfb | the toggle names this capacitor active; the leaving one falls and the joining one rises as p3 starts |
| gfa_b, gfb_b | low while gfa (gfb) is on; high in calibration, not boosted |
| gfa_r, gfb_r | p1 while this capacitor is idle, and always in calibration |
| gaz | cal and az |
| gaz_b | not (cal and az), not boosted |
| gvs | p1e, or cal and az |
| gvh | p2, or cal and az |
| gx_b | not gx, in normal operation and in calibration |

The toggle is a master latch open during p2, fed from the slave's complement, and a slave latch open during p3, both with weak keepers. gaz_b is now at vdds from power-up, and gx_b, like every booster output, is boosted from its first high period.

### Size and cost

Counted with `python3 tools/mos_count.py dac_refdriver build/xschem/dac_refdriver.spice`, which follows every child cell. A device line under an instance with copies (m) is one device for ngspice.

| cell | MOSFET lines, children included | devices with copies |
|---|---|---|
| dac_refdriver | 420 | 1224 |
| dac_clockgen | 74 | 74 |

The first cut had 519 and 62. The aim of 220 for dac_refdriver is missed by almost a factor of two. The ten boosters take 100 lines, the latches 60, the plate-gate drivers 128 and the control logic the rest. Each code bit costs 14 lines (bits 6 to 9: 24), and keeping the logic of every gate as it was (the ofs levels, swap and the calibration states) leaves no cheaper level logic that we found.

### Figures

From `signoff sim signoff/verdigris.toml refdriver_blk --corner CORNER --out build/signoff/rd10_CORNER`, which also runs `meas/stress.py` on the record (the `post` line of the bench in signoff/verdigris.toml). tools/refdriver_bench.py writes the bench. dac_clockgen supplies the phases at 50 % clk duty. Every plate is loaded with the array's switches as the plan sizes them (for bit 9 a 77 um NMOS at L = 0.5 um on br, a 77 um PMOS at L = 0.25 um behind a local inverter, and a 16 um NMOS on bg, scaled by bit with 0.15 um at least) and with its capacitor (2^i units of 6.3 fF) to vss. vref comes through 50 ohm into 20 pF. The bench runs six normal periods (codes 0, 1023, 0, 341, 682, 512) and two shortened votes (az for one clock, then two clocks, the second vote with swap). Hand-over times are the crossings of 1.1 V, with gx rising as the reference. A negative time means the feedback gate crossed first.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| level errors (br and bg against the expected level) | 0 | 0 | 0 |
| gate errors (boosted gates against their logic) | 0 | 3 | 0 |
| hand-over skew at 1.1 V, largest of the three pairs (ps) | 206 | 431 | 104 |
| gfa after gx at 1.1 V, period 3 (ps) | -118 | 117 | -41 |
| gfb after gx at 1.1 V, period 3 (ps) | 63 | -315 | 45 |
| gfa after gx at 1.1 V, period 4 (ps) | 75 | -281 | 56 |
| gfb after gx at 1.1 V, period 4 (ps) | -131 | 102 | -48 |
| gx_b after gx at 1.1 V, end of p3 (ps) | 209 | 436 | 113 |
| gx_b after gx at 1.1 V, az and p1 in calibration (ps) | 233 | 492 | 131 |
| gx fall from 1.3 to 0.9 V, end of p3 (ps) | 91 | 168 | 64 |
| gx_b rise from 0.9 to 1.3 V, end of p3 (ps) | 140 | 299 | 83 |
| gx_b fall after gx rise at 1.1 V, start of p3 (ps) | -80 | -228 | -20 |
| lowest boosted level (V) | 1.61 | 1.51 | 1.70 |
| highest boosted level (V) | 1.68 | 1.58 | 1.78 |
| droop of gx over p3 (mV) | -0.8 | -9.3 | -0.1 |
| droop of gt over p1e (mV) | -0.7 | -1.7 | 0.3 |
| largest plate error at the p3 start, against 0.6 V (%) | 1.92 | 4.14 | 1.15 |
| bit 9's plate against vref at the p3 start (%) | 0.26 | 1.24 | 0.09 |
| fastest plate-gate edge, 10 to 90 % (ns) | 1.18 | 1.18 | 1.15 |
| slowest plate-gate edge (ns) | 1.57 | 1.84 | 1.66 |
| smallest break-before-make gap at 0.3 V (ns) | 1.40 | 2.52 | 0.68 |
| smallest break-before-make gap at 10 % of vdds (ns) | 0.71 | 1.65 | 0.17 |
| first plate gate below 90 % after gaz falls below 0.6 V, calibration (ns) | 3.52 | 5.13 | 2.71 |
| vdds current of dac_refdriver (uA) | 87.0 | 70.0 | 111.8 |
| vdds current of dac_clockgen in the same run (uA) | 113.9 | 104.8 | 137.5 |
| largest voltage between two terminals, ordinary pairs (V) | 1.76 | 1.67 | 1.85 |
| largest gate to source or drain of a device on a boosted gate (V) | 1.28 | 1.17 | 1.45 |
| largest drain or source to body (V) | 1.76 | 1.67 | 1.85 |
| lowest internal node, boosted gates and bootstrap plates left out (V) | -0.55 | -0.58 | -0.50 |
| highest internal node above vdds (V) | 0.20 | 0.22 | 0.16 |

The table above is from the earlier bench, which loaded each boosted gate with a plain capacitor (10 to 120 fF) and fed vref into 20 pF. refdriver_blk now loads every boosted gate with the array's own switches (S_T, S_X and its dummy, the x-side feedback switches, the out-side ones behind their 20 um rppd, and the reset switches), with their channels held at 0.6 V and 10 fF of wiring, and places the macro's decoupling (dac_decap) on vdds and vref. A switch gate holds little charge below its threshold and much above it, so a falling gate crosses 1.1 V later and a rising one sooner than into a capacitor, as in the whole circuit (section on the second cut below). The first cut in the present bench, whose loads also hold the PMOS halves of the out-side feedback switches (60 um on each of gfa_b and gfb_b, channel at 0.6 V), with the clock generator's present timers, `signoff sim signoff/verdigris.toml refdriver_blk --corner CORNER --out build/signoff/rd12_CORNER`:

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| hand-over skew at 1.1 V, largest of the three pairs (ps) | 104.8 | 199.9 | 54.8 |
| leaving gate after gx at 1.1 V, periods 3 and 4 (ps) | -47.9, -62.6 | -104.4, -130.8 | -14.0, -23.4 |
| joining gate after gx at 1.1 V, periods 3 and 4 (ps) | 27.8, 42.2 | 48.2, 69.2 | 22.2, 31.4 |
| gfa_b or gfb_b at half of vdds after its boosted gate at 1.1 V, leaving and joining (ps) | 397 to 510 | 380 to 524 | 397 to 489 |
| gate errors | 0 | 0 | 0 |
| lowest internal node (V) | -0.532 | -0.562 | -0.506 |
| highest internal node above vdds (V) | 0.193 | 0.220 | 0.150 |
| largest voltage between two terminals, ordinary pairs (V) | 1.73 | 1.64 | 1.82 |

With the timer MIMs at 2, 1 and 2 pF the same bench gave 105, 200 and 54.3 ps of skew and 4 gate errors at ss_cold, all in the first period after power-up, where gx_b and both feedback gates were not boosted (clean-clone CI run of b5fac2c).

In the whole circuit at tt the first cut's leaving gate leads gx by 15 to 41 ps and its joining gate trails by 39 to 52 ps (short deck c1_tt), which the present bench comes closer to than the earlier one (118 to 131 ps and 63 to 75 ps).

The stress figures come from `meas/stress.py run.sp cells.spice --record stress.raw --from 54n --worst 3 --inside xdrv` on the same run, over the devices and nets of dac_refdriver alone. Drain and source to body pairs are printed apart (the rule for them is the 12 V junction breakdown), and `--inside` prints the lowest net of the cell and its highest excess over vdds, with the boosted outputs and the bootstrap plates (`top`, `bot`) left out.

What passes at every corner: the logic of every plate and gate after the first period, edges of 1.15 ns or slower, break-before-make at 0.3 V and at 10 % of vdds, boosted levels of 1.51 to 1.78 V with gate to source and drain within 1.45 V, and bit 9's plate within 0.3 % of vref at tt and ff_hot.

What misses:

- The hand-over skew is 104 to 431 ps against 50 ps, and gx_b crosses 1.1 V 113 to 492 ps after gx falls. The leaving gate falls through MNB and MNQ, whose gates see only vdds, while a rising gate is lifted through devices with boosted gates, so the two do not track over the corners: the fall crosses 1.1 V about 120 ps early at tt and 110 ps late at ss_cold. At ss_cold gx also rises about 300 ps after the joining gate, although both now come from the same NOR gate at the same strength for their load. A pull-down into the enable input left the fall 180 ps late at tt, and MNB of 3 um with MNQ of 1.5 um left it 190 ps early.
- Bit 9's plate is 1.15 to 4.13 % short of 0.6 V when p3 starts. Against vref it is within 0.26 % at tt and 0.09 % at ff_hot, so most of the error is vref itself, which the bench feeds through 50 ohm into 20 pF and which has not recovered from the plate's charge. At ss_cold the plate is also 1.24 % short of vref, because the move starts 2.5 ns after p1e falls there (the break-before-make RC and the gates ahead of it) and the switches are slowest.
- The pass gate of a booster falls to -0.50 to -0.58 V as the gate turns on: the pass device opens while the pull-down is still on, the top plate discharges into g, and the bottom plate is pushed below vss. MPG then sees 1.67 to 1.85 V from drain to source, which is the worst ordinary pair. A precharge of g from en removed the undershoot, but the enable gates could not drive it for three and six copies and the gates did not boost.
- Stack nodes of a few complex gates (the latch enable NOR, gfa_en) float 0.16 to 0.22 V above vdds while an input moves.


## Comparator

A StrongARM latch with an NMOS input pair on vdda, followed by an SR latch of two NOR gates. While strobe is low, four PMOS devices reset both latch outputs and both input drains to vdda, and the SR latch holds the last decision. strobe high turns on the tail and the latch decides. cmp is high when inp is above inn.

The input devices are 10 by 1 um, the 10 um2 chosen for an offset sigma of 5 mV or less. No mismatch run of the comparator has been made yet. The tail is deliberately weak (0.5 by 0.5 um). With a 4 um tail the comparator decided 0 for inp 1 mV above inn: as the tail switches on, the input pair draws its channel charge from the inputs, and out, with only 2 pF behind 50 ohm, dipped 4 mV against vref for about 0.3 ns. The weak tail stretches the integration to about a nanosecond, well past the dip.

### Figures

From `comparator_blk`, run directly with ngspice on the corner models (the tt figures also with `signoff sim`). inp is out driven through 50 ohm with its 2 pF load, inn is vref through 50 ohm with 20 pF, and strobe comes through 100 ohm with 200 ps edges at 20 MHz. The sequence is 0.601, 0.599, 0.9, 0.599, 0.3, 0.601, 0.9 and 0.3 V, so each 1 mV decision follows an input at the far end of the range.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| wrong decisions (of 8) | 0 | 0 | 0 |
| strobe rise to cmp change, worst 1 mV case (ns) | 1.30 | 2.20 | 1.11 |
| vdda current (uA) | 2.6 | 2.1 | 3.4 |

## Design failures met

The rows down to the comparator's are from the first cut, in which p3 ended on the clk rise and every bottom-plate gate was drawn flat. The rows after it are from the rework that timed every phase from the clk rise and drew the driver from leaf cells.

| symptom | cause | fix |
|---|---|---|
| clock gaps 1.2 to 1.4 ns at ss_cold | gap delays made of small gates driving the MIM, so they scaled like gate delays | stiff delay drivers and smaller RCs, one gate less in each path |
| p2 width 4.0 ns at ss_cold | the timer started after p1 fell and its detector had a weak pull-up, so gate delays added to the RC spread | timer started on the clk fall, detector threshold near the NMOS threshold |
| clockgen_blk stopped at ss_cold with "timestep too small" at the initial point | operating point with the supply inductor and the phase feedback loops | supplies ramp from 0 V and the transient starts with `uic` |
| gfa never rose, gfb stayed high | the slave latch of the toggle read the master's storage node, held only by a weak keeper, so the two keepers fought | each latch now reads a driven inverter output |
| gvs failed to boost at ss_cold, booster stress 1.5 V | booster devices for the 10 fF gates came out narrower than 0.15 um | widths clamped to 0.15 um, bootstrap at least 200 fF |
| bottom-plate edges of 8 to 11 ns | first cut with L = 2 um throughout and large feedback PMOS devices loading the other gate | short feedback devices, edge devices sized per output |
| negative break-before-make gaps of -0.15 to -0.59 ns | with equal edges the gate turning on reaches 10 % of vdds before the gate turning off gets there | turn-on edge about three times slower than turn-off |
| edges of 9 ns and gaps of -1.8 ns after an RC delay (10.7 kohm, 55 fF) was put in the feedback path | the slow drivers saw the filter capacitor as load | filter removed |
| comparator decided 0 at +1 mV | kickback of the input pair's channel charge onto the 2 pF on out | weak tail, so the decision integrates past the kick |
| gx_b crossed 1.1 V 0.14 ns after gx at tt and 0.4 ns after it at ss_cold | the NMOS that pulls the pass PMOS gate to the bottom plate was default size and lost its drive as the plate rose | that NMOS six times wider |
| refdriver_blk took about 25 minutes | reltol of 1e-4 and a 20 ps time step on 600 devices | reltol 1e-3 and a 0.1 ns step for this bench |
| p1 timer 23.5 ns at tt and past the clk fall at ss_cold | rppd and MIM timers with a detector whose PMOS was 0.3 by 0.5 um: it moved only once the node had fallen far below the NMOS threshold, most of all at ss_cold | detector of 1 um and 0.8 um |
| p1 from 9.9 ns (ff_hot) to 17.4 ns (ss_cold) with rppd timers | the rppd and MIM product moves by +20 % and -18 % over the corners, and no detector threshold offsets that | rsil timers: the rsil rises with temperature as the MIM falls, and their product holds within 3 % |
| p1 timer fired 3.8 ns after its node crossed vdds/2 | the detector also drove the p1e lead RC, and the node crosses the threshold at only 0.06 V/ns | the detector drives one small inverter |
| p3 never rose in the first period at ss_cold | the p2 timer was started from the p1 timer's output, which the clk fall resets, so p2 was cut short | p2 and p3 held by latches, set as the timer before them fires |
| p1 to p2 and p2 to p3 gaps of 1.1 ns at ss_cold against 0.4 ns at ff_hot | the latches' gates were minimum size and drove the timers, so the gaps followed gate delays | strong latch gates and one inverter after each gap RC |
| vref 10 mV low in steady state, 190 uA from vref | the booster's bottom-plate pull-down had its gate on the pass gate, which sits at vref while the gate is on, so it conducted into the lift device | the pull-down takes not en from an inverter in the booster |
| ofs9 complement at -0.39 V and qb9 0.29 V above vdds | a minimum inverter drove the 16 copies of bit 9's plate-gate driver, whose gate edges coupled back | the latch is copied with its driver, and each copy of dac_plategate_ofs has its own ofs inverter |
| en_b of the latches at -0.39 V as the code changed | the code edges coupled through 36 latch switches into a minimum NOR | en_b and en driven by 1.5 um gates |
| stack node of the dummy's NOR 0.22 V above vdds | the node between the two PMOS floated while d moved | the A input next to vdds |
| leaving feedback gate crossed 1.1 V 180 ps after gx rose, and gx fell 0.3 ns from 1.3 to 0.9 V | g was pulled down into the enable input, whose minimum gate could not sink the charge, and the enable rose to 1.43 V | a cascoded pull-down to vss in the booster; its width sets the fall, which is now 120 ps early at tt and 110 ps late at ss_cold (open) |
| the pass gate of a booster at -0.43 to -0.58 V | at turn-on the pass device opens while the pull-down is still on, so the top plate falls and pushes the bottom plate below vss | open: a precharge of g from en removed it, but then the gates with three and six copies did not boost, because their enable gates could not drive the precharge |
| refdriver_blk ran its transient twice | in batch mode ngspice runs the circuit again after a control block that has run it | the control block ends with quit |
| the second cut of dac_refdriver converted with 7.68 LSB at tt in the short deck (7.84 in the full convert) | the leaving feedback switch stayed on for about 80 ps after S_X closed and took a share of T's charge with it | NOR pull-down 7.2 um and pull-ups 4 um per booster copy (d3a, 1.67 LSB at tt); not in the netlist, as ss_cold and ff_hot are worse than the first cut |
| refdriver_blk showed the second cut's leaving gate 16 to 26 ps behind gx, where the whole circuit had it 50 to 75 ps behind | the bench loaded the boosted gates with plain capacitors, which hold as much charge below a switch's threshold as above it | the bench loads the gates with the array's own switches, their channels at 0.6 V |
| refdriver_blk's vdds drooped by about 40 mV when many enables switched at once | the bench fed the driver through 1 nH with no decoupling, where the macro has dac_decap on vdds | the bench places dac_decap, which also holds vref |
| a pull-down of the leaving stage taken from p3 led gx by 727 ps at ss_cold and 350 ps at ff_hot | p3 drives many gates, its edge is slow, and the pull-down starts at its foot | dropped |

## Second cut in the whole circuit

A second cut of dac_refdriver (the merge cd1247d, reverted by 18ca3d7, branch work/drivers2) brought it to 219 MOSFETs with a three-device booster whose enable drives the bootstrap capacitor's bottom plate, plate gates switched from shared rails and no code latches. In refdriver_blk it met the hand-over (26, 39 and 12 ps at tt, ss_cold and ff_hot) and came within a few tens of millivolts of the inner-node rows, but a clean-clone CI run of the whole circuit gave max_error_lsb 7.84 at tt, 14.56 at ss_cold and 5.95 at ff_hot. We found that the order of the feedback switches broke it, and cured that at tt by resizing two stages, but the resized cut is still worse than the first cut at ss_cold and ff_hot, so the netlist keeps the first cut.

### The short deck

A whole convert run takes 20 to 30 minutes, so the cuts were compared in a short copy of it. `signoff sim signoff/verdigris.toml convert --corner CORNER --out build/signoff/cvprep_CORNER` prepares the run folder (the run was stopped once run.sp was written; the tt folder is build/signoff/cvprep), and `python3 tools/short_convert.py build/signoff/cvprep_CORNER/spec/convert/CORNER build/short/NAME --drivers NETLIST` writes a deck with the same netlist, options and 0.1 ns step, in which the code sequence is 512, 0, 512, 0 (warm-up), then 0, 0, 1023, 1023, 511, 511, 511, 512, 512, 512, 256 and 768 (17 periods). `--drivers` puts the dac_refdriver subcircuits of another netlist in place of the prepared ones. The deck saves out, the plates, T, x, vref, the feedback plates, the phases, the boosted gates and the current from vref, and is run with `ngspice -b run.sp` in its folder. Three scripts read it:

- `python3 meas/convert.py build/short/NAME/out.txt --codes build/short/NAME/codes.inc --period 50n --sample-offset 21.5n --warmup 4` gives the endpoint figures,
- `python3 tools/short_levels.py build/short/NAME/short.raw --codes build/short/NAME/codes.inc` lists vref, T, x and the plates at the p1e fall, the p3 start and the p3 end of every period, with the charge drawn from vref,
- `python3 tools/short_handover.py build/short/NAME/short.raw` lists the crossings of 1.1 V by the leaving and joining feedback gates against gx at every p3 start.

With four warm-up periods the short deck reads worse than the full convert (3.25 against 1.39 LSB for the first cut at tt), so cuts are compared only within it. Every figure in this section is from the schematic.

### The order of the feedback switches

Short deck at tt:

| run | drivers | max_error_lsb | code 0 (V) | code 1023 (V) | analysis (s) |
|---|---|---|---|---|---|
| c1_tt | first cut | 3.25 | 0.3001 | 0.8990 | 504 |
| c2_tt | second cut | 7.68 | 0.3080 | 0.8920 | 419 |
| e1_tt | second cut, the boosters' vref from a source of its own (50 ohm, 20 pF) | 7.74 | 0.3080 | 0.8918 | 414 |
| e2_tt | second cut's logic with the first cut's booster | 8.64 | 0.3057 | 0.8941 | 487 |
| f4.8_tt | second cut, NOR pull-down 4.8 um per booster copy | 3.85 | 0.3055 | 0.8981 | 431 |
| f7.2_tt | second cut, NOR pull-down 7.2 um | 2.08 | 0.3049 | 0.9002 | 434 |
| f72r45_tt | second cut, pull-down 7.2 um, pull-ups 4.5 um | 1.62 | 0.3040 | 0.9014 | 447 |
| d3a_tt | second cut, pull-down 7.2 um, pull-ups 4 um | 1.67 | 0.3038 | 0.9013 | 381 |

The charge that reaches the transfer is the same with both cuts. Just before S_X closes, T is within 1 mV between the cuts for every code (0.878 V for code 0, 0.312 V for code 1023), the plates are at their phase-3 levels within 0.2 mV of each other, and vref at the p1e fall differs by 0.4 mV. The transfer is not. At the end of p3 out spans 0.5842 V from code 0 to code 1023 with the second cut against 0.5988 V with the first, 2.4 % less, and the middle codes bow up by 4 to 8 LSB against the endpoint line.

The leaving feedback switch must be open before S_X conducts. S_X conducts once gx is a threshold above the lower of T and x, which is as low as 0.7 V for code 1023, and the leaving switch conducts until its gate is a threshold above x. With the second cut, in the period of code 0, gx has reached 1.43 V and x has started to rise (0.65 V) while the leaving gate is still at 1.43 V, and that gate passes 1.05 V only about 80 ps later, with x at 0.75 V. The leaving capacitor stays on x while T's charge arrives and takes a share of it away as it opens. How large the share is depends on how far x moves and in which direction (up for low codes, down for high ones, where the leaving switch conducts harder), so it is a gain loss with a bow. In the whole circuit the first cut's leaving gate crosses 1.1 V 15 to 41 ps ahead of gx at tt and its joining gate 39 to 52 ps behind, which is why it converts. e1_tt rules out the charge that the boosters draw from vref, and e2_tt the booster itself: the first cut's booster on the second cut's enables left the leaving gate about 100 ps behind gx, and the error grew.

The block bench did not show it because it loaded every boosted gate with a plain capacitor. A switch gate holds little charge below its threshold and much above it, so in the whole circuit a falling gate is slow down to about 1.05 V and a rising one fast up to it. With the capacitors the second cut's leaving gate crossed 1.1 V 16 to 26 ps behind gx at tt, and in the whole circuit 50 to 75 ps behind. refdriver_blk now loads the gates with the array's own switches and gives 53 and 62 ps behind for the second cut (run c2q_tt on the second cut's netlist).

Widening the pull-down of the NOR stages that drive gfa and gfb (7.2 um per booster copy against 2.4 um) makes the leaving gate fall sooner, and narrowing the two series pull-ups of those stages and of gx's stage (4 um against 6 um) delays gx and the joining gate together. This cut, d3a (tools/drivers.py of work/drivers2 with FALL = "7.2u" and RISE = "4u"), leads with the leaving gate by 15 to 25 ps in the whole circuit at tt and converts with 1.67 LSB in the short deck against 3.25 for the first cut. In refdriver_blk (`signoff sim signoff/verdigris.toml refdriver_blk --corner CORNER --out build/signoff/d3a_CORNER` on its netlist) the leaving gate crosses 1.1 V 33 to 43 ps ahead of gx at tt, 11 to 27 ps at ss_cold and 69 to 74 ps at ff_hot, with the joining gate within 35 ps of gx, so the skew row reads 52, 62 and 74 ps. In the same runs its lowest inner nodes are the dynamic slave nodes xa and xb at -0.080, -0.070 and -0.092 V, the highest reach 0.062 to 0.070 V above vdds, and the largest ordinary pair is 1.33, 1.19 and 1.47 V (the slave switch's PMOS while its node dips below vss), so the inner-node and oxide rows still miss, by less than the first cut. The lead grows at ff_hot because the NMOS pull-down of the leaving stage gains on the PMOS pull-ups of the rising ones. A pull-down of the leaving stage taken from p3 itself (two NMOS per stage, 223 MOSFETs) led by 727 ps at ss_cold and 350 ps at ff_hot, because the heavily loaded p3 edge is slow and the pull-down starts at its foot, so it was dropped.

### The other corners

d3a across the corners, short deck, with the first cut in the same deck:

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| max_error_lsb, d3a | 1.67 | 5.78 | 4.24 |
| max_error_lsb, first cut | 3.25 | 3.86 | 1.93 |
| code 0, d3a (V) | 0.3038 | 0.2992 | 0.3161 |
| code 0, first cut (V) | 0.3001 | 0.2955 | 0.3129 |
| hold_drift_lsb, d3a | 2.33 | 2.42 | 6.89 |
| hold_drift_lsb, first cut | 1.62 | 1.60 | 1.83 |
| leaving gate after gx at 1.1 V, d3a (ps) | -15 to -25 | +1 to +30 | -56 to -65 |
| analysis, d3a and first cut (s) | 381, 504 | 376, 544 | 479, 588 |

At ss_cold the leaving gate of d3a still trails gx by up to 30 ps in the whole circuit (11 to 27 ps ahead in refdriver_blk), so the order of the switches is not safe there, and codes 256, 512 and 768 read 3.5 to 5.8 LSB high.

At ff_hot the order is right, and two other things differ from the first cut. The first is a slower start. x at the end of p3 is 26 mV above its final level in the second period with d3a against 10.5 mV with the first cut, and the difference halves in every period, so code 0, held in periods 3 to 5, reads 0.3283, 0.3201 and 0.3161 V against 0.3159, 0.3139 and 0.3129 V. The full convert judges code 0 in its sixth period, which fits the 0.3169 V of the second cut's CI run at ff_hot. The second is supply ringing. The held output rings by about 15 mV in p2 with d3a, against 1.5 mV with the first cut, and the sample at 21.5 ns after the clk rise falls in p2 at ff_hot (p3 starts at 22.35 ns). vdds swings by 12 mV with a period of about 2.5 ns, the ringing of the supply's 1 nH against the decoupling. The booster enables of d3a charge and discharge the bottom plates of their bootstrap capacitors (up to 1.2 pF each) directly, and dac_refdriver draws three times the first cut's vdds current (255 against 87 uA at tt in refdriver_blk). In e3_ff, d3a with dac_refdriver and dac_clockgen on a supply and ground of their own (0.5 ohm and 1 nH each, with a dac_decap of their own), out stays within 0.8 mV through p2, but the run still gives 5.27 LSB and a hold drift of 7.52 LSB, so the slow start, not the ringing, sets the ff_hot figure. What makes the start slower was not found.

### Full convert of d3a

The full convert at tt on d3a, `signoff sim signoff/verdigris.toml convert --corner tt --out build/signoff/drv3_cv_tt` in a copy of the tree with d3a's netlist, gave max_error_lsb 2.16 (the first cut 1.39), vout_code0_v 0.3027 V, vout_code1023_v 0.9013 V and hold_drift_lsb 3.56, in 1,317.8 s of analysis (ngspice's rusage, 30,687 points, about 27 CPU-s a period on a machine with eight runs at once). The largest error is the first period of 511 after 1023 (2.16 LSB), and the last period of 511 reads -1.40 LSB, so it is the creep of the held level after a large step rather than a fixed error of a code. convert was not run at ss_cold or ff_hot on d3a.

### Outcome

No cut of the 219-MOSFET driver converts within 2 LSB at all three corners, and d3a is worse than the first cut at ss_cold and ff_hot in the short deck and at tt in the full convert (2.16 against 1.39 LSB), so the netlist keeps the first cut. A driver built on the second cut needs the leaving gate ahead of gx at every corner by a margin that tracks the corners, a start-up no slower than the first cut's (the cause at ff_hot is still open), and switching currents that leave the supply quiet in p2.
