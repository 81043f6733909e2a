* psr: the sine with 20 mV of 5 MHz ripple on vdda and vdds together
.param period=50n duty=0.5 ripple=20m
.include common/harness.inc
.include ../build/stimuli/psr.inc
.include ../spice/verdigris_dac.spice

* steps are held to 0.05 ns: a longer step that takes a whole self-timed edge sends Newton far off,
* and the kit's OSDI models, which have no limiting, return NaN there; with 0.1 ns this deck stopped
* at ss_cold (doc/notes/ngspice_timestep.md)
.option method=gear
.tran 1n {(stimulus_periods+1)*period} 0 0.05n uic

.control
save v(out)
run
rusage time
wrdata out.txt v(out)
.endc
.end
