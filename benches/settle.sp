* settle: codes 0, 1023, 0 held 3 periods each, at 48 % and 52 % clk duty
.param period=50n duty=0.48 ripple=0
.include common/harness.inc
.include ../build/stimuli/settle.inc
.include ../spice/verdigris_dac.spice

* steps are held to 0.1 ns: a longer step that takes a whole self-timed edge sends Newton far off,
* and the kit's OSDI models, which have no limiting, return NaN there (doc/notes/ngspice_timestep.md)
.option method=gear
.tran 1n {(stimulus_periods+1)*period} 0 0.1n uic

.control
save v(out) v(xdut.p1) v(xdut.p1e) v(xdut.p2) v(xdut.p3)
run
rusage time
wrdata out48.txt v(out) v(xdut.p1) v(xdut.p1e) v(xdut.p2) v(xdut.p3)
alterparam duty=0.52
reset
run
rusage time
wrdata out52.txt v(out) v(xdut.p1) v(xdut.p1e) v(xdut.p2) v(xdut.p3)
.endc
.end
