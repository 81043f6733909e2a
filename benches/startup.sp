* verdigris-dac: start-up of dac_bias from a supply ramp against a kicked start

* ramped copy: vdda rises from 0 V over 20 us, as at power-on
vramp ramp_src 0 pwl(0 0 1u 0 21u {vdd})
rramp ramp_src ramp_l 0.5
lramp ramp_l ramp 1n
vbias_ramp ramp bias_ramp_vdda 0
xbias_ramp nbias_ramp vref bias_ramp_vdda 0 dac_bias
xbuffer_ramp out_ramp out_ramp 0 ramp ramp ramp vref nbias_ramp ramp 0 dac_buffer
xcload_ramp out_ramp 0 cap_cmim w=36.5u l=36.5u

* kicked copy: supply on from the start, 20 uA pushed into nbias for the first 2 us
vfixed fixed_src 0 {vdd}
rfixed fixed_src fixed_l 0.5
lfixed fixed_l fixed 1n
vbias_fixed fixed bias_fixed_vdda 0
xbias_fixed nbias_fixed vref bias_fixed_vdda 0 dac_bias
ikick 0 nbias_fixed pwl(0 0 0.1u 20u 2u 20u 2.1u 0)
xbuffer_fixed out_fixed out_fixed 0 fixed fixed fixed vref nbias_fixed fixed 0 dac_buffer
xcload_fixed out_fixed 0 cap_cmim w=36.5u l=36.5u

* reference, shared
vref_src vref_src 0 0.6
rref vref_src vref 50

* one finger of nbias on each copy, drain at 0.6 V, reads the unit current
vunit_ramp unit_ramp 0 0.6
xunit_ramp unit_ramp nbias_ramp 0 0 sg13_lv_nmos w=4u l=1u
vunit_fixed unit_fixed 0 0.6
xunit_fixed unit_fixed nbias_fixed 0 0 sg13_lv_nmos w=4u l=1u

.option method=gear
.save i(vbias_ramp) i(vbias_fixed) v(nbias_ramp) v(nbias_fixed) v(out_ramp) v(out_fixed) i(vunit_ramp) i(vunit_fixed) v(xbias_ramp.r) v(xbias_fixed.r) v(vref)

.control
tran 10n 40u uic
meas tran i_ramp avg i(vbias_ramp) from=35u to=40u
meas tran i_fixed avg i(vbias_fixed) from=35u to=40u
meas tran i_ramp_early avg i(vbias_ramp) from=3u to=4u
let i_ramp_ua = i_ramp*1e6
let i_fixed_ua = i_fixed*1e6
let start_ratio = i_ramp/i_fixed
echo "i_bias_ramped_ua = $&i_ramp_ua"
echo "i_bias_kicked_ua = $&i_fixed_ua"
echo "start_ratio = $&start_ratio"
meas tran iu_ramp avg i(vunit_ramp) from=35u to=40u
meas tran iu_fixed avg i(vunit_fixed) from=35u to=40u
meas tran r_ramp avg v(xbias_ramp.r) from=35u to=40u
meas tran vref_dc avg v(vref) from=35u to=40u
let i_ref_ua = -iu_fixed*1e6
let i_ref_ramped_ua = -iu_ramp*1e6
let force_ratio = r_ramp/vref_dc
echo "i_ref_ua = $&i_ref_ua"
echo "i_ref_ramped_ua = $&i_ref_ramped_ua"
echo "force_ratio = $&force_ratio"
meas tran vout_ramp_v find v(out_ramp) at=40u
meas tran vout_kicked_v find v(out_fixed) at=40u
.endc
.end
