# Output buffer and its bias

dac_buffer is a two-stage amplifier on vdda. The first stage is an NMOS pair with its common mode at 0.6 V, folded into PMOS cascodes and an NMOS low-voltage cascode mirror. The second stage is a PMOS common source (MPO) with a quasi-floating NMOS (MNO) below it, which makes the output class AB. Cc goes from out to s6, the source of the NMOS cascode on the output side, so the compensation is indirect and g1 is never tied to out. The cell also holds the V+ sampler (Cs, Chold and their two switches), the auto-zero switch S_AZ with its dummy, and a second compensation capacitor (CCZ) that is switched in while gaz_b is low, which is exactly while auto-zero runs. dac_bias is a constant-gm reference with a start-up branch, and its only output is nbias.

All figures below are from the schematic (kit models, junction areas from the model, the wire loads drawn in the cell) and from `signoff sim signoff/verdigris.toml BENCH --corner CORNER` unless a line says otherwise.

## Topology and sizes

Every current is a whole number of the 10 uA unit that dac_bias sets at tt (10.07 uA in the operating point, where the buffer and bias draw 727 uA together). The only exceptions are the keeper and pull-down of the CCZ switch gate, which carry about 0.5 and 2 uA. Mirrors are drawn from equal fingers, because the kit's PSP cards give a different current per micron for different finger widths (an NMOS with 12 um fingers carries about a third more per micron than one with 3 um fingers at the same bias).

| device | size (W/L, fingers) | current at tt | why |
|---|---|---|---|
| M1, M2 | 24/0.7 um, 6 | 47 uA each | weak inversion keeps Vgs near 0.35 V, so the tail has 0.25 V at tt and 0.18 V at ss_cold; L of 0.7 um for gds and 1/f |
| MT | 20/1 um, 10 | 94 uA | 10 units |
| MP1, MP2 | 42/2 um, 14 | 135 uA each | fold sources; L of 2 um keeps their gm, and so their noise, below the input pair's |
| MP3, MP4 | 45/0.3 um, 9 | 88 uA | PMOS cascodes, short for a fast fold node |
| MN5, MN6 | 43/0.3 um, 9 | 88 uA | NMOS cascodes; MN6 carries the Cc current, so its gm sets the zero gm/Cc |
| MN3, MN4 | 24/1 um, 6 | 88 uA | low-voltage cascode mirror |
| MPO | 50/0.3 um, 10 | 383 uA | L of 0.3 um keeps its Vsg above 0.4 V at ff_hot, so MP4 stays saturated |
| MNO | 72/0.3 um, 16 | 383 uA | 16 fingers of MNB4 |
| Cc | 0.75 pF | | sets the gain-bandwidth with gm1 |
| Cb, RB | 0.5 pF, 100 kohm | | couple g1 into gn above about 3 MHz |
| S_AZ, dummy | 4/0.13 um, 2/0.13 um | | see below |
| CCZ | 2 pF | | extra Cc from out to s6 in auto-zero, see below |
| SCZ | 4/0.13 um | | joins CCZ to s6; on the s6 side so that a vdda-level gate turns it on |
| MPZ1, MPZ2 | 0.5/1 um, 0.5/0.13 um | | czen pull-up from gaz_b; L of 1 um keeps czen low until gaz_b is 0.6 V below vdda |
| MPZK, MNZ | 0.3/4 um, 0.8/2 um | 0.5 uA, 2 uA | keeper of zm and pull-down of czen |
| SS, SH, Cs, Chold | 0.5/0.13 um, 1 pF, 1 pF | Cs equal to Chold, so each share halves the V+ error (doc/notes/whole_circuit_start.md) | V+ sampler |

The cascode gates come from self-cascode pairs (a long device under one cascode finger), so the drop across MP1, MP2, MN3 and MN4 follows their Vdsat over the corners. An rppd in series with a diode did not: the constant-gm current rises by 1.6 from tt to ff_hot, and the I·R drop grew with it until MP4 left saturation.

The output NMOS gate (gn) sits at the level of its bias diode MNB4 through RB, and Cb lets a fast swing of g1 pull gn the same way. On a falling edge g1 rises, so MNO pulls harder while MPO lets go. Below a few MHz MNO is only a current source, so the DC gain of the second stage is gm(MPO) against the 5 kohm load.

The V+ sampler takes vref on Cs (1 pF) while gvs is high and shares it onto Chold (1 pF) while gvh is high. With gvs and gvh both high, as in calibration, V+ is tied to vref.

S_AZ is 4 um wide rather than minimum size. With 0.5 pF on x, a 0.3 um switch left the auto-zero loop at 29 degrees in an earlier version of the first stage, and with the present one 1 um gave 49 degrees and 3 um gave 61 (tt). The half-size dummy cancels the channel charge: a transient of S_AZ and the dummy alone, with out held at 0.6 V, 7 pF on x and the two gates switched in opposite directions with 200 ps edges, moved x by a charge of 0.001 fC at tt, -0.008 fC at ss_cold and 0.026 fC at ff_hot. Without the dummy a 3 um switch put -3.95 fC (about one Cu at vref) on x at tt.

### Compensation in auto-zero

In calibration S_X is closed while az is high, so x carries the array's top plate (C_T, about 7.5 pF with parasitics) and S_AZ puts nearly all of it on out. With Cc alone the loop then had 31 to 33 degrees. A wider S_AZ does not fix this, because the trouble is the load on out and not the switch resistance (see the attempts below). Instead we add CCZ, 2 pF from out to s6 beside Cc, for as long as gaz_b is low. That cuts the crossover from 86 to 37 MHz at tt and gives 75.7 to 77.3 degrees over the three corners. Speed does not matter here, because a vote integrates over eight clocks after a whole clock of auto-zero.

SCZ joins CCZ to s6, where the source sits at 0.14 to 0.39 V, so its gate only needs vdda. The gate (czen) is made from gaz_b by MPZ1 and MPZ2 against the 2 uA pull-down MNZ. gaz_b is boosted to about vref + vdds, so MPZ1's drain (zm) must not fall to 0 V while it is off. MPZ2 has its gate at vss and the 0.5 uA keeper MPZK holds zm at MPZ2's source level. Over buffer_step (with zm saved) zm stayed at 0.46 V or more at ff_hot and 0.60 V or more at ss_cold, so MPZ1 sees at most 1.47 V from gate to drain with the bench's 1.92 V gate at ff_hot, within vdds + 0.3 V.

gaz_b is not boosted until the first auto-zero pulse, so in a run without calibration it sits below vdds. A copy of the refdriver_blk deck cut at 260 ns printed 1.069 V at tt (vdds 1.2 V). With L of 1 um, MPZ1 pulls czen up only once gaz_b is 0.62 V below vdda (DC sweep of gaz_b at tt, ss_cold and ff_hot), so the unboosted level leaves czen below 0.05 V. With L of 0.13 um the edge was only 0.39 V below vdda at ff_hot.

When az ends, czen falls below 0.3 V 3.8 ns (ff_hot) to 5.7 ns (ss_cold) after gaz_b passes 0.6 V (buffer_step with czen saved), so CCZ is still in while the bottom plates begin to move. SCZ then releases its channel charge into s6 and kz. We expect this to act as a small offset step in the integration, with the same sign in both polarities of a vote. It has not been simulated in a calibration run yet. While gaz_b is high, kz floats on CCZ and SCZ is off with its gate below 0.05 V, so CCZ adds no load in transfer or hold.

The attempts at the auto-zero margin with S_X closed are listed below in degrees. Except for the first and last rows, which come from signoff, they were run on a copy of stab with the same corner models outside signoff, with the external S_AZ copy widened to match.

| change | tt | ss_cold | ff_hot |
|---|---|---|---|
| none (S_AZ 4 um, Cc only) | 30.7 | 33.0 | 33.4 |
| S_AZ 12 um, dummy 6 um | 37.8 | | |
| S_AZ 48 um, dummy 24 um | 41.9 | | |
| CCZ 1.5 pF | 68.8 | 70.0 | 70.1 |
| CCZ 2.25 pF | 77.5 | 78.3 | 78.5 |
| CCZ 2 pF, MPZ1 1 um long (kept) | 75.7 | 76.5 | 77.3 |

The CCZ rows before the last used MPZ1 of 0.13 um length, which does not change the margin. Transfer and hold did not move with any CCZ size (71.5 and 66.7 degrees at tt), because SCZ is off in both.

dac_bias is a beta multiplier: MN1 (2/1 um) is the diode whose gate is nbias, MN2 is four of those fingers over RS (rppd 1 by 38 um, about 9.9 kohm), and a PMOS mirror closes the loop. The start-up branch pulls pg low through MS3 while nbias is down. MS1, its pull-up, is 0.15/2 um and draws about 1 uA.

## Figures

Power is the average supply current of a whole period in buffer_step times vdda. The stab and buffer_step rows were rerun with CCZ in the cell. The noise and startup rows are from the cell before CCZ was added and have not been rerun (in both benches gaz_b is high or at the supply, so CCZ is off).

| figure | bench | tt | ss_cold | ff_hot | budget |
|---|---|---|---|---|---|
| pm_deg, smallest of transfer, hold, auto-zero (deg) | stab | 66.7 | 69.8 | 69.2 | 60 or more |
| margin in transfer (deg) | stab | 71.5 | 73.6 | 71.3 | 60 or more |
| crossover in transfer (MHz) | stab | 59.5 | 46.3 | 68.8 | |
| margin in hold (deg) | stab | 66.7 | 69.8 | 69.2 | 60 or more |
| margin in auto-zero, S_X open (deg) | stab | 94.9 | 96.1 | 98.3 | 60 or more |
| margin in auto-zero, S_X closed (deg) | stab | 75.7 | 76.5 | 77.3 | 60 or more |
| crossover in auto-zero, S_X closed (MHz) | stab | 37.5 | 28.6 | 43.7 | |
| czen in transfer / auto-zero (V) | stab | 0.028 / 1.126 | 0.017 / 1.031 | 0.043 / 1.207 | |
| unity-gain frequency, hold load (MHz) | stab | 128 | 101 | 149 | 130 or more at ss_cold |
| open-loop gain at out = 0.3 / 0.6 / 0.9 V (dB) | stab | 54.0 / 57.4 / 55.7 | 56.0 / 59.2 / 53.8 | 38.6 / 47.3 / 50.5 | 60 or more |
| supply rejection, vdda to out at 5 MHz, hold (dB) | stab | 43.0 | 40.2 | 63.7 | 32 or more |
| vn_uv, larger of transfer and hold (uV rms) | noise | 117.1 | 108.9 | 143.2 | 100 (limit 150) |
| noise in hold (uV rms) | noise | 59.8 | 55.1 | 79.6 | |
| settling to 0.6 mV, rising / falling (ns) | buffer_step | 18.0 / 18.5 | 20.0 / 20.1 | 13.0 / 12.5 | 20 or less |
| slew, middle half of the step, rising / falling (V/us) | buffer_step | 90 / 89 | 54 / 55 | 121 / 110 | 100 or more at ss_cold |
| buffer power (mW) | buffer_step | 0.82 | 0.42 | 1.50 | 1.0 at tt |
| bias power (mW) | buffer_step | 0.027 | 0.016 | 0.047 | 0.1 at tt |
| start_ratio | startup | 1.000 | 1.000 | 1.000 | 0.95 to 1.05 |
| bias current, ramped and kicked (uA) | startup | 22.9 | 14.4 | 35.9 | |

The noise figures count the thermal noise of the two V+ sampler switches, because the bench ties V+ to vref through them to give it a DC level. In operation V+ is held, and its sampled kT/C noise belongs with the other sampled terms. At tt the two switches give about 40 uV each in transfer.

### Limits not met

- Open-loop gain is 54 to 59 dB at tt and ss_cold and falls to 39 dB at ff_hot with out at 0.3 V. The second stage gives only gm(MPO) times 5 kohm (about 17 dB), and the PSP devices have an intrinsic gain of 15 to 30. At ff_hot the fold sources and MN5 run out of Vds. At tt the fold sources MP1 and MP2 sit at the edge of saturation (20 mV short of Vdsat), which is the next thing to fix. Attempts: longer PMOS cascodes (0.5 um, when Cc still went to f2) raised the tt gain to 64 dB but moved the Cc zero down and took the hold margin to 2 degrees. Longer mirror devices (MN3 and MN4 at 2 um) gained 0.8 dB and cost 5 degrees. Lengthening the fold sources to 2 um, which the noise needed, cost 4.7 dB at ff_hot.
- Slew at ss_cold is 54 V/us. The constant-gm current at ss_cold is 0.6 of its tt value, so the tail gives 60 uA into 0.75 pF. Raising the tail enough would take the tt power past 1.0 mW. Settling, which is what the slew is for, stays at 20.1 ns.
- Unity-gain frequency at ss_cold is 101 MHz for the same reason. A larger Cc (0.9 pF) bought margin and lost 1 ns of settling.

## Design failures met on the way

| failure | cause | fix |
|---|---|---|
| First stage gain of 17 with a PMOS mirror load | gds of L = 0.5 um NMOS is 50 uS at 60 uA; the PSP intrinsic gain stays below 35 at any L | folded cascode first stage |
| Hold margin of -49 degrees once the first stage was cascoded | Cc into the PMOS cascode source puts a zero at gm(MP4)/Cc, and above it the loop gain flattens at gm1/gm(MP4), so the crossover moved to 500 MHz | cascode branch raised from 35 to 90 uA, then Cc moved to the NMOS cascode source, whose gm is higher (hold margin 68 degrees, supply rejection from 31 to 42 dB at tt) |
| Mirror ratios off by up to a third after the schematic tool began to split wide devices | the PSP current per micron depends on finger width | every mirror drawn from equal fingers |
| Cascode bias from an rppd and a diode left MP4 in triode at ff_hot | the I·R drop grows with the constant-gm current (1.6 times at ff_hot) | self-cascode bias pairs |
| Operating point failed at ss_cold and fell back to a transient one | first reltol = 1e-4; then T and the idle C_F plates floating in the stab bench; then the start-up node of dac_bias, pulled up by a 0.15/10 um PMOS, too soft for Newton | reltol left at its default for .op, S_T and reset switches in the benches, MS1 shortened to 2 um and MS2 widened to 4 um |
| buffer_step started from a floating V+ and x | all gates low at time 0 | the first period auto-zeroes the buffer and resets T and both C_F |
| vn_uv of 158 uV at ff_hot, above the 150 uV limit | MP1 and MP2 (gm near that of the input pair) gave 72 uV each | MP1 and MP2 lengthened to 2 um: 143 uV |
| Auto-zero margin of 29 degrees | S_AZ of 0.3 um and 0.5 pF on x put a pole near 45 MHz inside the loop | S_AZ of 4 um with its 2 um dummy (61.7 degrees at tt) |
| Auto-zero margin of 31 to 33 degrees with S_X closed | S_AZ puts C_T (about 7.5 pF) on out; a 48 um S_AZ still gave only 41.9 degrees | CCZ (2 pF) beside Cc while gaz_b is low: 75.7 to 77.3 degrees |
| MPZ1 drain at 0.08 V at ff_hot with a 1.92 V gate | with MPZ2's gate at vss and no keeper, zm sank to where the two leakages balance | keeper MPZK (0.5 uA): zm at 0.46 V or more |
| czen would rise with gaz_b only 0.39 V below vdda at ff_hot | MPZ1 of 0.13 um length, against an unboosted gaz_b 0.13 V below vdds | MPZ1 lengthened to 1 um: edge 0.62 V below vdda at every corner |

## Benches

stab measures the loop gain by injecting a voltage and a current at x (Middlebrook's double injection), with an inductor of 1 MH in the probe's DC path. For auto-zero the bench opens the cell's own S_AZ and closes a copy of it outside the cell, so that the probe can sit in the loop. gaz_b is driven low in both auto-zero cases and high otherwise, as in calibration, so that CCZ is in exactly when it would be, and the bench prints czen in transfer and in auto-zero with S_X closed. It also prints the open-loop gain at three output levels (a DC source in series with the inductor sets out to 0.3, 0.6 and 0.9 V) and the supply rejection in hold. The run stops before pm_deg when out's operating point leaves 0.55 to 0.65 V or x differs from out by more than 1 mV.

noise runs .noise from 1 kHz to 10 MHz in transfer and hold with the same operating-point check. It also runs a lone rppd of 4.9 kohm and prints its noise against 4kTR at 300 K (ratio 0.93, 1.01 and 1.08 at ss_cold, tt and ff_hot, as expected from temperature and sheet resistance).

startup ramps vdda from 0 V over 20 us on one bias and buffer, and compares the bias current at 35 to 40 us with a second copy on a fixed supply whose nbias is kicked with 20 uA for 2 us.

buffer_step runs five periods of the three phases on lumped bits (bit 9 and bits 0 to 8, 512 and 511 units), two feedback capacitors with their switches, S_T and S_X, for the codes 0, 0, 1023, 0, 1023. Settling is counted from the start of p3 to the last time out leaves 0.6 mV of its value just before S_X opens.
