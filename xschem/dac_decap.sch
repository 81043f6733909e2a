v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {dac_decap: MIM decoupling of vref and both rails} 0 -380 0 0 0.5 0.5 {}
T {58 x 58 um cap_cmim, about 5.1 pF each} 0 -320 0 0 0.3 0.3 {}
T {Each rail has 10 pF direct and 30 pF behind about 7 ohm, which matches sqrt(L/C) of a 1 nH feed and return.} 0 -280 0 0 0.3 0.3 {}
T {Without the damping leg the feed rings near 1 GHz after every driver edge.} 0 -240 0 0 0.3 0.3 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=vref}
C {iopin.sym} -200 40 0 0 {name=p2 lab=vdda}
C {iopin.sym} -200 80 0 0 {name=p3 lab=vdds}
C {iopin.sym} -200 120 0 0 {name=p4 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CREF0 model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=vref}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=vss}
T {vref: 20 pF, recovers in 1 ns through 50 ohm} 45 35 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 0 160 0 0 {name=CREF1 model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
C {lab_pin.sym} 0 130 0 0 {name=l3 sig_type=std_logic lab=vref}
C {lab_pin.sym} 0 190 0 0 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 320 0 0 {name=CREF2 model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
C {lab_pin.sym} 0 290 0 0 {name=l5 sig_type=std_logic lab=vref}
C {lab_pin.sym} 0 350 0 0 {name=l6 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 480 0 0 {name=CREF3 model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
C {lab_pin.sym} 0 450 0 0 {name=l7 sig_type=std_logic lab=vref}
C {lab_pin.sym} 0 510 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 640 0 0 {name=CVA0 model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
C {lab_pin.sym} 0 610 0 0 {name=l9 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 0 670 0 0 {name=l10 sig_type=std_logic lab=vss}
T {vdda: 10 pF direct} 45 675 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 0 800 0 0 {name=CVA1 model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
C {lab_pin.sym} 0 770 0 0 {name=l11 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 0 830 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 960 0 0 {name=CVAD0 model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
C {lab_pin.sym} 0 930 0 0 {name=l13 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 0 990 0 0 {name=l14 sig_type=std_logic lab=vdda_damp}
T {vdda: 30 pF damping leg} 45 995 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 0 1120 0 0 {name=CVAD1 model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1090 0 0 {name=l15 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 0 1150 0 0 {name=l16 sig_type=std_logic lab=vdda_damp}
C {sg13g2_pr/cap_cmim.sym} 0 1280 0 0 {name=CVAD2 model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1250 0 0 {name=l17 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 0 1310 0 0 {name=l18 sig_type=std_logic lab=vdda_damp}
C {sg13g2_pr/cap_cmim.sym} 0 1440 0 0 {name=CVAD3 model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1410 0 0 {name=l19 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 0 1470 0 0 {name=l20 sig_type=std_logic lab=vdda_damp}
C {sg13g2_pr/cap_cmim.sym} 0 1600 0 0 {name=CVAD4 model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1570 0 0 {name=l21 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 0 1630 0 0 {name=l22 sig_type=std_logic lab=vdda_damp}
C {sg13g2_pr/cap_cmim.sym} 0 1760 0 0 {name=CVAD5 model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1730 0 0 {name=l23 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 0 1790 0 0 {name=l24 sig_type=std_logic lab=vdda_damp}
C {sg13g2_pr/rppd.sym} 360 0 0 0 {name=RVAD w=30u l=0.5u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 360 -30 0 0 {name=l25 sig_type=std_logic lab=vdda_damp}
C {lab_pin.sym} 360 30 0 0 {name=l26 sig_type=std_logic lab=vss}
T {about 7 ohm on the vss side, so the resistor stays near its body voltage} 405 35 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 360 160 0 0 {name=CVS0 model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
C {lab_pin.sym} 360 130 0 0 {name=l27 sig_type=std_logic lab=vdds}
C {lab_pin.sym} 360 190 0 0 {name=l28 sig_type=std_logic lab=vss}
T {vdds: 10 pF direct} 405 195 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 360 320 0 0 {name=CVS1 model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
C {lab_pin.sym} 360 290 0 0 {name=l29 sig_type=std_logic lab=vdds}
C {lab_pin.sym} 360 350 0 0 {name=l30 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 360 480 0 0 {name=CVSD0 model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
C {lab_pin.sym} 360 450 0 0 {name=l31 sig_type=std_logic lab=vdds}
C {lab_pin.sym} 360 510 0 0 {name=l32 sig_type=std_logic lab=vdds_damp}
T {vdds: 30 pF damping leg} 405 515 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 360 640 0 0 {name=CVSD1 model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
C {lab_pin.sym} 360 610 0 0 {name=l33 sig_type=std_logic lab=vdds}
C {lab_pin.sym} 360 670 0 0 {name=l34 sig_type=std_logic lab=vdds_damp}
C {sg13g2_pr/cap_cmim.sym} 360 800 0 0 {name=CVSD2 model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
C {lab_pin.sym} 360 770 0 0 {name=l35 sig_type=std_logic lab=vdds}
C {lab_pin.sym} 360 830 0 0 {name=l36 sig_type=std_logic lab=vdds_damp}
C {sg13g2_pr/cap_cmim.sym} 360 960 0 0 {name=CVSD3 model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
C {lab_pin.sym} 360 930 0 0 {name=l37 sig_type=std_logic lab=vdds}
C {lab_pin.sym} 360 990 0 0 {name=l38 sig_type=std_logic lab=vdds_damp}
C {sg13g2_pr/cap_cmim.sym} 360 1120 0 0 {name=CVSD4 model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
C {lab_pin.sym} 360 1090 0 0 {name=l39 sig_type=std_logic lab=vdds}
C {lab_pin.sym} 360 1150 0 0 {name=l40 sig_type=std_logic lab=vdds_damp}
C {sg13g2_pr/cap_cmim.sym} 360 1280 0 0 {name=CVSD5 model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
C {lab_pin.sym} 360 1250 0 0 {name=l41 sig_type=std_logic lab=vdds}
C {lab_pin.sym} 360 1310 0 0 {name=l42 sig_type=std_logic lab=vdds_damp}
C {sg13g2_pr/rppd.sym} 360 1440 0 0 {name=RVSD w=30u l=0.5u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 360 1410 0 0 {name=l43 sig_type=std_logic lab=vdds_damp}
C {lab_pin.sym} 360 1470 0 0 {name=l44 sig_type=std_logic lab=vss}
T {about 7 ohm on the vss side, so the resistor stays near its body voltage} 405 1475 0 0 0.2 0.2 {layer=8}
