* bench harness: supplies, reference, clock, load and the macro
* the deck sets period, duty and ripple before including this file

* supplies through 0.5 ohm and 1 nH
* A bare inductor made gear integration collapse its time step at a p3 edge. The 1 kohm across each
* one stands for the package's loss and moves the feed impedance by under 0.1 % below 5 GHz.
vvdda vdda_src 0 dc {vdd} sin({vdd} {ripple} 5meg)
rvdda vdda_src vdda_l 0.5
lvdda vdda_l vdda 1n
rlvdda vdda_l vdda 1k
vvdds vdds_src 0 dc {vdds} sin({vdds} {ripple} 5meg)
rvdds vdds_src vdds_l 0.5
lvdds vdds_l vdds 1n
rlvdds vdds_l vdds 1k
rvss 0 vss_l 0.5
lvss vss_l vss 1n
rlvss vss_l vss 1k

* reference through 50 ohm
vvref vref_src 0 0.6
rvref vref_src vref 50

* clock through 50 ohm, 100 ps edges, rising at t = 0
vclk clk_src 0 pulse(0 {vdds} 0 100p 100p {duty*period-100p} {period})
rclk clk_src clk 50

* load: 2 pF and 5 kohm to 0.6 V
cload out 0 2p
rload out vmid 5k
vmid vmid 0 0.6

xdut vdda vdds vss vref clk d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 dx ofs9 ofs8 ofs7 ofs6 swap cal az strobe
+ trim9_4 trim9_3 trim9_2 trim9_1 trim9_0 trim8_4 trim8_3 trim8_2 trim8_1 trim8_0
+ trim7_4 trim7_3 trim7_2 trim7_1 trim7_0 trim6_4 trim6_3 trim6_2 trim6_1 trim6_0
+ cmp out verdigris_dac

* The operating point of the whole circuit does not converge (x floats between capacitors), so the
* transient starts from zero with uic and the V+ capacitors precharged, as after a long run.
* The charge of a cap_cmim sits behind its series resistor, on the inner node 1.
.ic v(xdut.xbuffer.vp)=0.6 v(xdut.xbuffer.xch.1)=0.6 v(xdut.xbuffer.vs)=0.6 v(xdut.xbuffer.xcs.1)=0.6
