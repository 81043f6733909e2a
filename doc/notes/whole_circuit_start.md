# Whole-circuit runs: operating point, supply ringing and V+ start-up

## Operating point does not converge

The first convert run at tt stopped before the transient: gmin stepping, source stepping and the transient fallback all failed. x touches only capacitors, a gate and off switches, and T, the feedback plates and the trim series nodes are floating in the same way at the instant the run starts, so the matrix has no DC solution for them.

Fix: the whole-circuit benches start the transient with `uic` from zero, supplies included, and the first four periods of every stimulus are warm-up that no measurement reads. The V+ sampling and hold capacitors are preset to 0.6 V with `.ic` (benches/common/harness.inc). Note that the charge of a cap_cmim sits behind the kit's 55 mohm series resistor, on the subcircuit's inner node 1, so the `.ic` has to name that node too. Presetting only the outer node let V+ collapse to 0 V in the first time step and the input pair stayed off.

## Supply feed rings near 1 GHz

With 0.5 ohm and 1 nH in each feed and return and 20 pF of undamped MIM on each rail, every driver edge started a ring near 1.1 GHz with a Q of about 14. A 200 ns profile at tt took 1354 accepted time points, against 866 with the inductors shorted.

Fix: dac_decap gives each rail 10 pF direct and 30 pF behind a 7 ohm rppd, which matches the feed's characteristic impedance. The same profile then took 972 time points and 76 s instead of 97 s.

## V+ converged over tens of periods

In the first settle run at tt, out crept by 2 to 4 mV a period for a constant code, shrinking by a factor of about 0.8 each period. This is V+ settling toward its own sampled level: with the sampling capacitor a quarter of the hold capacitor, each p2 share moves V+ by only a fifth of its error. The preset of 0.6 V differs from that level by some tens of millivolts (charge injection and coupling from the input pair), so the creep outlasted the four warm-up periods and the settle figure read 174 ns.

Fix: the sampling capacitor was made equal to the hold capacitor (1 pF each), so each share halves the error. The sampled kT/C noise on V+ also drops, from about 43 uV to about 37 uV rms, because the larger sampling capacitor outweighs the weaker filtering.

## Tolerances

At reltol of 1e-4 a 200 ns stretch of the whole circuit took 4.5 minutes (3875 time points and 18102 iterations). The default of 1e-3 took 1.6 minutes for the same stretch. The benches run at the default, and the numerical floor (doc/notes/numerical_floor.md) compares the sine at both.
