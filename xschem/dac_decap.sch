v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {dac_decap: MIM decoupling of vref and both rails} 0 -300 0 0 0.5 0.5 {}
T {58 x 58 um cap_cmim, about 5.1 pF each} 0 -240 0 0 0.3 0.3 {}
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
C {sg13g2_pr/cap_cmim.sym} 0 640 0 0 {name=CVDA0 model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
C {lab_pin.sym} 0 610 0 0 {name=l9 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 0 670 0 0 {name=l10 sig_type=std_logic lab=vss}
T {vdda: 20 pF against the 1 nH feed} 45 675 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 0 800 0 0 {name=CVDA1 model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
C {lab_pin.sym} 0 770 0 0 {name=l11 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 0 830 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 960 0 0 {name=CVDA2 model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
C {lab_pin.sym} 0 930 0 0 {name=l13 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 0 990 0 0 {name=l14 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 1120 0 0 {name=CVDA3 model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1090 0 0 {name=l15 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 0 1150 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 1280 0 0 {name=CVDS0 model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1250 0 0 {name=l17 sig_type=std_logic lab=vdds}
C {lab_pin.sym} 0 1310 0 0 {name=l18 sig_type=std_logic lab=vss}
T {vdds: 20 pF for the driver edges} 45 1315 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 0 1440 0 0 {name=CVDS1 model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1410 0 0 {name=l19 sig_type=std_logic lab=vdds}
C {lab_pin.sym} 0 1470 0 0 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 1600 0 0 {name=CVDS2 model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1570 0 0 {name=l21 sig_type=std_logic lab=vdds}
C {lab_pin.sym} 0 1630 0 0 {name=l22 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 1760 0 0 {name=CVDS3 model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1730 0 0 {name=l23 sig_type=std_logic lab=vdds}
C {lab_pin.sym} 0 1790 0 0 {name=l24 sig_type=std_logic lab=vss}
