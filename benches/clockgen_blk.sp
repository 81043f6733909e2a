* clockgen_blk: phase timing of dac_clockgen from the clk rise at 48 % and 52 % clk duty

.option method=gear reltol=1e-4
.param period=50n edge=100p

* supply through 0.5 ohm and 1 nH
vsup sup 0 pwl(0 0 2n {vdds})
rsup sup sup_l 0.5
lsup sup_l vdds 1n
vgnd vss 0 0

* clocks through 50 ohm with 100 ps edges
vclka clka_src vss pulse(0 {vdds} 4n {edge} {edge} {0.48*period-edge} {period})
rclka clka_src clka 50
vclkb clkb_src vss pulse(0 {vdds} 4n {edge} {edge} {0.52*period-edge} {period})
rclkb clkb_src clkb 50

xa clka a_p1 a_p1_b a_p1e a_p1e_b a_p2 a_p2_b a_p3 a_p3_b vdds vss dac_clockgen
xb clkb b_p1 b_p1_b b_p1e b_p1e_b b_p2 b_p2_b b_p3 b_p3_b vdds vss dac_clockgen

* dac_refdriver inputs and wiring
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

.tran 10p 210n uic
.save clka clkb a_p1 a_p1e a_p2 a_p3 b_p1 b_p1e b_p2 b_p3 vsup#branch

* 48 % duty, fourth period, times from the clk rise
.meas tran tck_a when v(clka)={vdds/2} rise=1 td=152n
.meas tran t1r_a when v(a_p1)={vdds/2} rise=1 td=152n
.meas tran t1ef_a when v(a_p1e)={vdds/2} fall=1 td=152n
.meas tran t1f_a when v(a_p1)={vdds/2} fall=1 td=152n
.meas tran t2r_a when v(a_p2)={vdds/2} rise=1 td=152n
.meas tran t2f_a when v(a_p2)={vdds/2} fall=1 td=152n
.meas tran t3r_a when v(a_p3)={vdds/2} rise=1 td=152n
.meas tran t3f_a when v(a_p3)={vdds/2} fall=1 td=152n
.meas tran p1_rise_a_ns param='(t1r_a - tck_a)*1e9'
.meas tran p1w_a_ns param='(t1f_a - t1r_a)*1e9'
.meas tran p1e_lead_a_ns param='(t1f_a - t1ef_a)*1e9'
.meas tran gap12_a_ns param='(t2r_a - t1f_a)*1e9'
.meas tran p2w_a_ns param='(t2f_a - t2r_a)*1e9'
.meas tran gap23_a_ns param='(t3r_a - t2f_a)*1e9'
.meas tran p3w_a_ns param='(t3f_a - t3r_a)*1e9'
.meas tran p3_start_a_ns param='(t3r_a - tck_a)*1e9'
.meas tran p3_end_a_ns param='(t3f_a - tck_a)*1e9'
.meas tran hold_a_ns param='period*1e9 - p3_end_a_ns'

* 52 % duty, fourth period, times from the clk rise
.meas tran tck_b when v(clkb)={vdds/2} rise=1 td=152n
.meas tran t1r_b when v(b_p1)={vdds/2} rise=1 td=152n
.meas tran t1ef_b when v(b_p1e)={vdds/2} fall=1 td=152n
.meas tran t1f_b when v(b_p1)={vdds/2} fall=1 td=152n
.meas tran t2r_b when v(b_p2)={vdds/2} rise=1 td=152n
.meas tran t2f_b when v(b_p2)={vdds/2} fall=1 td=152n
.meas tran t3r_b when v(b_p3)={vdds/2} rise=1 td=152n
.meas tran t3f_b when v(b_p3)={vdds/2} fall=1 td=152n
.meas tran p1_rise_b_ns param='(t1r_b - tck_b)*1e9'
.meas tran p1w_b_ns param='(t1f_b - t1r_b)*1e9'
.meas tran p1e_lead_b_ns param='(t1f_b - t1ef_b)*1e9'
.meas tran gap12_b_ns param='(t2r_b - t1f_b)*1e9'
.meas tran p2w_b_ns param='(t2f_b - t2r_b)*1e9'
.meas tran gap23_b_ns param='(t3r_b - t2f_b)*1e9'
.meas tran p3w_b_ns param='(t3f_b - t3r_b)*1e9'
.meas tran p3_start_b_ns param='(t3r_b - tck_b)*1e9'
.meas tran p3_end_b_ns param='(t3f_b - tck_b)*1e9'
.meas tran hold_b_ns param='period*1e9 - p3_end_b_ns'

* figures, the worse of both duties
.meas tran gap_min_ns param='min(min(gap12_a_ns, gap23_a_ns), min(gap12_b_ns, gap23_b_ns))'
.meas tran gap_max_ns param='max(max(gap12_a_ns, gap23_a_ns), max(gap12_b_ns, gap23_b_ns))'
.meas tran p1e_lead_min_ns param='min(p1e_lead_a_ns, p1e_lead_b_ns)'
.meas tran p1e_lead_max_ns param='max(p1e_lead_a_ns, p1e_lead_b_ns)'
.meas tran duty_shift_ns param='max(abs(p3_start_a_ns - p3_start_b_ns), abs(p3_end_a_ns - p3_end_b_ns))'
.meas tran isup avg i(vsup) from=152n to=202n
.meas tran idd_ua param='-isup*1e6/2'

.end
