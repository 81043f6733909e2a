* comparator_blk: decisions of dac_comparator at +-1 mV after each end of the output range

.option method=gear reltol=1e-4

* supply through 0.5 ohm and 1 nH, vref through 50 ohm into the macro decoupling
vsup sup 0 pwl(0 0 2n {vdd})
rsup sup sup_l 0.5
lsup sup_l vdda 1n
vgnd vss 0 0
vref_src vref_s vss 0.6
rref vref_s vref 50
cref vref vss 20p

* the buffer output: its 2 pF load behind 50 ohm
vout out_s vss pwl(0 0.601 55n 0.601 55.2n 0.599 105n 0.599 105.2n 0.9 155n 0.9 155.2n 0.599 205n 0.599 205.2n 0.3 255n 0.3 255.2n 0.601 305n 0.601 305.2n 0.9 355n 0.9 355.2n 0.3)
rout out_s out 50
cout out vss 2p

* strobe from the logic through 100 ohm with 200 ps edges, rising 20 ns into each period
vstb stb_s vss pulse(0 {vdds} 20n 200p 200p 24.8n 50n)
rstb stb_s strobe 100

x1 out vref strobe cmp vdda vss dac_comparator
cload cmp vss 5f

.tran 0.1n 400n
.save out vref strobe cmp x1.set x1.reset vsup#branch

.meas tran c0 find v(cmp) at=35n
.meas tran c1 find v(cmp) at=85n
.meas tran c2 find v(cmp) at=135n
.meas tran c3 find v(cmp) at=185n
.meas tran c4 find v(cmp) at=235n
.meas tran c5 find v(cmp) at=285n
.meas tran c6 find v(cmp) at=335n
.meas tran c7 find v(cmp) at=385n
.meas tran cmp_errors param='abs((c0 > 0.5*vdd) - 1) + abs((c1 > 0.5*vdd) - 0) + abs((c2 > 0.5*vdd) - 1) + abs((c3 > 0.5*vdd) - 0) + abs((c4 > 0.5*vdd) - 0) + abs((c5 > 0.5*vdd) - 1) + abs((c6 > 0.5*vdd) - 1) + abs((c7 > 0.5*vdd) - 0)'

.meas tran td1 trig v(strobe) val={0.5*vdds} rise=1 td=69n targ v(cmp) val={0.5*vdd} cross=1 td=69n
.meas tran td3 trig v(strobe) val={0.5*vdds} rise=1 td=169n targ v(cmp) val={0.5*vdd} cross=1 td=169n
.meas tran td5 trig v(strobe) val={0.5*vdds} rise=1 td=269n targ v(cmp) val={0.5*vdd} cross=1 td=269n
.meas tran t_decide_ns param='max(max(td1, td3), td5)*1e9'
.meas tran isup avg i(vsup) from=50n to=400n
.meas tran idd_ua param='-isup*1e6'

.end
