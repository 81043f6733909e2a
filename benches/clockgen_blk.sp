* clockgen_blk: phase widths and gaps of dac_clockgen at 48 % and 52 % clk duty

.option method=gear reltol=1e-4
.param period=50n edge=100p

* supply through 0.5 ohm and 1 nH
vsup sup 0 pwl(0 0 2n {vdds})
rsup sup sup_l 0.5
lsup sup_l vdds 1n
vgnd vss 0 0

* clocks through 50 ohm with 100 ps edges
vclk48 clk48_src vss pulse(0 {vdds} 4n {edge} {edge} {0.48*period-edge} {period})
rclk48 clk48_src clk48 50
vclk52 clk52_src vss pulse(0 {vdds} 4n {edge} {edge} {0.52*period-edge} {period})
rclk52 clk52_src clk52 50

xa clk48 a_p1 a_p1_b a_p1e a_p1e_b a_p2 a_p2_b a_p3 a_p3_b vdds vss dac_clockgen
xb clk52 b_p1 b_p1_b b_p1e b_p1e_b b_p2 b_p2_b b_p3 b_p3_b vdds vss dac_clockgen

* dac_refdriver phase inputs and wiring
ca_p1 a_p1 vss 20f
ca_p1_b a_p1_b vss 20f
ca_p1e a_p1e vss 20f
ca_p1e_b a_p1e_b vss 20f
ca_p2 a_p2 vss 20f
ca_p2_b a_p2_b vss 20f
ca_p3 a_p3 vss 20f
ca_p3_b a_p3_b vss 20f
cb_p1 b_p1 vss 20f
cb_p1_b b_p1_b vss 20f
cb_p1e b_p1e vss 20f
cb_p1e_b b_p1e_b vss 20f
cb_p2 b_p2 vss 20f
cb_p2_b b_p2_b vss 20f
cb_p3 b_p3 vss 20f
cb_p3_b b_p3_b vss 20f

.tran 10p 160n uic
.save a_p1 a_p1e a_p2 a_p3 b_p1 b_p1e b_p2 b_p3 clk48 clk52 vsup#branch

* 48 % duty, third period
.meas tran t3f_a when v(a_p3)={vdds/2} fall=1 td=102n
.meas tran t1r_a when v(a_p1)={vdds/2} rise=1 td=102n
.meas tran t1ef_a when v(a_p1e)={vdds/2} fall=1 td=102n
.meas tran t1f_a when v(a_p1)={vdds/2} fall=1 td=102n
.meas tran t2r_a when v(a_p2)={vdds/2} rise=1 td=102n
.meas tran t2f_a when v(a_p2)={vdds/2} fall=1 td=102n
.meas tran t3r_a when v(a_p3)={vdds/2} rise=1 td=102n
.meas tran t3n_a when v(a_p3)={vdds/2} fall=1 td=152n
.meas tran gap31_a_ns param='(t1r_a - t3f_a)*1e9'
.meas tran gap12_a_ns param='(t2r_a - t1f_a)*1e9'
.meas tran gap23_a_ns param='(t3r_a - t2f_a)*1e9'
.meas tran p1w_a_ns param='(t1f_a - t1r_a)*1e9'
.meas tran p2w_a_ns param='(t2f_a - t2r_a)*1e9'
.meas tran p3w_a_ns param='(t3n_a - t3r_a)*1e9'
.meas tran p1e_lead_a_ns param='(t1f_a - t1ef_a)*1e9'
* 52 % duty, third period
.meas tran t3f_b when v(b_p3)={vdds/2} fall=1 td=102n
.meas tran t1r_b when v(b_p1)={vdds/2} rise=1 td=102n
.meas tran t1ef_b when v(b_p1e)={vdds/2} fall=1 td=102n
.meas tran t1f_b when v(b_p1)={vdds/2} fall=1 td=102n
.meas tran t2r_b when v(b_p2)={vdds/2} rise=1 td=102n
.meas tran t2f_b when v(b_p2)={vdds/2} fall=1 td=102n
.meas tran t3r_b when v(b_p3)={vdds/2} rise=1 td=102n
.meas tran t3n_b when v(b_p3)={vdds/2} fall=1 td=152n
.meas tran gap31_b_ns param='(t1r_b - t3f_b)*1e9'
.meas tran gap12_b_ns param='(t2r_b - t1f_b)*1e9'
.meas tran gap23_b_ns param='(t3r_b - t2f_b)*1e9'
.meas tran p1w_b_ns param='(t1f_b - t1r_b)*1e9'
.meas tran p2w_b_ns param='(t2f_b - t2r_b)*1e9'
.meas tran p3w_b_ns param='(t3n_b - t3r_b)*1e9'
.meas tran p1e_lead_b_ns param='(t1f_b - t1ef_b)*1e9'

* figures, the worse of both duties
.meas tran gap_min_ns param='min(min(min(gap31_a_ns, gap12_a_ns), min(gap23_a_ns, gap31_b_ns)), min(gap12_b_ns, gap23_b_ns))'
.meas tran gap_max_ns param='max(max(max(gap31_a_ns, gap12_a_ns), max(gap23_a_ns, gap31_b_ns)), max(gap12_b_ns, gap23_b_ns))'
.meas tran p2_min_ns param='min(p2w_a_ns, p2w_b_ns)'
.meas tran p2_max_ns param='max(p2w_a_ns, p2w_b_ns)'
.meas tran p3_min_ns param='min(p3w_a_ns, p3w_b_ns)'
.meas tran p1_min_ns param='min(p1w_a_ns, p1w_b_ns)'
.meas tran p1e_lead_ns param='min(p1e_lead_a_ns, p1e_lead_b_ns)'
.meas tran isup avg i(vsup) from=102n to=152n
.meas tran idd_ua param='-isup*1e6/2'

.end
