# Cells and their ports

Every cell is a subcircuit whose ports appear in the order of the tables below. Logic levels are vss and vdds unless a row says otherwise. A boosted gate swings from vss to vref plus vdds, so a switch whose terminals sit near 0.6 V sees a gate-source voltage of about vdds when on and about -0.6 V when off.

## Clock phases

All phases come from dac_clockgen and are full-swing vdds signals, each with its complement (suffix `_b`). Times are taken from the rising clk edge of a 50 ns period at 50 % duty.

| phase | high from | high until | use |
|---|---|---|---|
| p1 | 0.5 ns | clk fall + 0.6 ns | code latch transparent, bottom plates at their phase-1 levels, idle feedback capacitor reset |
| p1e | with p1 | clk fall + 0.2 ns | S_T closed, V+ sampling capacitor on vref |
| p2 | p1 fall + 0.3 to 1 ns | 2 to 3 ns later | bottom plates move to their phase-3 levels, T floats |
| p3 | p2 fall + 0.3 to 1 ns | next clk rise + 0.1 ns | S_X closed, the new feedback capacitor joins X |

The gaps between p3 and p1, p1 and p2, and p2 and p3 are 0.3 to 1 ns at every corner.

## dac_clockgen

| port | dir | description |
|---|---|---|
| clk | in | 20 MHz clock |
| p1 p1_b p1e p1e_b p2 p2_b p3 p3_b | out | phases and complements |
| vdds vss | supply | |

The gaps and widths are taken at vdds/2. A phase only rises once the previous one has fallen, so the order holds whatever the load. The p2 width comes from an rppd and MIM timer started by the clk fall.

## dac_refdriver

| port | dir | description |
|---|---|---|
| p1 p1_b p1e p1e_b p2 p2_b p3 p3_b | in | phases |
| d0 to d9 | in | code, latched while p1 is high (transparent throughout when cal is high) |
| dx | in | phase-1 level of the dummy unit |
| ofs6 to ofs9 | in | phase-3 levels of bits 6 to 9 (bits 0 to 5 and the dummy use 0) |
| swap | in | exchanges the phase-1 and phase-3 level of every bit |
| cal | in | calibration mode |
| az | in | auto-zero, used in calibration |
| br0 to br9, brx | out | gate of bit i's (and the dummy's) bottom-plate switch to vref, high to close, edges of 1 ns or slower |
| bg0 to bg9, bgx | out | gate of the same bottom plate's switch to vss, high to close; never high together with br |
| gt | out | boosted gate of S_T: p1e, off in calibration |
| gx | out | boosted gate of S_X: p3; in calibration on, except while az and p1 are both high so that its booster recharges |
| gfa gfb | out | boosted gates that join C_FA (C_FB) to X and out; they swap at the start of p3 and the leaving one opens first |
| gfa_r gfb_r | out | boosted gates that reset both plates of the idle C_FA (C_FB) to vref during p1; both high in calibration |
| gaz gaz_b | out | boosted gate of S_AZ and of its dummy: cal and az |
| gvs | out | boosted gate of the V+ sampling capacitor's switch to vref: p1e, and cal and az |
| gvh | out | boosted gate of the V+ sharing switch: p2, and cal and az |
| gx_b | out | boosted gate of the charge-injection dummy of S_X: the complement of gx, in normal operation and in calibration |
| vref vdds vss | supply | |

Bottom plates take their phase-1 level while p1 is high and their phase-3 level otherwise. In calibration they take the phase-1 level while az is high, and move to the phase-3 level at least 1 ns after gaz falls. With swap high the two levels are exchanged.

br and bg are never above 0.3 V together. The turn-on edge of either gate is about three times slower than its turn-off edge, and every edge is 1 ns or slower (10 to 90 %). A boosted gate is at 0 V when off and near (vref + vdds) Cb/(Cb + Cload) when on. The bootstrap capacitor Cb is ten times the gate load it was sized for (gt and gx 60 fF, gfa and gfb 120 fF, gfa_r and gfb_r 60 fF, gx_b 20 fF, the others 10 fF) and at least 200 fF. For gx_b it is 300 fF. gaz_b is only boosted after its first low period, so it sits unboosted from power-up until the first az pulse in calibration. gx_b likewise sits unboosted from power-up until the first p3. The toggle that picks the active feedback capacitor starts in either state.

gx_b rises as gx falls. With 20 fF on gx_b and 60 fF on gx, the two edges must cross 1.1 V within about 0.1 ns of each other at every corner, and the 0.9 to 1.3 V rise time of gx_b must be close to the 1.3 to 0.9 V fall time of gx.

## dac_array

| port | dir | description |
|---|---|---|
| x | inout | buffer's inverting input |
| out | inout | buffer output |
| gt gx gfa gfa_r gfb gfb_r | in | boosted switch gates |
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
| vref | in | 0.6 V reference |
| clk | in | 20 MHz, duty 48 to 52 % |
| d9 to d0 | in | offset-binary code |
| dx | in | dummy-unit level, 0 in normal operation |
| ofs9 to ofs6 | in | phase-3 levels of the MSBs, 1000 in normal operation |
| swap cal az strobe | in | calibration controls, 0 in normal operation |
| trim9_4 to trim9_0, trim8_4 to trim8_0, trim7_4 to trim7_0, trim6_4 to trim6_0 | in | trim words, 10000 is nominal |
| cmp | out | comparator decision |
| out | out | held output, 0.3 to 0.9 V |
