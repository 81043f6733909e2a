# Cells and their ports

Every cell is a subcircuit whose ports appear in the order of the tables below. Logic levels are vss and vdds unless a row says otherwise. A boosted gate swings from vss to vref plus vdds, so a switch whose terminals sit near 0.6 V sees a gate-source voltage of about vdds when on and about -0.6 V when off.

## Clock phases

All phases come from dac_clockgen and are full-swing vdds signals, each with its complement (suffix `_b`). Every time is taken from the rising clk edge of a 50 ns period, and none depends on the clk duty (48 to 52 %) or on the clk fall.

| phase | high from | high until | use |
|---|---|---|---|
| p1 | 0.3 to 0.6 ns | the p1 timer, about 16 ns, plus 0.2 to 0.5 ns | code latch transparent, idle feedback capacitor reset |
| p1e | with p1 | the p1 timer, about 16 ns | S_T closed, V+ sampling capacitor on vref, bottom plates at their phase-1 levels |
| p2 | p1 fall + 0.3 to 1 ns | about 5 ns later | T floats, the bottom plates settle at their phase-3 levels, V+ shared onto its hold capacitor |
| p3 | p2 fall + 0.3 to 1 ns | 19 ns later, about 41 ns | S_X closed, the joining feedback capacitor on X |

After p3 every phase is low until the next clk rise. The bottom plates leave their phase-1 levels as p1e falls and must be within 1 % of their step when p3 starts.

## dac_clockgen

| port | dir | description |
|---|---|---|
| clk | in | 20 MHz clock; only its rising edge is used |
| p1 p1_b p1e p1e_b p2 p2_b p3 p3_b | out | phases and complements |
| vdds vss | supply | |

The gaps and widths are taken at vdds/2. p1, p2 and p3 end on rsil and MIM timers, and p2 and p3 are held by latches past the clk fall. A phase only rises once the one before it has ended, so the order holds whatever the load.

## dac_refdriver

| port | dir | description |
|---|---|---|
| p1 p1_b p1e p1e_b p2 p2_b p3 p3_b | in | phases |
| d0 to d9 | in | code, latched while p1 is high (transparent throughout when cal is high); valid from 2 ns after the clk rise to the end of p1 |
| dx | in | phase-1 level of the dummy unit |
| ofs6 to ofs9 | in | phase-3 levels of bits 6 to 9 (bits 0 to 5 and the dummy use 0) |
| swap | in | exchanges the phase-1 and phase-3 level of every bit |
| cal | in | calibration mode |
| az | in | auto-zero, used in calibration |
| br0 to br9, brx | out | gate of bit i's (and the dummy's) bottom-plate switch to vref, high to close, edges of 1 ns or slower |
| bg0 to bg9, bgx | out | gate of the same bottom plate's switch to vss, high to close; never high together with br |
| gt | out | boosted gate of S_T: p1e, off in calibration |
| gx | out | boosted gate of S_X: p3; in calibration on, except while az and p1 are both high so that its booster recharges |
| gfa gfb | out | boosted gates that join C_FA (C_FB) to X and out; they swap at the start of p3, together with gx |
| gfa_b gfb_b | out | complements of gfa and gfb, vss to vdds through 10 kohm each, for the PMOS half of the out-side switch of C_FA (C_FB); both high in calibration |
| gfa_r gfb_r | out | boosted gates that reset both plates of the idle C_FA (C_FB) to vref during p1; both high in calibration |
| gaz gaz_b | out | gate of S_AZ (boosted) and of its dummy (vdds swing): cal and az, and its complement |
| gvs | out | boosted gate of the V+ sampling capacitor's switch to vref: p1e, and cal and az |
| gvh | out | boosted gate of the V+ sharing switch: p2, and cal and az |
| gx_b | out | boosted gate of the charge-injection dummy of S_X: the complement of gx, in normal operation and in calibration |
| vref vdds vss | supply | |

Bottom plates take their phase-1 level while p1e is high and their phase-3 level otherwise. They reach the phase-1 level 2.5 ns after p1e rises, once the code is valid, and leave it as p1e falls. In calibration they take the phase-1 level while az is high, and move to the phase-3 level at least 1 ns after gaz falls. With swap high the two levels are exchanged.

br and bg are never above 0.3 V together. The gate that turns off starts as p1e falls (or rises), and the gate that turns on starts about 1.2 ns later. Every edge is 1 ns or slower (10 to 90 %), with the array's switches as the load: for bit 9 a transmission gate of 77 um NMOS (L = 0.5 um, on br) and 77 um PMOS (L = 0.25 um, through a local inverter), and 16 um of NMOS on bg, scaled by bit. A boosted gate is at 0 V when off and near (vref + vdds) Cb/(Cb + Cload) when on, with Cb ten times the load it was sized for (gt, gx, gfa_r and gfb_r 60 fF, gfa and gfb 120 fF, gx_b 20 fF, gaz, gvs and gvh 10 fF, the last three on a booster sized for 20 fF). gaz_b, gfa_b and gfb_b are not boosted: they swing from vss to vdds. The toggle that picks the active feedback capacitor starts in either state.

At the start of p3 the leaving feedback gate falls, gx rises and the joining gate rises, and the three cross 1.1 V within 50 ps of each other. gx_b rises as gx falls, at the end of p3 and in calibration, with the same load per booster copy as gx (20 fF), and the two edges cross 1.1 V together.

## dac_array

| port | dir | description |
|---|---|---|
| x | inout | buffer's inverting input |
| out | inout | buffer output |
| gt gx gx_b | in | boosted gates of S_T, S_X and the S_X dummy |
| gfa gfa_b gfa_r gfb gfb_b gfb_r | in | for C_FA (C_FB): the boosted gate of its x-side switch and of the NMOS of its out-side switch, the vdds-swing gate of the out-side switch's PMOS (low to close), and the boosted reset gate |
| br0 to br9, brx, bg0 to bg9, bgx | in | bottom-plate switch gates |
| trim6_0 to trim6_4, ..., trim9_0 to trim9_4 | in | static trim words, LSB first in each group |
| vref vdds vss | supply | |

dac_array places two leaf cells of its own by symbol. dac_plate_switch is one bottom plate's switches, with its widths set per bit by instance parameters (wr, ngr, wg, ngg, wi), and dac_trim_switch is one trim capacitor's switch.

| dac_plate_switch port | dir | description |
|---|---|---|
| plate | inout | bottom plate |
| br | in | closes the transmission gate to vref (NMOS on br, PMOS on a local inverter of br) |
| bg | in | closes the NMOS to vss |
| vref vdds vss | supply | |

| dac_trim_switch port | dir | description |
|---|---|---|
| trim | in | trim bit, high to join the capacitor to its bit |
| plate | inout | the bit's bottom plate |
| cap | inout | the trim capacitor's bottom plate, on vss while trim is low |
| vdds vss | supply | |

## dac_buffer

| port | dir | description |
|---|---|---|
| x | in | inverting input |
| out | out | held output |
| gaz gaz_b gvs gvh | in | boosted gates of S_AZ, its dummy (gaz_b also switches in the auto-zero compensation), and the V+ sampler |
| vref | in | reference, sampled onto V+ |
| nbias | in | gate voltage of the 10 uA unit of dac_bias (an NMOS of 4 um by 1 um); the buffer copies it with fingers of the same size |
| vdda vss | supply | |

V+ takes vref on Cs while gvs is high and shares it onto Chold while gvh is high. With gvs and gvh high together, V+ is tied to vref. S_AZ joins x to out while gaz is high, and its dummy on x should be driven by gaz_b, the complement, with the same edges.

While gaz_b is low, a second compensation capacitor of 2 pF is added beside Cc, so that the loop stays stable with C_T on x through S_AZ. gaz_b must therefore be low only while auto-zero runs. The extra capacitor is in once gaz_b is more than about 0.6 V below vdda, so an unboosted gaz_b near vdds leaves it out.

## dac_bias

| port | dir | description |
|---|---|---|
| nbias | out | gate voltage of a diode-connected 4 um by 1 um NMOS carrying the unit current, vref across an rppd of about 60 kohm (10.6 uA at tt, 9.6 uA at ss_cold, 11.8 uA at ff_hot) |
| vref | in | reference, drives one gate of the forcing amplifier and draws no DC current |
| vdda vss | supply | |

nbias drives gates only. A cell that takes a current from it copies the 4 um by 1 um NMOS finger.

## dac_comparator

| port | dir | description |
|---|---|---|
| inp | in | out |
| inn | in | vref |
| strobe | in | comparator clock |
| cmp | out | decision, held by the SR latch until the next strobe |
| vdda vss | supply | |

cmp is high when inp is above inn. strobe high evaluates and strobe low resets the latch, which the SR latch ignores. A 1 mV decision is on cmp within 2.5 ns of the strobe rise at every corner.

## dac_decap

| port | dir | description |
|---|---|---|
| vref vdda vdds vss | supply | 20 pF or more on vref, MIM on both rails |

## verdigris_dac

The top level is hand-written SPICE (spice/verdigris_dac.spice). Its ports, in order:

| port | dir | description |
|---|---|---|
| vdda | supply | analog rail (buffer, bias, comparator) |
| vdds | supply | switch-driver rail (clock generator, reference driver, latches) |
| vss | ground | |
| vref | in | 0.6 V reference, from a source of 50 ohm or less |
| clk | in | 20 MHz, duty 48 to 52 % |
| d9 to d0 | in | offset-binary code |
| dx | in | dummy-unit level, 0 in normal operation |
| ofs9 to ofs6 | in | phase-3 levels of the MSBs, 1000 in normal operation |
| swap cal az strobe | in | calibration controls, 0 in normal operation |
| trim9_4 to trim9_0, trim8_4 to trim8_0, trim7_4 to trim7_0, trim6_4 to trim6_0 | in | trim words, 10000 is nominal |
| cmp | out | comparator decision |
| out | out | held output, 0.3 to 0.9 V |
