* sine_drawn: the record of the sfdr bench (5 cycles in 64 points at -0.5 dBFS, trims at mid-code) on the
* whole macro with the extracted dac_array; meas/sine_drawn.py runs it as written and again with ripple
* set to 20 mV of 5 MHz on vdda and vdds, and weighs power on the first and the ripple's spur on the two
.param period=50n duty=0.5 ripple=0
.include common/harness.inc
.include ../build/stimuli/sfdr.inc
.include ../spice/verdigris_dac.spice

* the same step and method as the sfdr bench, so that the two power figures differ only by the array
.option method=gear
.tran 1n {(stimulus_periods+1)*period} 0 0.1n uic

.control
save v(out) v(xdut.p3) v(vdda_src) v(vdds_src) v(vref_src) i(vvdda) i(vvdds) i(vvref)
run
rusage time
set wr_singlescale
wrdata out.txt v(out) v(xdut.p3)

* whole periods of the record, supplies and reference, each apart and together
let vdda_power = -v(vdda_src)*i(vvdda)
let vdds_power = -v(vdds_src)*i(vvdds)
let vref_power = -v(vref_src)*i(vvref)
meas tran vdda_avg avg vdda_power from=250n to=3450n
meas tran vdds_avg avg vdds_power from=250n to=3450n
meas tran vref_avg avg vref_power from=250n to=3450n
let vdda_mw = vdda_avg*1e3
let vdds_mw = vdds_avg*1e3
let vref_mw = vref_avg*1e3
let power_mw = vdda_mw + vdds_mw + vref_mw
print vdda_mw vdds_mw vref_mw power_mw
.endc
.end
