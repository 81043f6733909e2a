* convert: staircase of 9 codes held 3 periods each, then 511 and 512 held 8 periods each
.param period=50n duty=0.5 ripple=0
.include common/harness.inc
.include ../build/stimuli/convert.inc
.include ../spice/verdigris_dac.spice

* with reltol at 1e-3 Newton fails at a timer or driver edge in the first periods, and the step collapses
.option method=gear reltol=3e-4
.tran 1n {(stimulus_periods+1)*period} uic

.control
save v(out)
run
rusage time
wrdata out.txt v(out)
.endc
.end
