* verdigris-dac: full-scale step of dac_buffer in the transfer phase

* supplies, reference and bias
vsupply vdda_src 0 {vdd}
rsupply vdda_src vdda_l 0.5
lsupply vdda_l vdda_rail 1n
vbuffer_meas vdda_rail vdda 0
vbias_meas vdda_rail vdda_bias 0
vref_src vref_src 0 0.6
rref vref_src vref 50
xbias nbias vref vdda_bias 0 dac_bias

* boosted switch gates: p1e, p2, p3, feedback swap and reset, and the auto-zero of the first period,
* each through 100 ohm with 200 ps edges
vgt gt_src 0 pwl(0 {0.6+vdds} 15.6n {0.6+vdds} 15.8n 0 50.5n 0 50.7n {0.6+vdds} 65.6n {0.6+vdds} 65.8n 0 100.5n 0 100.7n {0.6+vdds} 115.6n {0.6+vdds} 115.8n 0 150.5n 0 150.7n {0.6+vdds} 165.6n {0.6+vdds} 165.8n 0 200.5n 0 200.7n {0.6+vdds} 215.6n {0.6+vdds} 215.8n 0)
rgt gt_src gt 100
vgx gx_src 0 pwl(0 0 22n 0 22.2n {0.6+vdds} 41n {0.6+vdds} 41.2n 0 72n 0 72.2n {0.6+vdds} 91n {0.6+vdds} 91.2n 0 122n 0 122.2n {0.6+vdds} 141n {0.6+vdds} 141.2n 0 172n 0 172.2n {0.6+vdds} 191n {0.6+vdds} 191.2n 0 222n 0 222.2n {0.6+vdds} 241n {0.6+vdds} 241.2n 0)
rgx gx_src gx 100
vgfa gfa_src 0 pwl(0 0 22n 0 22.2n {0.6+vdds} 72n {0.6+vdds} 72.2n 0 122n 0 122.2n {0.6+vdds} 172n {0.6+vdds} 172.2n 0 222n 0 222.2n {0.6+vdds} 250n {0.6+vdds} 250.2n 0)
rgfa gfa_src gfa 100
vgfb gfb_src 0 pwl(0 0 72n 0 72.2n {0.6+vdds} 122n {0.6+vdds} 122.2n 0 172n 0 172.2n {0.6+vdds} 222n {0.6+vdds} 222.2n 0)
rgfb gfb_src gfb 100
vgfa_r gfa_r_src 0 pwl(0 {0.6+vdds} 16n {0.6+vdds} 16.2n 0 100.5n 0 100.7n {0.6+vdds} 116n {0.6+vdds} 116.2n 0 200.5n 0 200.7n {0.6+vdds} 216n {0.6+vdds} 216.2n 0)
rgfa_r gfa_r_src gfa_r 100
vgfb_r gfb_r_src 0 pwl(0 {0.6+vdds} 16n {0.6+vdds} 16.2n 0 50.5n 0 50.7n {0.6+vdds} 66n {0.6+vdds} 66.2n 0 150.5n 0 150.7n {0.6+vdds} 166n {0.6+vdds} 166.2n 0)
rgfb_r gfb_r_src gfb_r 100
vgvs gvs_src 0 pwl(0 {0.6+vdds} 15.6n {0.6+vdds} 15.8n 0 50.5n 0 50.7n {0.6+vdds} 65.6n {0.6+vdds} 65.8n 0 100.5n 0 100.7n {0.6+vdds} 115.6n {0.6+vdds} 115.8n 0 150.5n 0 150.7n {0.6+vdds} 165.6n {0.6+vdds} 165.8n 0 200.5n 0 200.7n {0.6+vdds} 215.6n {0.6+vdds} 215.8n 0)
rgvs gvs_src gvs 100
vgvh gvh_src 0 pwl(0 {0.6+vdds} 15.6n {0.6+vdds} 15.8n 0 16.5n 0 16.7n {0.6+vdds} 21.5n {0.6+vdds} 21.7n 0 66.5n 0 66.7n {0.6+vdds} 71.5n {0.6+vdds} 71.7n 0 116.5n 0 116.7n {0.6+vdds} 121.5n {0.6+vdds} 121.7n 0 166.5n 0 166.7n {0.6+vdds} 171.5n {0.6+vdds} 171.7n 0 216.5n 0 216.7n {0.6+vdds} 221.5n {0.6+vdds} 221.7n 0)
rgvh gvh_src gvh 100
vgaz gaz_src 0 pwl(0 {0.6+vdds} 15.6n {0.6+vdds} 15.8n 0)
rgaz gaz_src gaz 100
vgaz_b gaz_b_src 0 pwl(0 0 15.8n 0 16n {0.6+vdds})
rgaz_b gaz_b_src gaz_b 100

xbuffer x out gaz gaz_b gvs gvh vref nbias vdda 0 dac_buffer

* output load
vload load 0 0.6
xcload out 0 cap_cmim w=36.5u l=36.5u
xrload out load 0 rppd w=1u l=19u b=0

* array: bit 9 (512 units) and bits 0 to 8 lumped (511 units), bottom plates through 300 ohm with 1 ns edges
* codes 0, 0, 1023, 0, 1023, one a period
vb9 b9_src 0 pwl(0n 0 0.5n 0 1.5n 0 15.6n 0 16.6n 0.6 50.5n 0.6 51.5n 0 65.6n 0 66.6n 0.6 100.5n 0.6 101.5n 0.6 115.6n 0.6 116.6n 0.6 150.5n 0.6 151.5n 0 165.6n 0 166.6n 0.6 200.5n 0.6 201.5n 0.6 215.6n 0.6 216.6n 0.6)
rb9 b9_src b9 300
vbl bl_src 0 pwl(0n 0 0.5n 0 1.5n 0 15.6n 0 16.6n 0 50.5n 0 51.5n 0 65.6n 0 66.6n 0 100.5n 0 101.5n 0.6 115.6n 0.6 116.6n 0 150.5n 0 151.5n 0 165.6n 0 166.6n 0 200.5n 0 201.5n 0.6 215.6n 0.6 216.6n 0)
rbl bl_src bl 300
xc9 t b9 cap_cmim w=46.3u l=46.3u
xcl t bl cap_cmim w=46.3u l=46.3u
xctp t 0 cap_cmim w=18.2u l=18.2u
xst vref gt t 0 sg13_lv_nmos w=20u l=0.13u ng=4
xsx t gx x 0 sg13_lv_nmos w=20u l=0.13u ng=4
xcx x 0 cap_cmim w=18.2u l=18.2u

* feedback capacitors, each with a switch to x and to out, and two reset switches to vref
xcfa fa_x fa_o cap_cmim w=65.5u l=65.5u
xsfa_x fa_x gfa x 0 sg13_lv_nmos w=20u l=0.13u ng=4
xsfa_o fa_o gfa out 0 sg13_lv_nmos w=20u l=0.13u ng=4
xrfa_x fa_x gfa_r vref 0 sg13_lv_nmos w=10u l=0.13u ng=2
xrfa_o fa_o gfa_r vref 0 sg13_lv_nmos w=10u l=0.13u ng=2
xcfb fb_x fb_o cap_cmim w=65.5u l=65.5u
xsfb_x fb_x gfb x 0 sg13_lv_nmos w=20u l=0.13u ng=4
xsfb_o fb_o gfb out 0 sg13_lv_nmos w=20u l=0.13u ng=4
xrfb_x fb_x gfb_r vref 0 sg13_lv_nmos w=10u l=0.13u ng=2
xrfb_o fb_o gfb_r vref 0 sg13_lv_nmos w=10u l=0.13u ng=2

.option method=gear
.nodeset v(out)=0.6 v(x)=0.6
.save v(out) v(x) v(t) v(vdda_src) i(vbuffer_meas) i(vbias_meas)

.control
tran 20p 250n

* levels before p3 starts and just before S_X opens
meas tran start_rise find v(out) at=121.5n
meas tran final_rise find v(out) at=140.9n
meas tran start_fall find v(out) at=171.5n
meas tran final_fall find v(out) at=190.9n
let step_rise = final_rise - start_rise
let step_fall = start_fall - final_fall
echo "vout_low_v = $&start_rise"
echo "vout_high_v = $&final_rise"
echo "step_rise_v = $&step_rise"
echo "step_fall_v = $&step_fall"
if abs(start_rise - 0.3) > 0.02 | abs(final_rise - 0.9) > 0.02
  echo "out outside 0.3 or 0.9 V within 20 mV before a step, t_transfer_ns withheld"
  quit 1
end

* slew, mean slope over the middle half of each step
let r25 = start_rise + 0.25*step_rise
let r75 = start_rise + 0.75*step_rise
let f25 = start_fall - 0.25*step_fall
let f75 = start_fall - 0.75*step_fall
meas tran t_r25 when v(out)=$&r25 rise=1 from=122n
meas tran t_r75 when v(out)=$&r75 rise=1 from=122n
meas tran t_f25 when v(out)=$&f25 fall=1 from=172n
meas tran t_f75 when v(out)=$&f75 fall=1 from=172n
let slew_rise = 0.5*step_rise/(t_r75 - t_r25)/1e6
let slew_fall = 0.5*step_fall/(t_f75 - t_f25)/1e6
echo "slew_rise_v_per_us = $&slew_rise"
echo "slew_fall_v_per_us = $&slew_fall"

* transfer time: from the start of p3 to the last exit from 0.3 mV of the end-of-p3 level
let band = 0.3e-3
let err_rise = abs(v(out) - final_rise)
let err_fall = abs(v(out) - final_fall)
meas tran t_in_rise when err_rise=$&band cross=last from=122n to=140.9n
meas tran t_in_fall when err_fall=$&band cross=last from=172n to=190.9n
let transfer_rise = (t_in_rise - 122e-9)*1e9
let transfer_fall = (t_in_fall - 172e-9)*1e9
echo "t_transfer_rise_ns = $&transfer_rise"
echo "t_transfer_fall_ns = $&transfer_fall"
let transfer_max = transfer_rise
if transfer_fall > transfer_max
  let transfer_max = transfer_fall
end
echo "t_transfer_ns = $&transfer_max"

* x step when S_X closes, and power over two whole periods
meas tran x_peak_rise min v(x) from=122n to=127n
meas tran x_peak_fall max v(x) from=172n to=177n
meas tran ibuf avg i(vbuffer_meas) from=100n to=200n
meas tran ibias avg i(vbias_meas) from=100n to=200n
let p_buffer = ibuf*v(vdda_src)[0]*1e3
let p_bias = ibias*v(vdda_src)[0]*1e3
let p_total = p_buffer + p_bias
echo "x_kick_rise_v = $&x_peak_rise"
echo "x_kick_fall_v = $&x_peak_fall"
echo "power_buffer_mw = $&p_buffer"
echo "power_bias_mw = $&p_bias"
echo "power_mw = $&p_total"
.endc
.end
