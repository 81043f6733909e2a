* settle: codes 0, 1023, 0 held 3 periods each, at 48 % and 52 % clk duty
.param period=50n duty=0.48 ripple=0
.include common/harness.inc
.include ../build/stimuli/settle.inc
.include ../spice/verdigris_dac.spice

* with reltol at 1e-3 Newton fails at a timer or driver edge in the first periods, and the step collapses
.option method=gear reltol=3e-4
.tran 1n {(stimulus_periods+1)*period} uic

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
