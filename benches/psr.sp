* psr: the sine with 20 mV of 5 MHz ripple on vdda and vdds together
.param period=50n duty=0.5 ripple=20m
.include common/harness.inc
.include ../build/stimuli/psr.inc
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
