v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {dac_plategate: br and bg of one bit whose phase-3 level is 0; one copy drives bit 5's switch gates} 0 -280 0 0 0.3 0.3 {}
T {br = d and A, bg = not d or C. A (p1 state) falls before C (p3 state) rises and rises after C falls, which keeps br and bg apart.} 0 -240 0 0 0.3 0.3 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=d}
C {ipin.sym} -200 40 0 0 {name=p2 lab=db}
C {ipin.sym} -200 80 0 0 {name=p3 lab=ab}
C {ipin.sym} -200 120 0 0 {name=p4 lab=cb}
C {opin.sym} -200 160 0 0 {name=p5 lab=br}
C {opin.sym} -200 200 0 0 {name=p6 lab=bg}
C {iopin.sym} -200 240 0 0 {name=p7 lab=vdds}
C {iopin.sym} -200 280 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNbr_0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=brn}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ab}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {br = d and A; A next to vdds, so the stack node cannot float while d moves} 45 35 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=MNbr_1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 0 {name=l5 sig_type=std_logic lab=brn}
C {lab_pin.sym} -20 160 0 0 {name=l6 sig_type=std_logic lab=db}
C {lab_pin.sym} 20 190 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 160 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 320 0 0 {name=MPbr_0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 350 0 0 {name=l9 sig_type=std_logic lab=brn_p0}
C {lab_pin.sym} -20 320 0 0 {name=l10 sig_type=std_logic lab=ab}
C {lab_pin.sym} 20 290 0 0 {name=l11 sig_type=std_logic lab=vdds}
C {lab_pin.sym} 20 320 0 0 {name=l12 sig_type=std_logic lab=vdds}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 480 0 0 {name=MPbr_1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 510 0 0 {name=l13 sig_type=std_logic lab=brn}
C {lab_pin.sym} -20 480 0 0 {name=l14 sig_type=std_logic lab=db}
C {lab_pin.sym} 20 450 0 0 {name=l15 sig_type=std_logic lab=brn_p0}
C {lab_pin.sym} 20 480 0 0 {name=l16 sig_type=std_logic lab=vdds}
C {sg13g2_pr/rppd.sym} 0 640 0 0 {name=Rbr w=0.5u l=70u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 0 610 0 0 {name=l17 sig_type=std_logic lab=brn}
C {lab_pin.sym} 0 670 0 0 {name=l18 sig_type=std_logic lab=br}
T {sets the br edge near 1.3 ns into bit 5's switch gates, rppd 0.5 by 70u} 45 675 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MNbg_0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l19 sig_type=std_logic lab=bgn}
C {lab_pin.sym} -20 800 0 0 {name=l20 sig_type=std_logic lab=d}
C {lab_pin.sym} 20 830 0 0 {name=l21 sig_type=std_logic lab=bgn_n0}
C {lab_pin.sym} 20 800 0 0 {name=l22 sig_type=std_logic lab=vss}
T {bg = not d or C} 45 835 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 960 0 0 {name=MNbg_1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 0 {name=l23 sig_type=std_logic lab=bgn_n0}
C {lab_pin.sym} -20 960 0 0 {name=l24 sig_type=std_logic lab=cb}
C {lab_pin.sym} 20 990 0 0 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 960 0 0 {name=l26 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1120 0 0 {name=MPbg_0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1150 0 0 {name=l27 sig_type=std_logic lab=bgn}
C {lab_pin.sym} -20 1120 0 0 {name=l28 sig_type=std_logic lab=d}
C {lab_pin.sym} 20 1090 0 0 {name=l29 sig_type=std_logic lab=vdds}
C {lab_pin.sym} 20 1120 0 0 {name=l30 sig_type=std_logic lab=vdds}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1280 0 0 {name=MPbg_1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1310 0 0 {name=l31 sig_type=std_logic lab=bgn}
C {lab_pin.sym} -20 1280 0 0 {name=l32 sig_type=std_logic lab=cb}
C {lab_pin.sym} 20 1250 0 0 {name=l33 sig_type=std_logic lab=vdds}
C {lab_pin.sym} 20 1280 0 0 {name=l34 sig_type=std_logic lab=vdds}
C {sg13g2_pr/rppd.sym} 0 1440 0 0 {name=Rbg w=0.5u l=50u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1410 0 0 {name=l35 sig_type=std_logic lab=bgn}
C {lab_pin.sym} 0 1470 0 0 {name=l36 sig_type=std_logic lab=bg}
T {sets the bg edge near 1.3 ns, rppd 0.5 by 50u} 45 1475 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 0 1600 0 0 {name=Cbg model=cap_cmim w=3.5u l=3.5u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1570 0 0 {name=l37 sig_type=std_logic lab=bg}
C {lab_pin.sym} 0 1630 0 0 {name=l38 sig_type=std_logic lab=vss}
T {bg pad, about 19 fF, so the edge does not follow the small vss switch} 45 1635 0 0 0.2 0.2 {layer=8}
