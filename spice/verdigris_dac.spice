* verdigris_dac: 10-bit 20 MS/s charge-transfer DAC, top level

.subckt verdigris_dac vdda vdds vss vref clk
+ d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 dx ofs9 ofs8 ofs7 ofs6 swap cal az strobe
+ trim9_4 trim9_3 trim9_2 trim9_1 trim9_0 trim8_4 trim8_3 trim8_2 trim8_1 trim8_0 trim7_4 trim7_3 trim7_2 trim7_1 trim7_0 trim6_4 trim6_3 trim6_2 trim6_1 trim6_0
+ cmp out

* phases
xclockgen clk p1 p1_b p1e p1e_b p2 p2_b p3 p3_b vdds vss dac_clockgen

* code latch, level select, bottom-plate and boosted gate drivers
xrefdriver p1 p1_b p1e p1e_b p2 p2_b p3 p3_b
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 dx ofs6 ofs7 ofs8 ofs9 swap cal az
+ br0 br1 br2 br3 br4 br5 br6 br7 br8 br9 brx bg0 bg1 bg2 bg3 bg4 bg5 bg6 bg7 bg8 bg9 bgx
+ gst gsx gfa gfb gfa_b gfb_b gfa_r gfb_r gaz gaz_b gvs gvh gsx_b vref vdds vss dac_refdriver

* array with its switches and feedback capacitors
xarray x out gst gsx gsx_b gfa gfa_b gfa_r gfb gfb_b gfb_r
+ br0 br1 br2 br3 br4 br5 br6 br7 br8 br9 brx bg0 bg1 bg2 bg3 bg4 bg5 bg6 bg7 bg8 bg9 bgx
+ trim6_0 trim6_1 trim6_2 trim6_3 trim6_4 trim7_0 trim7_1 trim7_2 trim7_3 trim7_4 trim8_0 trim8_1 trim8_2 trim8_3 trim8_4 trim9_0 trim9_1 trim9_2 trim9_3 trim9_4
+ vref vdds vss dac_array

* buffer, bias, comparator
xbuffer x out gaz gaz_b gvs gvh vref nbias vdda vss dac_buffer
xbias nbias vref vdda vss dac_bias
xcomparator out vref strobe cmp vdda vss dac_comparator

* decoupling
xdecap vref vdda vdds vss dac_decap
.ends verdigris_dac
