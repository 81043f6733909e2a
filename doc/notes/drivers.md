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

We first built the timers from rppd and MIM, as the gap delays were. The product of an rppd and a MIM moves by about a fifth each way over the corners (up at ss_cold, down at ff_hot), and no detector threshold made up for that. A detector near the NMOS threshold made ss_cold slower still, because its weak PMOS needed the node to fall far below the threshold before the output moved. The silicided poly resistor (rsil) rises with temperature while the MIM falls, so their product holds within a few percent over the three corners. These spreads come from short trial decks of the kit's resistor and MIM models at the three corners, which were not kept. The price is length: the p1 timer is a 710 um rsil (0.5 um wide) into a 36.5 um square MIM (2 pF).

The detector then sets the rest of the spread. In a trial deck of the p1 timer alone, an inverter with a 0.5 um NMOS and a 1.2 um PMOS fired early at ff_hot and late at ss_cold, and a 2 um NMOS with a 0.3 um PMOS did the reverse. 1 um and 0.8 um lie between, and the timers then moved by 3 % at most over the corners in the clockgen_blk runs below (the p3 width). The detector's output must drive nothing but one small inverter: the timer node crosses the threshold slowly, and a detector that also drove the p1e lead RC fired 3.8 ns after the node crossed vdds/2 in a clockgen_blk run at tt.

| timer | rsil (0.5 um wide) | MIM | discharge NMOS |
|---|---|---|---|
| p1 | 710 um | 36.5 um square (2 pF) | 8 um |
| p2 | 495 um | 25.8 um square (1 pF) | 8 um |
| p3 | 900 um | 36.5 um square (2 pF) | 8 um |

### Gaps and the p1e lead

The p1e lead is an rppd (0.5 by 6 um) into an 8 um square MIM between the p1 timer and the p1 gate, so it is mostly RC. The two gaps come from the latch that starts the next phase, a small RC and one inverter. Each latch gate that drives a gap or a timer is strong (1 um NMOS, 2.4 um PMOS), because a weak one made the gap track gate delays, 1.1 ns at ss_cold against 0.4 ns at ff_hot.

### Figures

From `signoff sim signoff/verdigris.toml clockgen_blk --corner CORNER --out build/signoff/cg10_CORNER`. The bench runs two clock generators, one at 48 % and one at 52 % clk duty, each phase loaded with 20 fF, and measures the fourth period at vdds/2 from the clk rise. Every figure came out the same at both duties (the largest difference of the p3 start and end between them is printed as duty_shift_ns, 0.000 ns at every corner).

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| p1 rise after the clk rise (ns) | 0.37 | 0.58 | 0.28 |
| p1 width (ns) | 16.56 | 17.63 | 16.22 |
| p1e falls ahead of p1 (ns) | 0.36 | 0.47 | 0.28 |
| p1 to p2 gap (ns) | 0.52 | 0.97 | 0.32 |
| p2 width (ns) | 5.14 | 5.51 | 5.19 |
| p2 to p3 gap (ns) | 0.50 | 0.83 | 0.34 |
| p3 width (ns) | 19.23 | 19.73 | 19.27 |
| p3 start after the clk rise (ns) | 23.10 | 25.52 | 22.35 |
| p3 end after the clk rise (ns) | 42.33 | 45.25 | 41.61 |
| hold, p3 end to the next clk rise (ns) | 7.67 | 4.75 | 8.39 |
| vdds current (uA) | 116.9 | 107.6 | 140.5 |

The ss_cold column is the longest because the gate delays ahead of each timer and in the gaps grow there, while the timers themselves stay within 3 %. p3 starts 22.35 ns or more after the clk rise, so the sample taken about 21 ns after the clk rise always falls in the hold. Most of the current charges the 5 pF of timer MIMs once a period.

## Reference and switch driver

dac_refdriver holds 219 MOSFETs. Three leaf cells are each drawn once and placed by their symbol, and copies of a cell for a larger load are one instance with a multiplier (m), so ngspice evaluates each device once whatever the copies. The control logic, the phase states and the enables of the boosted gates sit in dac_refdriver itself.

| cell | MOSFETs | placed | copies (m) |
|---|---|---|---|
| dac_plategate | 6 | bits 0 to 5 and the dummy | 1 |
| dac_plategate_ofs | 12 | bits 6 to 9 | 2, 4, 8, 16 |
| dac_booster | 3 | ten boosted gates | 1 to 6 |

Counted with `python3 tools/mos_count.py dac_refdriver build/xschem/*.spice`, which follows every child cell and counts a device line under an instance with copies once:

| part | MOSFETs |
|---|---|
| boosters, 10 placements | 30 |
| booster enables and the feedback toggle | 54 |
| phase states, ph, az delay, static complements | 31 |
| plate gates, with the complements of d0 to d5 and dx | 104 |
| dac_refdriver | 219 |
| dac_clockgen (unchanged) | 74 |

The previous driver held 416. Most of the saving comes from three changes. The booster lost its pass-gate driver, its bottom-plate lift and its cascoded pull-down (10 devices down to 3). The code latches are gone, because no plate gate depends on d outside the p1 state any more. Controls that only ever drive gates (cal, swap) take an NMOS with an rhigh pull-up for their complement.

### Code and levels

The plates take their phase-1 level in the A state and their phase-3 level in the C state, and both gates of every plate are low between the two states, also for a plate whose level does not change. A single signal ph says which state comes next. It is p1e in normal operation (taken from gt's enable, p1e and not cal), and az delayed by an RC in calibration, exchanged by swap. Both az and swap are low outside calibration (the macro's port table), which is what lets gaz, gvs and gvh use az without cal, and lets ph be an OR of the two sources.

| state | starts | ends |
|---|---|---|
| A (p1 state) | 3.0 ns after ph rises at tt (2.3 to 4.2 ns over the corners), once the code has settled | 0.6 ns after ph falls (0.4 to 1.0 ns) |
| C (p3 state) | 1.7 ns after ph falls (1.4 to 2.3 ns), the break before make | as ph rises |

ph follows p1e by 0.2 to 0.45 ns, so at tt the plates leave their phase-1 level 0.9 ns after p1e falls, start towards the phase-3 level 2.0 ns after it (1.6 to 2.75 ns), and p3 starts 6.5 ns after it (6.1 to 7.8 ns). These times are the crossings of vdds/2 in periods 3 and 4 of the f1 runs below.

Each delay is an rppd into a MIM with a PMOS bypass for the other direction, so the node falls slowly and rises quickly. A and C are inverters on those nodes. The rail e (A or C), which feeds the gates that turn on, is a NAND of the A node and of not C. Its switching point on the A node is lower than that of A's inverter, so e rises after A and falls before it, and a bg driven from e never pulses while br moves. The A state also takes the place of the old code latches: d is only looked at while A is high. A ends 0.9 ns (tt) to 1.4 ns (ss_cold) after p1e falls, that is up to 0.9 ns after p1 ends, so d must now hold until then. S_T has opened by that time, so a code that changed early would only move plates while T floats, which leaves the transferred charge alone but can let br and bg of that plate overlap.

| plate | A | C | between |
|---|---|---|---|
| br of bits 0 to 5 and the dummy | d | 0 | 0 |
| bg of bits 0 to 5 and the dummy | not d | 1 | 0 |
| br of bits 6 to 9 | d | o | 0 |
| bg of bits 6 to 9 | not d | not o | 0 |

In calibration the az delay (an rppd of 0.5 by 30 um into a 12 um square MIM) moves the plates well after S_AZ has opened.

### Bottom-plate gates

dac_plategate passes the A rail to br through a transmission gate on d, and makes bg from the rail e through a PMOS whose gate is br, with an NMOS on z (neither A nor C) for the low level between the states. dac_plategate_ofs passes not d (in A) or not o (in C) to bg through two transmission gates and makes br from e in the same way. Each output is followed by an rppd, so the edge is set mostly by the resistor. One copy is sized for bit 5's switch gates; bits 6 to 9 take 2 to 16 copies, and bits 0 to 4 and the dummy get a MIM on br to bit 5's load.

| device | size | reason |
|---|---|---|
| br rppd | 0.5 by 60 um (80 um in dac_plategate_ofs) | br edge near 1.3 ns into bit 5's load |
| bg rppd, pad | 0.5 by 50 um, 3.5 um square MIM | bg edge near 1.3 ns |
| MIMs on brn and bgn | 3 to 5 um square | the node is briefly held by no device while d or the rail moves, and the edges of its neighbours would push it past the rails |
| A inverter | 6 um NMOS, 24 um PMOS | the A rail for seven plates; a high switching point, so e trails A |
| C inverter | 8 um NMOS, 32 um PMOS | gates the C switches of 30 copies, whose edges couple back into it |
| e NAND | 12 um NMOS, 16 um PMOS | the rail for 37 plate gates, each behind its own rppd |

### Bootstrapped gates

Ten of the eleven gates are bootstrapped, as before, and gaz_b swings from vss to vdds. The booster is now three MOSFETs and Cb. Its enable is the bottom plate of Cb. While en is low, the top plate is charged to vref through MPR (gate on g) and g is held at en through MNX (gate on vdds). As en rises, the top plate rises to vref + vdds and the pass device MPP, whose gate sits on vref, joins it to g, so g settles near (vref + vdds) Cb/(Cb + Cload). As en falls, the top plate falls with it, g follows through MPP down to vref plus a threshold, and MNX takes it the rest of the way. By design no pair of terminals needs more than vdds, because the top plate never leaves vref + vdds, and MNX's source is en, which is at vdds while g is boosted (its drain junction sees the boosted level, which the 12 V junction rule allows).

| device | connection | size | reason |
|---|---|---|---|
| Cb | top to en | 11.5 um square, 200 fF | ten times the 20 fF gate of one copy |
| MPR | vref to top, gate on g, body on top | 0.5 by 0.25 um | recharges the top plate while g is low; L of 0.25 um passes 0.6 V best at ss_cold |
| MPP | top to g, gate on vref, body on top | 4 um | off while the top plate sits at vref, and within vdds of both ends |
| MNX | g to en, gate on vdds | 2 um | holds g at en while off and drags it down with en |

Each enable is the final gate of its logic. gt, gx, gfa_r and gfb_r take three booster copies, gfa and gfb six, gaz, gvs, gvh and gx_b one, and the final stages of gt, gx, gfa and gfb are sized per copy so that their boosted edges have the same shape. gfa_r and gfb_r have small stages, as only their level within p1 matters.

| gate | on while | final stage |
|---|---|---|
| gt | p1e and not cal | NOR |
| gx | p3, and in calibration always except while az and p1 are both high | AOI22 |
| gx_b | not gx | inverter on gx's enable |
| gfa, gfb | the toggle names this capacitor active, and not cal | NOR |
| gfa_r, gfb_r | p1 while this capacitor is idle, or cal | OAI21 |
| gaz | az | inverter |
| gaz_b | not az, vdds swing | inverter |
| gvs | p1e or az | NAND |
| gvh | p2 or az | NAND |

The toggle is a master transmission gate open in p2, which samples gfa's enable onto a MIM, two inverters, and two slave transmission gates open in p3, which write both inputs of the final stages (xa and xb) at once. xa and xb are dynamic between two p3 phases, so each carries a 10 um square MIM against the edges of the gates it drives, and a 1.8 um square MIM to p3 that takes back part of the charge the slave switch's 20 um PMOS leaves as p3 ends. In calibration the final NOR stages hold gfa and gfb off and the toggle stops.

### Hand-over at the start of p3

gx's AOI22, the joining NOR and the leaving NOR all switch from the p3 edge. gx's stage sees p3_b directly. Each NOR sees its slave node, which the p3 slave switch pulls down through its NMOS (the joining capacitor) or up through its PMOS (the leaving one). Every rising stage pulls up through two PMOS in series, 6 um each per booster copy. A rising boosted gate crosses 1.1 V late in its enable's edge, once the top plate is a threshold above vref, while a falling one crosses early. The leaving NOR therefore pulls down with 2.4 um per copy, the slave switch is 3.7 um NMOS and 20 um PMOS, and gx's series p1 device is held to 7 um so that gx does not lead the NORs, which wait for their slave nodes. The strengths that set the three crossings are all gate strengths of the same kind, so they move together over the corners, and the crossings stay within 26 ps (tt), 39 ps (ss_cold) and 12 ps (ff_hot) of each other.

### Figures

From `signoff sim signoff/verdigris.toml refdriver_blk --corner CORNER --out build/signoff/f1_tt` (f1_ss and f1_ff at the other corners), which also runs `meas/stress.py` on the record (the `post` line of the bench in signoff/verdigris.toml). tools/refdriver_bench.py writes the bench, which is unchanged from the previous driver. dac_clockgen supplies the phases at 50 % clk duty. Every plate is loaded with the array's switches as the plan sizes them (for bit 9 a 77 um NMOS at L = 0.5 um on br, a 77 um PMOS at L = 0.25 um behind a local inverter, and a 16 um NMOS on bg, scaled by bit with 0.15 um at least) and with its capacitor (2^i units of 6.3 fF) to vss. vdds comes through 0.5 ohm and 1 nH, vref through 50 ohm into 20 pF. The bench runs six normal periods (codes 0, 1023, 0, 341, 682, 512) and two shortened votes (az for one clock, then two clocks, the second vote with swap). Hand-over times are the crossings of 1.1 V, with gx rising as the reference. A negative time means the feedback gate crossed first.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| level errors (br and bg against the expected level) | 0 | 0 | 0 |
| gate errors (boosted gates against their logic) | 0 | 1 | 0 |
| hand-over skew at 1.1 V, largest of the three pairs (ps) | 26 | 39 | 12 |
| gfa after gx at 1.1 V, period 3 (ps) | 16 | 39 | 3 |
| gfb after gx at 1.1 V, period 3 (ps) | 17 | 24 | 2 |
| gfa after gx at 1.1 V, period 4 (ps) | 26 | 35 | 10 |
| gfb after gx at 1.1 V, period 4 (ps) | 7 | 23 | -2 |
| gx_b after gx at 1.1 V, end of p3 (ps) | 121 | 219 | 76 |
| gx_b after gx at 1.1 V, az and p1 in calibration (ps) | 323 | 590 | 249 |
| gx fall from 1.3 to 0.9 V, end of p3 (ps) | 55 | 92 | 39 |
| gx_b rise from 0.9 to 1.3 V, end of p3 (ps) | 42 | 82 | 29 |
| gx_b fall after gx rise at 1.1 V, start of p3 (ps) | 0 | -42 | 14 |
| lowest boosted level (V) | 1.63 | 1.49 | 1.69 |
| highest boosted level (V) | 1.71 | 1.59 | 1.81 |
| droop of gx over p3 (mV) | -0.0 | -0.0 | 0.0 |
| droop of gt over p1e (mV) | -0.6 | -0.3 | -6.0 |
| largest plate error at the p3 start, against 0.6 V (%) | 1.78 | 2.64 | 1.34 |
| bit 9's plate against vref at the p3 start (%) | 0.24 | 0.82 | 0.11 |
| fastest plate-gate edge, 10 to 90 % (ns) | 1.15 | 1.14 | 1.09 |
| slowest plate-gate edge (ns) | 2.11 | 2.80 | 2.25 |
| smallest break-before-make gap at 0.3 V (ns) | 1.05 | 1.29 | 0.72 |
| smallest break-before-make gap at 10 % of vdds (ns) | 0.34 | 0.38 | 0.02 |
| first plate gate below 90 % after gaz falls below 0.6 V, calibration (ns) | 4.47 | 7.01 | 3.36 |
| vdds current of dac_refdriver (uA) | 255.3 | 197.0 | 384.5 |
| vdds current of dac_clockgen in the same run (uA) | 117.2 | 107.6 | 141.3 |
| largest voltage between two terminals, ordinary pairs (V) | 1.28 | 1.15 | 1.40 |
| largest gate to source or drain of a device on a boosted gate (V) | 1.25 | 1.13 | 1.39 |
| largest drain or source to body (V) | 1.74 | 1.63 | 1.83 |
| lowest internal node, boosted gates and bootstrap plates left out (V) | -0.046 | -0.051 | -0.051 |
| highest internal node above vdds (V) | 0.086 | 0.077 | 0.095 |

The stress figures come from `meas/stress.py run.sp cells.spice --record stress.raw --from 54n --worst 3 --inside xdrv` on the same run, over the devices and nets of dac_refdriver alone, with each pair judged by its own limit (ordinary pairs against vdds, gates of devices on a boosted net against vdds + 0.3 V, junctions against 12 V). The node figures compare each inner net with the vdds node of the run, which droops by about 40 mV when many enables switch at once behind the bench's 1 nH.

What passes at every corner: the count, the logic of every plate, break-before-make at 0.3 V and at 10 % of vdds, plate-gate edges of 1.09 ns or slower, boosted levels of 1.49 to 1.81 V with gate to source and drain of the devices on boosted gates within vdds + 0.3 V, and the hand-over within 39 ps.

What misses:

- Inner nodes leave the rails by more than 50 mV: the lowest nets sit at -0.046 to -0.051 V (bg nodes of the plate gates and gvh's enable), which is the limit, and the slave nodes of the toggle (xa, xb) and the stack node of gfb's NOR reach 77 to 95 mV above the vdds node. The slave nodes are dynamic between two p3 phases: the PMOS of the slave switch leaves them about 40 mV above vdds as p3 ends, and the bench's vdds droops by about 40 mV while many enables switch at once (for example as calibration starts). The same droop and the ringing of the 1 nH rings vdds itself up to 1.40 V at ff_hot, which is the largest ordinary pair there (the gate of MNX on vdds against its body), so the ordinary pairs exceed vdds by 0.06 to 0.08 V at every corner.
- At ss_cold the clock generator gives no p2 or p3 in its first period, so the toggle's dynamic nodes start undefined and both feedback gates are off in period 1 (one gate error). From period 2 every gate is right. The old driver had three such errors.
- vdds current is 255 uA at tt against 87 uA before. Each enable now charges its bootstrap capacitors from vdds (about 90 uA at tt), and the inverters that detect the slow A and C nodes conduct through their edges. The plan's 0.25 mW for the clock generator and drivers is missed (0.45 mW at tt); the power row of the macro (2.4 mW) keeps its margin.
- bit 9's plate is 1.34 to 2.64 % short of 0.6 V when p3 starts, most of it vref itself (the bench feeds it through 50 ohm into 20 pF); against vref it is within 0.82 % at every corner (the old driver: 1.24 % at ss_cold).
- gx_b lags gx by 121 to 219 ps at the end of p3 and by 249 to 590 ps in calibration, because its enable is an inverter on gx's and the az and p1 branch of gx's stage is small. No row holds these.
- d must hold until the A state ends, 0.9 ns (tt) to 1.4 ns (ss_cold) after p1e falls and up to 0.9 ns past the end of p1, where the old latches needed it only until p1 ended. A starts its end from gt's enable, which trails p1e by 0.2 to 0.45 ns; a bypass of 12 um cut the end to 0.64 ns at tt, but raised the supply droop and the slave-node excess, so it was left out.
- The macro holds 509 MOSFETs (219 here, 150 in dac_array, 74 in dac_clockgen, 43 in the buffer and bias, 23 in the comparator), 9 over the 500 of the plan.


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

The rows down to the comparator's are from the first cut, in which p3 ended on the clk rise and every bottom-plate gate was drawn flat. The rows after it are from the rework that timed every phase from the clk rise and drew the driver from leaf cells. The last rows are from the rework that brought dac_refdriver to 219 MOSFETs.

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
| 416 MOSFETs in dac_refdriver against 220 | ten 10-device boosters, a 6-device latch per code bit, complex plate gates that kept the code through the break-before-make, and a gate per booster enable | booster of three devices driven from its bottom plate, plate gates as switches from shared rails with both gates low between the states (no latch needed), rhigh pull-ups for the complements of static controls; 219 |
| a rising boosted gate crossed 1.1 V 250 ps after a falling one at ss_cold (trial deck of the new booster) | a 1 um pass device charged g slowly once the top plate had jumped, and the top-plate recharge device fought it | pass device 4 um, recharge device 0.5 by 0.25 um |
| break-before-make of -0.4 ns at 0.3 V at tt | the bypass of the A delay had its gate on ph, which rises one inverter after ph_b falls, so the A node lost its charge through it and A started 1.3 ns early; ph and ph_b were small gates charging the delay MIMs | bypass gate on gt's enable, which moves ahead of ph_b; strong ph and ph_b; MIMs large against the edges of e |
| bit 9's plate 3 % short of 0.6 V when p3 starts at ss_cold | the rail e followed the slow C node, so every br of bits 6 to 9 rose late | e from not C (an inverter) and the A node |
| the leaving feedback gate crossed 1.1 V 90 to 160 ps before gx, then, with a weaker pull-down, 60 to 100 ps after it | a falling boosted gate crosses 1.1 V early in its edge and a rising one late, and the slave node of the leaving stage rises through the PMOS of its switch | pull-down of 2.4 um and pull-up of 6 um (two in series) per booster copy, slave switch of 3.7 and 20 um, gx's p1 device narrowed to 7 um; 24, 36 and 13 ps |
| xa at -0.54 V as calibration starts | the NOR with cal next to vdds coupled its 1.2 V output edge into the dynamic slave node through a 48 um PMOS | xa's PMOS next to vdds, MIMs on the slave nodes and on the NOR's stack node |
| p1e_b pulled to -0.17 V as calibration starts | gt's NOR had the p1e_b PMOS at its output, so its edge coupled into the clock generator's output | p1e_b PMOS next to vdds, MIM on the stack node |
| stack nodes of gvs, gvh, gx, gfa_r, gfb_r and gt 0.1 to 0.2 V past the rails | the node floats while a series device is off and the edges of its neighbours couple in | static inputs next to the rail, small devices where only calibration needs them, MIMs of 3 to 8 um square on the stack nodes |
| ph held high through the first period at ss_cold | swap_b rose too slowly through its rhigh and a large MIM at power-up, so az passed through the exchange switch | smaller rhigh and MIM |
| the dummy's br node at -0.19 V as dx fell | dx_b came from an rhigh pull-up and could not hold the node while dx's edge coupled in | an inverter for dx_b |
| the A rail and the br nodes of bits 0 to 5 at -0.05 to -0.1 V as the code changed | seven transmission gates turned on together while bg fell | stronger A inverter, MIMs on the br and bg nodes of the plate gates |
| xa and xb 40 to 50 mV above vdds after every p3, and 70 to 95 mV above the drooping vdds | the slave switch's PMOS gate edge leaves charge on the dynamic node, and the bench's vdds droops by about 40 mV when many enables switch at once | open: a static slave needs four more devices than the count allows |
