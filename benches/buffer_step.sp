* verdigris-dac: full-scale step of dac_buffer in the transfer phase

* supplies, reference and bias
vsupply vdda_src 0 {vdd}
rsupply vdda_src vdda_l 0.5
lsupply vdda_l vdda_rail 1n
vbuffer_meas vdda_rail vdda 0
vbias_meas vdda_rail vdda_bias 0
vref_src vref_src 0 0.6
rref vref_src vref 50
xbias nbias vdda_bias 0 dac_bias

* boosted switch gates: p1e, p2, p3, feedback swap and reset, and the auto-zero of the first period,
* each through 100 ohm with 200 ps edges
vgt gt_src 0 pwl(0 {0.6+vdds} 25.2n {0.6+vdds} 25.4n 0 50.5n 0 50.7n {0.6+vdds} 75.2n {0.6+vdds} 75.4n 0 100.5n 0 100.7n {0.6+vdds} 125.2n {0.6+vdds} 125.4n 0 150.5n 0 150.7n {0.6+vdds} 175.2n {0.6+vdds} 175.4n 0 200.5n 0 200.7n {0.6+vdds} 225.2n {0.6+vdds} 225.4n 0)
rgt gt_src gt 100
vgx gx_src 0 pwl(0 0 29n 0 29.2n {0.6+vdds} 50.1n {0.6+vdds} 50.3n 0 79n 0 79.2n {0.6+vdds} 100.1n {0.6+vdds} 100.3n 0 129n 0 129.2n {0.6+vdds} 150.1n {0.6+vdds} 150.3n 0 179n 0 179.2n {0.6+vdds} 200.1n {0.6+vdds} 200.3n 0 229n 0 229.2n {0.6+vdds} 250.1n {0.6+vdds} 250.3n 0)
rgx gx_src gx 100
vgfa gfa_src 0 pwl(0 0 29n 0 29.2n {0.6+vdds} 78.8n {0.6+vdds} 79n 0 129n 0 129.2n {0.6+vdds} 178.8n {0.6+vdds} 179n 0 229n 0 229.2n {0.6+vdds} 251n {0.6+vdds} 251.2n 0)
rgfa gfa_src gfa 100
vgfb gfb_src 0 pwl(0 0 79n 0 79.2n {0.6+vdds} 128.8n {0.6+vdds} 129n 0 179n 0 179.2n {0.6+vdds} 228.8n {0.6+vdds} 229n 0)
rgfb gfb_src gfb 100
vgfa_r gfa_r_src 0 pwl(0 {0.6+vdds} 25.6n {0.6+vdds} 25.8n 0 100.5n 0 100.7n {0.6+vdds} 125.6n {0.6+vdds} 125.8n 0 200.5n 0 200.7n {0.6+vdds} 225.6n {0.6+vdds} 225.8n 0)
rgfa_r gfa_r_src gfa_r 100
vgfb_r gfb_r_src 0 pwl(0 {0.6+vdds} 25.6n {0.6+vdds} 25.8n 0 50.5n 0 50.7n {0.6+vdds} 75.6n {0.6+vdds} 75.8n 0 150.5n 0 150.7n {0.6+vdds} 175.6n {0.6+vdds} 175.8n 0)
rgfb_r gfb_r_src gfb_r 100
vgvs gvs_src 0 pwl(0 {0.6+vdds} 25.2n {0.6+vdds} 25.4n 0 50.5n 0 50.7n {0.6+vdds} 75.2n {0.6+vdds} 75.4n 0 100.5n 0 100.7n {0.6+vdds} 125.2n {0.6+vdds} 125.4n 0 150.5n 0 150.7n {0.6+vdds} 175.2n {0.6+vdds} 175.4n 0 200.5n 0 200.7n {0.6+vdds} 225.2n {0.6+vdds} 225.4n 0)
rgvs gvs_src gvs 100
vgvh gvh_src 0 pwl(0 {0.6+vdds} 25.2n {0.6+vdds} 25.4n 0 26n 0 26.2n {0.6+vdds} 28.5n {0.6+vdds} 28.7n 0 76n 0 76.2n {0.6+vdds} 78.5n {0.6+vdds} 78.7n 0 126n 0 126.2n {0.6+vdds} 128.5n {0.6+vdds} 128.7n 0 176n 0 176.2n {0.6+vdds} 178.5n {0.6+vdds} 178.7n 0 226n 0 226.2n {0.6+vdds} 228.5n {0.6+vdds} 228.7n 0)
rgvh gvh_src gvh 100
vgaz gaz_src 0 pwl(0 {0.6+vdds} 25.2n {0.6+vdds} 25.4n 0)
rgaz gaz_src gaz 100
vgaz_b gaz_b_src 0 pwl(0 0 25.4n 0 25.6n {0.6+vdds} 251n {0.6+vdds} 251.2n 0)
rgaz_b gaz_b_src gaz_b 100

xbuffer x out gaz gaz_b gvs gvh vref nbias vdda 0 dac_buffer

* output load
vload load 0 0.6
xcload out 0 cap_cmim w=36.5u l=36.5u
xrload out load 0 rppd w=1u l=19u b=0

* array: bit 9 (512 units) and bits 0 to 8 lumped (511 units), bottom plates through 300 ohm with 1 ns edges
* codes 0, 0, 1023, 0, 1023, one a period
vb9 b9_src 0 pwl(0n 0 1n 0 2n 0 26n 0 27n 0.6 51n 0.6 52n 0 76n 0 77n 0.6 101n 0.6 102n 0.6 126n 0.6 127n 0.6 151n 0.6 152n 0 176n 0 177n 0.6 201n 0.6 202n 0.6 226n 0.6 227n 0.6)
rb9 b9_src b9 300
vbl bl_src 0 pwl(0n 0 1n 0 2n 0 26n 0 27n 0 51n 0 52n 0 76n 0 77n 0 101n 0 102n 0.6 126n 0.6 127n 0 151n 0 152n 0 176n 0 177n 0 201n 0 202n 0.6 226n 0.6 227n 0)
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

* final values, taken just before S_X opens at the end of p3
meas tran final_rise find v(out) at=149.5n
meas tran final_fall find v(out) at=199.5n
meas tran start_rise find v(out) at=128.5n
meas tran start_fall find v(out) at=178.5n
let step_rise = final_rise - start_rise
let step_fall = start_fall - final_fall
echo "vout_low_v = $&start_rise"
echo "vout_high_v = $&final_rise"

* slew: mean slope over the middle half of each step
let r25 = start_rise + 0.25*step_rise
let r75 = start_rise + 0.75*step_rise
let f25 = start_fall - 0.25*step_fall
let f75 = start_fall - 0.75*step_fall
meas tran t_r25 when v(out)=$&r25 rise=1 from=129n
meas tran t_r75 when v(out)=$&r75 rise=1 from=129n
meas tran t_f25 when v(out)=$&f25 fall=1 from=179n
meas tran t_f75 when v(out)=$&f75 fall=1 from=179n
let slew_rise = 0.5*step_rise/(t_r75 - t_r25)/1e6
let slew_fall = 0.5*step_fall/(t_f75 - t_f25)/1e6
echo "slew_rise_v_per_us = $&slew_rise"
echo "slew_fall_v_per_us = $&slew_fall"

* settling to 0.6 mV, from the start of p3 (S_X closing)
let band = 0.6e-3
let rise_hi = final_rise + band
let rise_lo = final_rise - band
let fall_hi = final_fall + band
let fall_lo = final_fall - band
let err_rise = abs(v(out) - final_rise)
let err_fall = abs(v(out) - final_fall)
meas tran t_in_rise when err_rise=$&band cross=last from=129n to=149.5n
meas tran t_in_fall when err_fall=$&band cross=last from=179n to=199.5n
let settle_rise = (t_in_rise - 129e-9)*1e9
let settle_fall = (t_in_fall - 179e-9)*1e9
echo "t_settle_rise_ns = $&settle_rise"
echo "t_settle_fall_ns = $&settle_fall"

* x step when S_X closes, and power over two whole periods
meas tran x_peak_rise min v(x) from=129n to=134n
meas tran x_peak_fall max v(x) from=179n to=184n
meas tran ibuf avg i(vbuffer_meas) from=100n to=199.5n
meas tran ibias avg i(vbias_meas) from=100n to=199.5n
let p_buffer = ibuf*v(vdda_src)[0]*1e3
let p_bias = ibias*v(vdda_src)[0]*1e3
echo "x_kick_rise_v = $&x_peak_rise"
echo "x_kick_fall_v = $&x_peak_fall"
echo "power_buffer_mw = $&p_buffer"
echo "power_bias_mw = $&p_bias"
.endc
.end
