* sfdr: 5 cycles in 64 points at -0.5 dBFS with the trim words at mid-code
.param period=50n duty=0.5 ripple=0
.include common/harness.inc
.include ../build/stimuli/sfdr.inc
.include ../spice/verdigris_dac.spice

.option method=gear
.tran 1n {(stimulus_periods+1)*period} uic

.control
save v(out) v(vdda_src) v(vdds_src) v(vref_src) i(vvdda) i(vvdds) i(vvref)
run
wrdata out.txt v(out)

* whole periods of the record, supplies and reference
let supply_power = -v(vdda_src)*i(vvdda) - v(vdds_src)*i(vvdds) - v(vref_src)*i(vvref)
meas tran power_avg avg supply_power from=250n to=3450n
let power_mw = power_avg*1e3
print power_mw
.endc
.end
