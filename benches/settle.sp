* settle: codes 0, 1023, 0 held 3 periods each, at 48 % and 52 % clk duty
.param period=50n duty=0.48 ripple=0
.include common/harness.inc
.include ../build/stimuli/settle.inc
.include ../spice/verdigris_dac.spice

.option method=gear
.tran 1n {(stimulus_periods+1)*period} uic

.control
save v(out)
run
wrdata out48.txt v(out)
alterparam duty=0.52
reset
run
wrdata out52.txt v(out)
.endc
.end
