# Output buffer and its bias

dac_buffer is a two-stage amplifier on vdda. The first stage is a source-degenerated NMOS pair with its common mode at 0.6 V, folded into PMOS cascodes and an NMOS low-voltage cascode mirror. The second stage is a PMOS common source (MPO) with a quasi-floating NMOS (MNO) below it, which makes the output class AB. Cc, in series with a small rppd (RC), goes from out to s6, the source of the NMOS cascode on the output side, so the compensation is indirect and g1 is never tied to out. The cell also holds the V+ sampler (Cs, Chold and their two switches), the auto-zero switch S_AZ with its dummy, and a second compensation capacitor (CCZ) that is switched in while gaz_b is low, which is exactly while auto-zero runs.

dac_bias forces vref across an rppd with a small amplifier and mirrors that current into the diode whose gate is nbias. The unit is therefore vref over a resistance, which moves by about 10 % over the corners, instead of a constant-gm current, which fell to 0.6 of its tt value at ss_cold. Every current in the buffer is a copy of that unit, so the speed the buffer needs at ss_cold no longer costs power at tt.

All figures below are from the schematic (kit models, junction areas from the model, the wire loads drawn in the cell), from `signoff sim signoff/verdigris.toml BENCH --corner CORNER --out build/signoff/RUN` at tt, ss_cold and ff_hot, unless a line says otherwise.

## dac_bias

| device | size (W/L, fingers) | why |
|---|---|---|
| RR | rppd 0.5/128 um | 65 kohm at tt (71 at ss_cold, 60 at ff_hot), so vref gives about 9.3 uA through it; the copies carry more, because their drains sit higher than MN1's |
| MPR, MPC | 4/1 um | MPR forces r, MPC copies its current into MN1 |
| MN1 | 4/1 um | the nbias diode; 4 um rather than 2 um lowers the overdrive of every copy, which matters most for the buffer's tail at ss_cold |
| MA1, MA2 | 1/2 um | forcing pair; long and narrow for a low gm, so that CO can stay small |
| MA3, MA4 | 1/2 um | mirror load |
| MAT | 4/1 um | tail, one unit from the cell's own nbias |
| CO | 1.35 pF, o to vdda | dominant pole of the forcing loop; o follows vdda, so MPR and MPC do too |
| MS1, MS2, MS3 | 0.15/2, 4/0.5, 0.5/0.5 um | start-up: MS1 holds st high while nbias is down, and MS3 then pulls o low |

r sits on the diode side of the pair (MA1), so a rise at r lifts o and cuts MPR back. The loop has about 31 dB of gain, so r sits 0.9 to 1.7 % above vref, and the unit a copy sees (a 4/1 um NMOS with its drain at 0.6 V) is 10.6 uA at tt, 9.6 uA at ss_cold and 11.8 uA at ff_hot, a spread of 1.24. The forcing loop crosses at 14 to 19 MHz with 72 to 75 degrees. Since the amplifier compares vref with r, the closed-loop ratio v(r)/v(vref) is T/(1 + T), and stab takes T from it without opening the loop. The cell holds 11 MOSFETs and draws 26 to 34 uA.

## dac_buffer

Every current is a whole number of the unit. Mirrors are drawn from equal fingers, because the kit's PSP cards give a different current per micron for different finger widths. The buffer holds 32 MOSFETs, so buffer and bias together hold 43.

| device | size (W/L, fingers) | current (units) | why |
|---|---|---|---|
| M1, M2 | 48/0.7 um, 12 | 12 each | wide for weak inversion: gm1 costs little tail current, and the tail keeps about 0.14 V at ss_cold even while M2 carries all of it |
| RD1, RD2 | rppd 4/2 um, about 150 ohm | | degeneration lowers gm1 by about a fifth against the tail current, so Cc can be smaller for the same crossover and the slew rises |
| MT | 96/1 um, 24 | 24 | tail |
| MP1, MP2 | 78/2 um, 26 | 26 | fold sources, 2 units above the tail so the mirror side keeps some current in a falling step; L of 2 um keeps their gm and noise down |
| MP3, MP4 | 75/0.3 um, 15 | 14 | PMOS cascodes, short for a fast fold node |
| MN5, MN6 | 72/0.3 um, 15 | 14 | NMOS cascodes; MN6 carries the Cc current |
| MN3, MN4 | 20/0.5 um, 10 | 14 | low-voltage cascode mirror; see below |
| MPO | 105/0.18 um, 21 | 96 | L of 0.18 um puts less gate on g1 than 0.3 um, which raises the output pole and the slew; at 0.13 um MP4 left saturation at ff_hot |
| MNO | 216/0.3 um, 48 | 96 | 48 fingers of MNB4, which carries 2 units; with MPO it sets the output pole, which the feedback plates load in hold |
| Cc | 0.71 pF | | sets the crossover with gm1 |
| RC | rppd 4/5 um, about 340 ohm | | a lead zero with Cc near 0.65 GHz |
| Cb, RB | 1 pF, 98 kohm | | couple g1 into gn above about 1 MHz |
| S_AZ, dummy | 4/0.13 um, 2/0.13 um | | as before, see below |
| CCZ, SCZ | 2 pF, 4/0.13 um | | extra Cc in auto-zero, see below |
| MPZ1, MPZ2, MPZK, MNZ | 0.5/1, 0.5/0.13, 0.3/4, 0.8/2 um | | czen from gaz_b, see below |
| SS, SH, Cs, Chold | 4/0.13 um, 1/0.13 um, 1 pF, 1 pF | | V+ sampler; Cs equal to Chold, so each share halves the V+ error (doc/notes/whole_circuit_start.md); SS follows vref back from the plate currents of p1 before p1e ends (see the failures below) |

The cascode gates come from self-cascode pairs (a long device under one cascode finger), so the drop across MP1, MP2, MN3 and MN4 follows their Vdsat over the corners.

### Compensation in transfer and hold

The hold loop (feedback factor about 0.87 with the drawn feedback network) crosses about 2.1 times higher than the transfer loop (about 0.45), so its margin sets how high the transfer crossover may go, and the transfer time at ss_cold sets how low. At 200 MHz, four things cost phase: the output pole, the mirror's pole at d3, the feedback switches with C_F, and the zero that RC and Cc leave in the loop gain. The output pole carries more than the 2 pF load. In hold the closed out-side switch puts the out-side plate of the active feedback capacitor on out, and in the drawn array that plate carries about 1.2 pF to the substrate and to the neighbouring bit plates (doc/notes/dac_array_layout.md). The margin is lowest with out at 0.3 V. At 0.9 V the NMOS of the out-side feedback switch, whose gate a booster leaves at about 10/11 of vref + vdds, has little drive, and the 60 um PMOS beside it carries out there (doc/notes/dac_array.md).

- The output stage carries 96 units (48 fingers of MNB4 in MNO, and MPO of 21 fingers), which puts the output pole well above the hold crossover with the plate on out. It costs about 0.33 mW at tt. With the drawn array's switched wiring that left the macro above 2.4 mW, and the margin came back from the clock generator's timers rather than from the buffer, which loses about 1.3 degrees of hold margin for each 0.1 mW (doc/notes/power.md).
- Cc is 0.71 pF with RC at about 340 ohm. RC puts a zero at 1/(RC Cc), above which Cc no longer integrates and the loop gain flattens at about gm1 RC, so RC must stay well below 1/gm1. With the plate on out, 340 ohm gave more margin at ss_cold than 410 ohm and about the same at tt.
- MN3 and MN4 are drawn from fingers of 2/0.5 um. Their gate on d3 sets the mirror's pole-zero pair, and these fingers put it further above the hold crossover than 3/0.7 um did, for about 2.5 degrees in hold. The smaller gate raises the 1/f noise of the mirror, so vn_uv at ff_hot is 128.7 uV against 150.
- The tail is 24 units with the fold sources at 26. With the degeneration gm1 grows more slowly than the tail current, so the extra current buys slew and a shorter transfer at ss_cold for little margin.

Cb of 1 pF rather than 0.5 pF gives half a degree and a rising transfer 1 ns shorter at ss_cold, because MNO then follows more of g1's swing; 1.5 pF gave nothing more. MPO at L of 0.18 um rather than 0.3 um raises the output pole.

stab carries the drawn plates as lumped capacitors in the array's schematic. A copy of each stab run with the netlist that `signoff extract signoff/dac_array.toml dac_array` writes in place of the schematic array, and with gfa and gfb at 0.85 of vref + vdds, about what the joined feedback gate holds in a whole-circuit run on the drawn array, gave 61.1, 59.9 and 61.3 degrees at tt, ss_cold and ff_hot (read once, not kept). The hold loops there kept 61.1 degrees or more and the transfer loops 70.1 or more. The 59.9 degrees at ss_cold are the auto-zero loop's with S_X closed, which has 63.4 degrees on the schematic: the drawn T carries about 1.2 pF of wiring against the 250 fF estimated in the schematic, and S_AZ puts it on out (signoff/pending, dac_array_extraction).

A wider out-side feedback switch (80 um) gave less than a degree with out at 0.3 V, and a wider x-side switch the same, so both stay as drawn. A capacitor of 1 to 3 pF on x lowers the hold loop's crossover much more than Cc does for the same loss in transfer, but it also puts a pole in the feedback network with the x-side switch, and gave at most 5 degrees for 3 pF.

### Compensation in auto-zero

In calibration S_X is closed while az is high, so x carries the array's top plate (C_T, about 7.5 pF with parasitics) and S_AZ puts nearly all of it on out. With Cc alone the loop had 31 to 33 degrees in the first version of the buffer. A wider S_AZ does not fix this, because the trouble is the load on out and not the switch resistance: 12 and 48 um switches gave 37.8 and 41.9 degrees at tt. Instead CCZ, 2 pF from out to s6 beside Cc, is in for as long as gaz_b is low. Speed does not matter here, because a vote integrates over eight clocks after a whole clock of auto-zero. With the present first stage the auto-zero loop crosses at 52 to 58 MHz with S_X closed and keeps 68 to 74 degrees.

SCZ joins CCZ to s6, where the source sits near 0.15 V, so its gate only needs vdda. The gate (czen) is made from gaz_b by MPZ1 and MPZ2 against the 2 uA pull-down MNZ. In the macro gaz_b swings from vss to vdds (doc/cells.md), but buffer_step drives it to vref + vdds, so MPZ1's drain (zm) must not fall to 0 V while it is off. MPZ2 has its gate at vss and the 0.5 uA keeper MPZK holds zm at MPZ2's source level, so MPZ1 saw at most 1.47 V from gate to drain at ff_hot in an earlier buffer_step run with zm saved. This was not rerun with the present sizes. Outside auto-zero gaz_b sits at vdds, and stab drives it there. With L of 1 um, MPZ1 pulls czen up only once gaz_b is 0.62 V below vdda, so that level leaves czen low (czen is 0.04 to 0.08 V in transfer in stab). When az ends, SCZ releases its channel charge into s6 and kz, which we expect to act as a small offset step in the integration with the same sign in both polarities of a vote. It has not been simulated in a calibration run yet.

S_AZ is 4 um wide. Its half-size dummy cancels the channel charge: with out held at 0.6 V, 7 pF on x and the two gates switched in opposite directions with 200 ps edges, x moved by 0.001 fC at tt, -0.008 fC at ss_cold and 0.026 fC at ff_hot in the first version of the buffer. This was not rerun, since neither switch changed.

## Noise

vn_uv is the larger of the transfer and hold .noise figures from 1 kHz to 10 MHz, with V+ tied to vref through its two switches so that it has a DC level. It is what the specification limits. At ff_hot it is highest (128.7 uV). In the buffer before its last re-sizing (131 uV there), a copy of the transfer run that printed each device's term gave as the largest terms MN3 and MN4 (about 47 uV each), MP1 and MP2 (about 45 uV each), the two V+ switches and the bench's S_X and feedback switch (about 44 uV each), and the pair (32 uV each). RD1 and RD2 gave about 15 uV each. The mirror's fingers are smaller now, so its share has grown.

vn_sampled_uv estimates the noise that a held sample carries. When S_X opens, C_F keeps the charge that sets out - x, so we run .noise on v(out, x) in transfer from 1 kHz to 3 GHz, which covers the whole loop bandwidth. The terms of SS and SH are taken out of that sum, because V+ is held on Chold during transfer and its noise is counted as a sampled term instead. To this we add three kT/C terms at out, each at the corner's temperature: T sampled when S_T opens, sqrt(kT C_T)/C_F with C_T = 7.1 pF and C_F = 6.6 pF; the reset of C_F, sqrt(kT/C_F); and V+, whose variance on Chold settles at kT/C for Cs equal to Chold and reaches out with the transfer's noise gain 1 + C_T/C_F. The four add in power. The loop term (185 to 244 uV) and the V+ term (118 to 150 uV) dominate, which gives 222 to 289 uV.

## Figures

Power is the average supply current of the periods 100 to 200 ns in buffer_step times vdda. The transfer time is counted from the start of p3 to the moment after which out stays within 0.3 mV of its level just before S_X opens, for a 0.6 V step. Slew is the mean slope over the middle half of that step. The runs were `signoff sim signoff/verdigris.toml stab --corner CORNER`, and the same for buffer_step, noise and startup, each with its own --out folder.

| figure | bench | tt | ss_cold | ff_hot | target |
|---|---|---|---|---|---|
| pm_deg, smallest over every configuration and the bias loop (deg) | stab | 61.5 | 61.6 | 62.4 | 60 or more |
| margin in transfer, out at 0.3 / 0.6 / 0.9 V (deg) | stab | 73.0 / 73.9 / 73.5 | 75.0 / 74.8 / 72.6 | 73.1 / 74.1 / 74.8 | 65 or more |
| crossover in transfer, out at 0.3 / 0.6 / 0.9 V (MHz) | stab | 95 / 96 / 93 | 92 / 91 / 82 | 92 / 95 / 95 | 80 or more at ss_cold |
| margin in hold, out at 0.3 / 0.6 / 0.9 V (deg) | stab | 61.5 / 63.7 / 64.6 | 61.6 / 63.5 / 64.3 | 62.4 / 64.3 / 65.8 | 60 or more |
| crossover in hold, out at 0.3 / 0.6 / 0.9 V (MHz) | stab | 201 / 204 / 194 | 207 / 205 / 176 | 190 / 199 / 197 | 150 or more at ss_cold |
| margin in auto-zero, S_X open / closed (deg) | stab | 97.8 / 67.6 | 100.8 / 63.4 | 100.2 / 72.2 | 60 or more |
| crossover in auto-zero, S_X closed (MHz) | stab | 54.4 | 45.8 | 57.3 | |
| czen in transfer / auto-zero (V) | stab | 0.057 / 1.165 | 0.042 / 1.049 | 0.075 / 1.280 | |
| unity-gain frequency, hold load (MHz) | stab | 237 | 244 | 232 | |
| open-loop gain at out = 0.3 / 0.6 / 0.9 V (dB) | stab | 56.6 / 58.6 / 56.0 | 58.8 / 59.9 / 51.7 | 45.0 / 51.8 / 53.9 | 60 (budget) |
| supply rejection, vdda to out at 5 MHz, hold (dB) | stab | 43.8 | 41.5 | 44.1 | 32 or more |
| bias loop margin / crossover (deg / MHz) | stab | 74.4 / 16.5 | 72.8 / 18.7 | 75.7 / 14.2 | 60 or more |
| t_transfer_ns, rising / falling (ns) | buffer_step | 15.0 / 15.9 | 12.9 / 16.8 | 13.5 / 12.8 | 17 or less |
| slew, rising / falling (V/us) | buffer_step | 142.8 / 141.2 | 130.6 / 127.2 | 152.0 / 141.9 | 150 or more at ss_cold (budget) |
| buffer power / bias power (mW) | buffer_step | 1.943 / 0.036 | 1.374 / 0.028 | 2.627 / 0.044 | 1.65 together at tt (budget) |
| vn_uv, larger of transfer and hold (uV rms) | noise | 98.6 | 85.0 | 128.7 | 150 or less |
| noise in hold (uV rms) | noise | 50.8 | 43.1 | 73.1 | |
| vn_sampled_uv (uV rms) | noise | 251 | 222 | 289 | reported |
| start_ratio | startup | 1.000 | 1.000 | 1.000 | 0.95 to 1.05 |
| unit current i_ref_ua (uA) | startup | 10.63 | 9.55 | 11.83 | within 1.3 over the corners |
| force_ratio, v(r)/vref after the ramp | startup | 1.011 | 1.009 | 1.017 | |

Every margin in stab is taken with the feedback plates as drawn. The transfer and hold rows list C_FA; C_FB, whose out-side plate carries about 0.1 pF less, gives 0.2 to 0.7 degrees more.

The power rises faster than the unit current from ss_cold to ff_hot (1.9 against 1.24). Most of the difference is vdda (1.08 against 1.32 V) and the output stage, whose quiescent current follows MNB4's copy into MNO with 0.6 V on MNO's drain.

The transfer time at ss_cold (16.8 ns falling) has little to spare. Most of it is linear settling into 0.3 mV, and the falling step, which ends at 0.3 V, settles more slowly than the rising one. The larger Cc lowers the slew below the plan's 150 V/us, and the larger output stage puts the buffer above the plan's 1.65 mW at tt. Both budgets are listed in signoff/pending (buffer_budgets). buffer_step models each feedback capacitor as one bare MIM, so its transfer time leaves out the drawn plate on out; the whole-circuit benches carry it through the array's schematic.

### Limits not met

- Open-loop gain is 45 to 60 dB. The second stage gives only gm(MPO) against the 5 kohm load. The gain is lowest with out at 0.3 V at ff_hot and at 0.9 V at ss_cold, where the output stage has the least headroom.

## Design failures met on the way

| failure | cause | fix |
|---|---|---|
| First stage gain of 17 with a PMOS mirror load | gds of L = 0.5 um NMOS is 50 uS at 60 uA; the PSP intrinsic gain stays below 35 at any L | folded cascode first stage |
| Hold margin of -49 degrees once the first stage was cascoded | Cc into the PMOS cascode source puts a zero at gm(MP4)/Cc, above which the loop gain flattens | Cc moved to the NMOS cascode source (s6), whose gm is higher |
| Mirror ratios off by up to a third after the schematic tool began to split wide devices | the PSP current per micron depends on finger width | every mirror drawn from equal fingers |
| Cascode bias from an rppd and a diode left MP4 in triode at ff_hot | the I·R drop grew with the constant-gm current | self-cascode bias pairs |
| Operating point failed at ss_cold and fell back to a transient one | floating nodes in the stab bench and a start-up node too soft for Newton | S_T and reset switches in the benches, a stiffer start-up branch |
| vn_uv of 158 uV at ff_hot | MP1 and MP2 had a gm near that of the pair | MP1 and MP2 at L of 2 um |
| Auto-zero margin of 29 degrees, then 31 to 33 with S_X closed | S_AZ of 0.3 um and 0.5 pF on x; then C_T on out through S_AZ | S_AZ of 4 um with its 2 um dummy; CCZ beside Cc while gaz_b is low |
| MPZ1 drain at 0.08 V at ff_hot with a 1.92 V gate | zm sank to where two leakages balance | keeper MPZK (0.5 uA) |
| Transfer crossover 46 MHz and slew 54 V/us at ss_cold; with the new bias and the old sizes the transfer took 17.6 to 18.5 ns on the new timeline | the constant-gm unit was 6 uA at ss_cold against 10 uA at tt | dac_bias forces vref across an rppd (9.6 to 11.8 uA), and the buffer's currents rose by about 1.8 |
| Hold margin of 55 to 58 degrees once the hold loop crossed above 150 MHz | the mirror's pole at d3 (4/1 um fingers, about 0.6 pF of gate) near 400 MHz, and the output pole | MN3 and MN4 of 3/0.7 um fingers, RC in series with Cc, Cb of 1 pF; more output current also helped but took tt power to 2.0 mW |
| RC of about 900 ohm left 23 degrees in hold at a 350 MHz crossover | the loop gain flattens at gm1 RC above the zero | RC of about 400 ohm (4/6 um) |
| Mirror of 2/0.5 um fingers raised vn_uv at ff_hot from 137 to 144 uV | 1/f noise of MN3 and MN4 grows as their gate area falls | 3/0.7 um fingers, until the drawn feedback plates asked for the margin (2/0.5 um again, see the last row) |
| MPO at L of 0.13 um lost the operating point at ff_hot (gain 36 dB with out at 0.3 V, and buffer_step found out more than 20 mV from its level) | the low threshold of a short PMOS at ff_hot lifts g1 until MP4 leaves saturation | MPO at L of 0.18 um (44 dB there) |
| A tail of 2/1 um fingers (the old unit) sat at 0.115 V during a rising step at ss_cold | M2 carries the whole tail then, and its Vgs leaves little for MT | unit finger of 4/1 um in both cells; it helped the slew little, since the output of the first stage and the crossover set it |
| Falling slew of 145 V/us with a tail of 24 units above a fold of 22 | in a falling step M1 takes more than MP1 supplies, so the mirror side starves | fold sources 2 units above the tail |
| Middle-half slew did not follow the tail or Cc alone (115 V/us for tails of 18 units with Cc of 0.6 or 0.75 pF) | most of the step settles linearly, so the slope follows the closed-loop bandwidth | degeneration, a shorter MPO and a larger tail, each raising the slew faster than the crossover |
| The held level crept over several periods after a code change (hold_drift_lsb 3.93 at ss_cold, 2.77 at tt), and codes 511 and 512 settled 7 LSB apart at ss_cold, where convert missed by 4.34 LSB | the plates that switch in p1 pull vref down by about 45 mV through its 50 ohm feed, and SS (0.5 um) followed vref back with a time constant near 6 ns at ss_cold, so Cs held a level 2.3 mV low for code 511 and none for 512; Chold took half of that error each period, and it reached out through the transfer's gain of 1 + C_T/C_F | SS of 4 um. In a 19-period copy of the convert deck at ss_cold (codes 1023, then 511 and 512 held six periods each, with SH at 2 um) Cs then held vref within 0.02 mV at every period, V+ stayed within 0.1 mV over the last twelve periods, and the average levels of 511 and 512 lay within 0.05 LSB of the line through 0 and 1023, with 0.3 mV from one period to the next, against 3 to 10 LSB before (read with a short script that was not kept). SH is 1 um: the stab bench ties V+ to vref through both switches, and with SH at 2 um its hold margin fell to 60.1 deg at tt (60.7, 61.1 and 61.3 deg at tt, ss_cold and ff_hot with 1 um, `signoff sim signoff/verdigris.toml stab --corner CORNER`). With both sizes in the netlist, `signoff sim signoff/verdigris.toml convert --corner CORNER` gave max_error_lsb 1.03, 1.16 and 1.07 and hold_drift_lsb 1.73, 0.71 and 3.20 at tt, ss_cold and ff_hot; what drift is left sits in the first period after a large step |
| Hold margin of 41.5, 39.5 and 45.9 degrees at tt, ss_cold and ff_hot once stab placed the array with its drawn feedback plates and held out at 0.3, 0.6 and 0.9 V (60.7 to 61.3 degrees before, with a bare C_F and out at 0.6 V only) | the out-side plates of C_FA and C_FB are the Metal5 bottom plates, and in the drawn array they sat over grounded Metal4, which put 1.76 pF of each on vss, 2.58 pF in all on C_FA's plate; through the closed out-side switch that loaded out; apart from it, the margin is 3 to 4 degrees lower with out at 0.3 V than at 0.6 V | the Metal4 is taken out from under the live feedback units (about 1.1 pF left on each plate, doc/notes/dac_array_layout.md), and the buffer re-sized against it: output stage 72 to 96 units, Cc 0.62 to 0.71 pF, RC 410 to 340 ohm, mirror fingers 3/0.7 to 2/0.5 um, tail and fold 22 and 24 to 24 and 26 units; 62.4, 62.4 and 63.2 degrees. In copies of the stab and buffer_step runs with the sizes edited (read once, not kept), the plate cut alone gave 48.0 degrees at ss_cold with out at 0.3 V, Cc of 0.73 pF with the old output stage 57.8 degrees there and a transfer of 17.08 ns, and an output stage of 108 units with Cc of 0.66 pF 60.3 degrees for 0.49 mW more at tt |
| Hold margin of 39.5 degrees and transfer margin of 45.7 degrees at ss_cold with out at 0.9 V once stab drove every boosted gate at 10/11 of vref + vdds, where a booster leaves it (62.4 and 69.3 degrees with the gates at vref + vdds) | the out-side switch of each feedback capacitor was one 40 um NMOS: with its source at 0.9 V a gate near 1.53 V leaves it about 0.6 V against a threshold that the body effect raises, and its resistance with the out-side plate, about 1.1 pF in the drawing, put a pole near the hold crossover | a 60 um PMOS beside the NMOS in dac_array, on a vdds-swing complement (gfa_b, gfb_b) that dac_refdriver makes from the booster enable through 10 kohm, so that it opens after the x side; 61.5, 61.6 and 62.4 degrees, the least with out at 0.3 V. In copies of the ss_cold stab run (read once, not kept), a PMOS of 24 and 40 um gave the hold loop at 0.9 V 58.5 and 62.4 degrees, against 65.0 for 60 um, which costs about 0.1 degree with out at 0.3 V |

## Benches

stab measures the loop gain by injecting a voltage and a current at x (Middlebrook's double injection), with an inductor of 1 MH in the probe's DC path. The feedback network is dac_array itself, so C_FA, C_FB, S_X, S_T and T come with their switches and their wire loads, and the four feedback plates carry the capacitance that Magic extracts from the drawn array. Every bottom plate sits on vss and the trims at 10000. Every boosted switch gate that is on sits at 10/11 of vref + vdds, where a booster whose capacitor is ten times its load leaves it (doc/cells.md), and gaz_b, which is not boosted, at vdds. gfa_b and gfb_b, the gates of the PMOS halves of the out-side feedback switches, sit at 0 V while their capacitor is joined and at vdds otherwise. Transfer and hold are measured with each feedback capacitor and with out held at 0.3, 0.6 and 0.9 V, which a source in the probe's DC path sets. For auto-zero the bench opens the cell's own S_AZ and closes a copy of it outside the cell, so that the probe can sit in the loop; out then follows x, so auto-zero runs at 0.6 V only. gaz_b is driven low in both auto-zero cases and high otherwise, as in calibration. The bench also prints the open-loop gain at the three output levels, the supply rejection in hold, and the bias loop's margin from an AC run on vref. pm_deg is the smallest margin over these 14 loops and the bias loop. The run stops before pm_deg when out's operating point is more than 50 mV from its held level or x differs from the probe's far side by more than 1 mV.

noise runs .noise in transfer and hold with the same operating-point check, the wide-band run on v(out, x) described above, and a lone rppd of 4.9 kohm against 4kTR at 300 K (ratio 0.93, 1.01 and 1.08 at ss_cold, tt and ff_hot, as expected from temperature and sheet resistance).

startup ramps vdda from 0 V over 20 us on one bias and buffer, and compares the bias current at 35 to 40 us with a second copy on a fixed supply whose nbias is kicked with 20 uA for 2 us. It prints the unit current that a 4/1 um copy on each nbias carries, and force_ratio, the level of r in the ramped copy against vref.

buffer_step runs five periods on the rising-edge timeline: p1 and p1e from 0.5 ns, p1e falling at 15.6 ns and p1 at 16 ns, p2 from 16.5 to 21.5 ns and p3 from 22 to 41 ns. The bottom plates move as p1e falls, and at 22 ns the leaving feedback capacitor's gate falls as gx and the joining one's gate rise. Bits are lumped (bit 9 and bits 0 to 8, 512 and 511 units) and driven through 300 ohm with 1 ns edges, with two feedback capacitors, their switches, S_T and S_X, for the codes 0, 0, 1023, 0, 1023. The first period auto-zeroes the buffer and resets T and both C_F. The run stops before t_transfer_ns if out is more than 20 mV from 0.3 or 0.9 V before the measured steps.
