# Clock generator, reference driver and comparator

These three cells run on the digital side of the macro. dac_clockgen makes the three phases from clk, dac_refdriver turns the code and the phases into bottom-plate gates and bootstrapped switch gates, and dac_comparator gives the calibration logic its decision. All of them are xschem schematics built from kit devices, rppd and cap_cmim only. Every figure below is from a schematic run of the block bench named with each table (kit models, junction areas computed by the model, and the estimated wire loads drawn in the schematics).

## Clock generator

Each phase is the AND of a clock level and the delayed complement of the phase before it, so a phase can only rise once the previous one has fallen:

- p1 is the delayed clock (`ckd`) gated by p3 delayed, and p1e is p1 gated by the undelayed clock, so p1e falls 0.26 to 0.57 ns before p1.
- p2 starts once p1 has fallen and a gap delay has passed, and it ends when the p2 timer fires.
- p3 starts once the timer has fired and p2 has fallen and a gap delay has passed, and it ends on the next clk rise.

Every gap delay is a stiff inverter (1/2 um) driving an rppd of 0.5 by 2 to 4 um into a 4 or 5 um square MIM, followed by an inverter. We first built these as small inverters into larger RCs, and the gate delays dominated. That gave a spread of 2.6 between ff_hot and ss_cold, which the 0.3 to 1 ns window (a spread of 3.3) cannot hold once the three gaps differ. The present delays keep the spread near 2.4 and the three gaps within 0.03 ns of each other.

The p2 width comes from a timer made of a 0.5 by 20 um rppd (about 10 kohm) and a 12 um square MIM (about 220 fF). Two choices keep it inside 2 to 3 ns although R and C each move by 10 % over the corners:

- The timer starts on the clk fall and not on the p1 fall. The gate delays ahead of the p2 rise (the p1 tail and the p1 to p2 gap) then come off the p2 width, and they grow at ss_cold just as the RC does.
- The timer node falls into a detector with a 2 um NMOS and a 0.3/0.5 um PMOS, whose threshold sits near the NMOS threshold. That threshold is a larger fraction of vdds at ss_cold, which shortens the time to reach it.

With the timer started on the p1 fall and a 1/0.3 um detector, the width was 2.4 ns at ff_hot and 4.0 ns at ss_cold.

### Figures

From `signoff sim signoff/verdigris.toml clockgen_blk --corner CORNER`. The bench runs two clock generators, one at 48 % and one at 52 % clk duty, each phase loaded with 20 fF, and measures the third period at vdds/2. Gaps and widths are the worse of the two duties.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| smallest gap (ns) | 0.50 | 0.84 | 0.35 |
| largest gap (ns) | 0.52 | 0.86 | 0.37 |
| p2 width (ns) | 2.35 | 2.63 | 2.45 |
| p3 width, 52 % duty (ns) | 20.23 | 19.03 | 20.54 |
| p1 width, 48 % duty (ns) | 23.89 | 23.78 | 23.93 |
| p1e falls ahead of p1 (ns) | 0.36 | 0.57 | 0.26 |
| vdds current (uA) | 18.6 | 17.4 | 20.5 |

p3 at 52 % duty misses the 20 ns budget at ss_cold by about 1 ns. The low half of clk is 24 ns there, and the p1 tail, the two gaps and p2 take 5.0 ns of it. With the gap window and the p2 width fixed, only a shorter p1 tail is left to win back time.

## Reference and switch driver

### Code and levels

The ten code bits are held in latches that are transparent while p1 or cal is high (a transmission gate into a node with a weak keeper). The dummy level dx, ofs6 to ofs9 and swap are static controls and are not latched.

A single signal `ph` says which level the plates take. It is p1 in normal operation, and the stretched az (`azs`) in calibration, exclusive-ORed with swap. A bit whose phase-3 level is 0 (bits 0 to 5 and the dummy) takes `ph AND d`, and bits 6 to 9 take `ph ? d : ofs`. The az stretch is an rppd of 0.5 by 30 um into a 12 um square MIM, so the first plate gate starts to move 4.2 to 6.5 ns after gaz falls, well after S_AZ has opened.

Note that d changes 1 ns after the clk rise while the latch opens with p1 at about 0.5 ns, so the plates first return to the old code for half a nanosecond. T is held by S_T during p1, so this costs reference charge but no error.

### Bottom-plate drivers

Each bit has a pair of cross-coupled NOR gates. br is `NOR(level_b, bg)` and bg is `NOR(level, br)`. The devices that carry the edge are long (rise 0.8 um per unit of strength at L = 3.3 um, fall 0.15 um per unit at L = 1.3 um, 0.12 um on the large gates) and the feedback devices are short. One unit of strength drives 10 fF. A strong feedback NMOS (1.2 um per unit) holds a gate low until the other gate has fallen below about an NMOS threshold.

Break-before-make at 10 % of vdds needs more than the feedback alone. The gate that turns off spends the last part of its fall below the feedback threshold, and the gate that turns on starts rising right away. We therefore make the turn-on edge about three times slower than the turn-off edge.

Every gate is padded with a MIM to at least 10 fF, and the driver strength is scaled to the padded load plus the feedback devices of the other gate. Without that last term bg8 and bg9, with small loads of their own, fell slowly under the large feedback devices of br8 and br9, and the gap went negative.

### Bootstrapped gates

All eleven boosted gates use the same booster, gx_b with the changes described below. With the gate off, the bottom plate of the bootstrap capacitor is at vss and the top plate is charged to vdds through a PMOS whose gate is the boosted gate itself. To turn on, a PMOS joins the top plate to the gate and the bottom plate is lifted to vref. The gate then settles at (vref + vdds) Cb/(Cb + Cload).

| device | connection | reason |
|---|---|---|
| bootstrap MIM | top to bottom | 10 times the gate load, at least 200 fF |
| recharge PMOS | vdds to top, gate on the boosted gate, body on top | off while boosted, on while the gate is at 0 V |
| pass PMOS | top to gate, body on top | its gate is pulled to the bottom plate, so it sees vdds at most |
| bottom NMOS | bottom plate to vss | on while the gate is off |
| lift NMOS and PMOS | vref to bottom plate | the NMOS does the first 0.4 V, the PMOS (body on vref, gate at 0 V) finishes |
| cascode NMOS | gate to pull-down, gate on vdds | keeps the pull-down within vdds |
| pull-down NMOS | to vss | off level is 0 V |

We did not use an NMOS with its gate on the boosted node to lift the bottom plate (the usual arrangement), because its gate would sit at vref + vdds above its body. x is never touched, and vref only delivers the lift charge, which is the same every period.

Note that the drain junction of the cascode NMOS sits at the boosted level (up to 1.73 V at ff_hot) against vss. No sg13_lv NMOS can avoid this, because its body must be on vss. A stress check that counts drain to body of that device against vdds will flag it.

### Gate logic

| gate | on while |
|---|---|
| gt | p1e and not cal |
| gx | p3 in normal operation, and in calibration always except while az and p1 are both high |
| gfa, gfb | the toggle names this capacitor active (the leaving one falls when p2 falls, the joining one rises with p3) |
| gfa_r, gfb_r | p1 while this capacitor is idle, and always in calibration |
| gaz | cal and az |
| gaz_b | not (cal and az) |
| gvs | p1e, or cal and az |
| gvh | p2, or cal and az |
| gx_b | not gx, in normal operation and in calibration |

The toggle is a master latch open during p2, fed from the inverse of the slave, and a slave latch open during p3. The slave flips at the p3 rise. gfa is `R AND (Q OR p2)` and gfb the mirror, so the leaving gate drops as p2 falls and the joining one rises when R flips.

gaz_b is high all through normal operation. Its booster only charges while its gate is off, so after power-up gaz_b sits below its boosted level until the first az pulse of a calibration. From then on it is boosted again. In normal operation S_AZ is off and its dummy does nothing, so the level does not matter.

In calibration az changes about 1 ns after the clk rise, while p1 rises at 0.5 ns. gx is therefore cut for about half a nanosecond at the start of the first vote clock. Its bootstrap capacitor loses part of its charge in that time, and gx then runs at 1.42 V instead of 1.58 V (tt) for the whole vote. S_X stays closed.

### Dummy gate gx_b

When S_X opens at the end of p3, half of its channel charge lands on x, and the held output steps by 3 to 4 mV. The array cancels this with a dummy of half the width on x, whose gate gx_b rises as gx falls. The cancellation only works if the two edges overlap, so we compare them at 1.1 V, which is about vref plus the threshold of S_X. That is where S_X opens and the dummy closes.

gx_b uses the booster of the other gates with a 300 fF bootstrap capacitor for its 20 fF load, and with three changes:

- Its booster control is driven by a NAND gate that copies gx_en, not by an inverter after it. The gx_b booster therefore starts one stage ahead of the gx pull-down, which makes up for the longer path of a rising boosted edge.
- The NMOS that pulls the pass PMOS gate to the bottom plate is six times the default width. With the default size the bottom plate was lifted in time, but its source rides up with the plate and the pass gate followed 0.3 ns later at ss_cold.
- The lift devices, the pass PMOS and the second control inverter are three times the size a 20 fF gate would get.

We chose these sizes with the same bench stopped at 310 ns, and the gx_b rows of the failure table come from those runs.

gx_b is high through p1, p2 and the gaps, about 30 ns of every period, and its booster recharges in p3. In calibration it is high only while az and p1 are both high, and it is recharged for the rest of the vote. Like gaz_b, it sits unboosted from power-up until the first p3, because its booster has not been charged before then.

The edge that matters is the gx fall. The other edge (gx_b falling as gx rises at the start of p3) is not matched. gx_b crosses 1.1 V 0.17 to 0.69 ns before gx there, so the dummy releases its charge before S_X closes. The buffer settles through p3, so this has no effect on the held output.

### Figures

From `refdriver_blk`, run directly with ngspice on the corner models with the header that signoff writes. dac_clockgen supplies the phases, and gx_b carries 20 fF for the gate of its dummy. The bench runs six normal periods (codes 0, 1023, 0, 341, 682, 512) and two shortened votes (az for one clock, then two clocks, the second vote with swap).

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| level errors (br against the expected level at mid-p1 and mid-p3) | 0 | 0 | 0 |
| gate errors (boosted gates against their logic) | 0 | 0 | 0 |
| lowest boosted level (V) | 1.58 | 1.48 | 1.67 |
| highest boosted level (V) | 1.61 | 1.52 | 1.69 |
| droop of gx over p3 (mV) | 0.1 | -1.6 | 0.4 |
| droop of the active feedback gate over a period (mV) | 0.0 | 0.0 | 0.7 |
| droop of gx over two vote clocks (mV) | -2.6 | -0.5 | -0.1 |
| feedback hand-over, leaving gate below 0.6 V to joining gate above it (ns) | 0.74 | 1.30 | 0.49 |
| joining gate after gx, at 0.6 V (ns) | 0.17 | 0.43 | 0.11 |
| fastest bottom-plate edge, 10 to 90 % (ns) | 1.07 | 1.06 | 1.25 |
| slowest bottom-plate edge (ns) | 3.63 | 3.60 | 3.85 |
| smallest break-before-make gap at 10 % of vdds (ns) | 0.39 | 1.12 | -0.28 |
| smallest break-before-make gap at 0.3 V (ns) | 1.19 | 1.93 | 0.52 |
| br9 at 50 % after the p1 fall (ns) | 5.03 | 6.17 | 4.58 |
| first plate gate below 90 % after gaz falls below 0.6 V, calibration (ns) | 4.84 | 6.52 | 4.16 |
| largest voltage between two terminals of a booster device, steady state (V) | 1.20 | 1.08 | 1.32 |
| the same, peak while switching (V) | 1.61 | 1.45 | 1.72 |
| highest boosted net, a drain junction of the cascode (V) | 1.65 | 1.57 | 1.73 |
| vdds current of dac_refdriver (uA) | 48.2 | 41.7 | 61.3 |
| vdds current of dac_clockgen in the same run (uA) | 15.4 | 14.5 | 17.0 |
| gx_b level after the gx fall (V) | 1.62 | 1.52 | 1.71 |
| droop of gx_b from 3 ns after the gx fall to the p3 rise (mV) | -2.5 | -6.4 | -0.8 |
| gx_b after gx at 1.1 V, end of p3 (ns) | 0.031 | 0.123 | -0.004 |
| gx_b after gx at 1.1 V, az and p1 in calibration (ns) | 0.053 | 0.127 | 0.013 |
| gx fall from 1.3 to 0.9 V, end of p3 (ns) | 0.065 | 0.098 | 0.050 |
| gx_b rise from 0.9 to 1.3 V, end of p3 (ns) | 0.046 | 0.147 | 0.027 |
| gx fall from 1.3 to 0.9 V, calibration (ns) | 0.065 | 0.097 | 0.048 |
| gx_b rise from 0.9 to 1.3 V, calibration (ns) | 0.046 | 0.147 | 0.026 |
| gx_b after gx at 1.1 V, start of p3 (ns) | -0.32 | -0.69 | -0.17 |

A negative droop means the level was still rising when it was first sampled. gx_b keeps rising slowly for the whole high time at every corner, so it shows no droop at all. The stress figure counts gate to source, drain and body, and drain to source, for every booster device, sampled at mid-p1 and mid-p3 and in a vote. The peak includes the switching transients.

The break-before-make gap at 10 % of vdds is negative at ff_hot. There the gate turning off spends about a nanosecond in its tail below the feedback threshold, while the other gate starts to rise. At 0.3 V the gap is positive everywhere. That level is below the threshold of the bottom-plate switches in the present dac_array netlist at every corner (a 0.13 um NMOS to vss, and an inverter ahead of the PMOS to vref). A clean fix is to derive each driver's on and off conditions from an early and a late copy of `ph`, so that the turn-on waits for a fixed delay. That costs about 140 devices, and the cell already has 519 MOSFETs against a budget of 700 for the whole macro, so it is left for the next cut.

gx_b meets gx within 0.06 ns at tt and ff_hot. At ss_cold it is 0.12 to 0.13 ns late, which is a little outside the 0.1 ns aim, and its rise takes 0.15 ns against 0.10 ns for the gx fall. Neither a wider pass-gate pull-down nor a smaller bootstrap capacitor helped there (see the failure table).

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

| symptom | cause | fix |
|---|---|---|
| clock gaps 1.2 to 1.4 ns at ss_cold | gap delays made of small gates driving the MIM, so they scaled like gate delays | stiff delay drivers and smaller RCs, one gate less in each path |
| p2 width 4.0 ns at ss_cold | the timer started after p1 fell and its detector had a weak pull-up, so gate delays added to the RC spread | timer started on the clk fall, detector threshold near the NMOS threshold |
| clockgen_blk stopped at ss_cold with "timestep too small" at the initial point | operating point with the supply inductor and the phase feedback loops | supplies ramp from 0 V and the transient starts with `uic` |
| gfa never rose, gfb stayed high | the slave latch of the toggle read the master's storage node, held only by a weak keeper, so the two keepers fought | each latch now reads a driven inverter output |
| gvs failed to boost at ss_cold, booster stress 1.5 V | booster devices for the 10 fF gates came out narrower than 0.15 um | widths clamped to 0.15 um, bootstrap at least 200 fF |
| bottom-plate edges of 8 to 11 ns | first cut with L = 2 um throughout and large feedback PMOS devices loading the other gate | short feedback devices, edge devices sized per output |
| negative break-before-make gaps of -0.15 to -0.59 ns | with equal edges the gate turning on reaches 10 % of vdds before the gate turning off gets there | turn-on edge about three times slower than turn-off, drivers scaled with the feedback load of the other gate, which leaves -0.28 ns at ff_hot only |
| edges of 9 ns and gaps of -1.8 ns after an RC delay (10.7 kohm, 55 fF) was put in the feedback path | the slow drivers saw the filter capacitor as load | filter removed (a 50 kohm version without the capacitor also made ff_hot worse) |
| comparator decided 0 at +1 mV | kickback of the input pair's channel charge onto the 2 pF on out | weak tail, so the decision integrates past the kick |
| gx_b crossed 1.1 V 0.14 ns after gx at tt and 0.4 ns after it at ss_cold | the NMOS that pulls the pass PMOS gate to the bottom plate was default size and lost its drive as the plate rose, so the pass gate turned on late | that NMOS six times wider |
| gx_b 0.25 ns after gx at tt with lift devices five times the 20 fF size | the larger lift devices slowed the booster control | lift devices three times the 20 fF size |
| gx_b 0.15 ns after gx at ss_cold with the pass-gate pull-down twelve times wider, against 0.12 ns at six times | the wider device loads the control inverter as much as it helps | six times |
| gx_b 0.15 ns after gx at ss_cold, with a 0.24 ns rise, on a 200 fF bootstrap capacitor | less charge sharing at the pass turn-on, so more of the rise waits for the lift | 300 fF |
| refdriver_blk took about 25 minutes | reltol of 1e-4 and a 20 ps time step on 600 devices | reltol 1e-3 and a 0.1 ns step for this bench (about 5 minutes) |
