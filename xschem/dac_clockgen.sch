v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {dac_clockgen: p1, p1e, p2 and p3 with complements from clk, on vdds} 0 -320 0 0 0.3 0.3 {}
T {Each gap is an rppd and MIM delay in a feedback path, so a phase rises only after the one before it has fallen.} 0 -280 0 0 0.3 0.3 {}
T {The p2 timer is a long rppd and MIM delay that starts at the clk fall, so the gate delays ahead of p2 shorten p2 at slow corners and offset the RC spread.} 0 -240 0 0 0.3 0.3 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=clk}
C {opin.sym} -200 40 0 0 {name=p2 lab=p1}
C {opin.sym} -200 80 0 0 {name=p3 lab=p1_b}
C {opin.sym} -200 120 0 0 {name=p4 lab=p1e}
C {opin.sym} -200 160 0 0 {name=p5 lab=p1e_b}
C {opin.sym} -200 200 0 0 {name=p6 lab=p2}
C {opin.sym} -200 240 0 0 {name=p7 lab=p2_b}
C {opin.sym} -200 280 0 0 {name=p8 lab=p3}
C {opin.sym} -200 320 0 0 {name=p9 lab=p3_b}
C {iopin.sym} -200 360 0 0 {name=p10 lab=vdds}
C {iopin.sym} -200 400 0 0 {name=p11 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=ck_b}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {input buffer, sharpens the 100 ps clk edge} 45 35 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 160 0 0 {name=MP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 0 {name=l5 sig_type=std_logic lab=ck_b}
C {lab_pin.sym} -20 160 0 0 {name=l6 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 130 0 0 {name=l7 sig_type=std_logic lab=vdds}
C {lab_pin.sym} 20 160 0 0 {name=l8 sig_type=std_logic lab=vdds}
T {input buffer, sharpens the 100 ps clk edge} 45 195 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 320 0 0 {name=MN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l9 sig_type=std_logic lab=ck}
C {lab_pin.sym} -20 320 0 0 {name=l10 sig_type=std_logic lab=ck_b}
C {lab_pin.sym} 20 350 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 320 0 0 {name=l12 sig_type=std_logic lab=vss}
T {input buffer} 45 355 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 480 0 0 {name=MP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 510 0 0 {name=l13 sig_type=std_logic lab=ck}
C {lab_pin.sym} -20 480 0 0 {name=l14 sig_type=std_logic lab=ck_b}
C {lab_pin.sym} 20 450 0 0 {name=l15 sig_type=std_logic lab=vdds}
C {lab_pin.sym} 20 480 0 0 {name=l16 sig_type=std_logic lab=vdds}
T {input buffer} 45 515 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 640 0 0 {name=MN3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 610 0 0 {name=l17 sig_type=std_logic lab=ckd_d0}
C {lab_pin.sym} -20 640 0 0 {name=l18 sig_type=std_logic lab=ck}
C {lab_pin.sym} 20 670 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 640 0 0 {name=l20 sig_type=std_logic lab=vss}
T {p1 fall delay driver, stiff so that the rppd sets the delay} 45 675 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MP3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 830 0 0 {name=l21 sig_type=std_logic lab=ckd_d0}
C {lab_pin.sym} -20 800 0 0 {name=l22 sig_type=std_logic lab=ck}
C {lab_pin.sym} 20 770 0 0 {name=l23 sig_type=std_logic lab=vdds}
C {lab_pin.sym} 20 800 0 0 {name=l24 sig_type=std_logic lab=vdds}
T {p1 fall delay driver, stiff so that the rppd sets the delay} 45 835 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 0 960 0 0 {name=R1 w=0.5u l=12u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 0 930 0 0 {name=l25 sig_type=std_logic lab=ckd_d0}
C {lab_pin.sym} 0 990 0 0 {name=l26 sig_type=std_logic lab=ckd_d1}
T {p1 fall delay, 0.5 by 12u rppd into the MIM below} 45 995 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 0 1120 0 0 {name=C1 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1090 0 0 {name=l27 sig_type=std_logic lab=ckd_d1}
C {lab_pin.sym} 0 1150 0 0 {name=l28 sig_type=std_logic lab=vss}
T {p1 fall delay MIM, 5u square} 45 1155 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1280 0 0 {name=MN4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1250 0 0 {name=l29 sig_type=std_logic lab=ckd}
C {lab_pin.sym} -20 1280 0 0 {name=l30 sig_type=std_logic lab=ckd_d1}
C {lab_pin.sym} 20 1310 0 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1280 0 0 {name=l32 sig_type=std_logic lab=vss}
T {p1 fall delay output} 45 1315 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1440 0 0 {name=MP4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 0 {name=l33 sig_type=std_logic lab=ckd}
C {lab_pin.sym} -20 1440 0 0 {name=l34 sig_type=std_logic lab=ckd_d1}
C {lab_pin.sym} 20 1410 0 0 {name=l35 sig_type=std_logic lab=vdds}
C {lab_pin.sym} 20 1440 0 0 {name=l36 sig_type=std_logic lab=vdds}
T {p1 fall delay output} 45 1475 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=MN5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 0 {name=l37 sig_type=std_logic lab=p3d_b_d0}
C {lab_pin.sym} -20 1600 0 0 {name=l38 sig_type=std_logic lab=p3_b}
C {lab_pin.sym} 20 1630 0 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1600 0 0 {name=l40 sig_type=std_logic lab=vss}
T {p3 to p1 delay driver, stiff so that the rppd sets the delay} 45 1635 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1760 0 0 {name=MP5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1790 0 0 {name=l41 sig_type=std_logic lab=p3d_b_d0}
C {lab_pin.sym} -20 1760 0 0 {name=l42 sig_type=std_logic lab=p3_b}
C {lab_pin.sym} 20 1730 0 0 {name=l43 sig_type=std_logic lab=vdds}
C {lab_pin.sym} 20 1760 0 0 {name=l44 sig_type=std_logic lab=vdds}
T {p3 to p1 delay driver, stiff so that the rppd sets the delay} 45 1795 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 360 0 0 0 {name=R2 w=0.5u l=4u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 360 -30 0 0 {name=l45 sig_type=std_logic lab=p3d_b_d0}
C {lab_pin.sym} 360 30 0 0 {name=l46 sig_type=std_logic lab=p3d_b_d1}
T {p3 to p1 delay, 0.5 by 4u rppd into the MIM below} 405 35 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 360 160 0 0 {name=C2 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 360 130 0 0 {name=l47 sig_type=std_logic lab=p3d_b_d1}
C {lab_pin.sym} 360 190 0 0 {name=l48 sig_type=std_logic lab=vss}
T {p3 to p1 delay MIM, 5u square} 405 195 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 320 0 0 {name=MN6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 290 0 0 {name=l49 sig_type=std_logic lab=p3d_b}
C {lab_pin.sym} 340 320 0 0 {name=l50 sig_type=std_logic lab=p3d_b_d1}
C {lab_pin.sym} 380 350 0 0 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 320 0 0 {name=l52 sig_type=std_logic lab=vss}
T {p3 to p1 delay output} 405 355 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 480 0 0 {name=MP6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 510 0 0 {name=l53 sig_type=std_logic lab=p3d_b}
C {lab_pin.sym} 340 480 0 0 {name=l54 sig_type=std_logic lab=p3d_b_d1}
C {lab_pin.sym} 380 450 0 0 {name=l55 sig_type=std_logic lab=vdds}
C {lab_pin.sym} 380 480 0 0 {name=l56 sig_type=std_logic lab=vdds}
T {p3 to p1 delay output} 405 515 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 640 0 0 {name=MN7 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 610 0 0 {name=l57 sig_type=std_logic lab=p1_x}
C {lab_pin.sym} 340 640 0 0 {name=l58 sig_type=std_logic lab=ckd}
C {lab_pin.sym} 380 670 0 0 {name=l59 sig_type=std_logic lab=p1_x_n0}
C {lab_pin.sym} 380 640 0 0 {name=l60 sig_type=std_logic lab=vss}
T {p1 gate} 405 675 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 800 0 0 {name=MN8 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 770 0 0 {name=l61 sig_type=std_logic lab=p1_x_n0}
C {lab_pin.sym} 340 800 0 0 {name=l62 sig_type=std_logic lab=p3d_b}
C {lab_pin.sym} 380 830 0 0 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 800 0 0 {name=l64 sig_type=std_logic lab=vss}
T {p1 gate} 405 835 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 960 0 0 {name=MP7 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 990 0 0 {name=l65 sig_type=std_logic lab=p1_x}
C {lab_pin.sym} 340 960 0 0 {name=l66 sig_type=std_logic lab=ckd}
C {lab_pin.sym} 380 930 0 0 {name=l67 sig_type=std_logic lab=vdds}
C {lab_pin.sym} 380 960 0 0 {name=l68 sig_type=std_logic lab=vdds}
T {p1 gate} 405 995 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 1120 0 0 {name=MP8 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1150 0 0 {name=l69 sig_type=std_logic lab=p1_x}
C {lab_pin.sym} 340 1120 0 0 {name=l70 sig_type=std_logic lab=p3d_b}
C {lab_pin.sym} 380 1090 0 0 {name=l71 sig_type=std_logic lab=vdds}
C {lab_pin.sym} 380 1120 0 0 {name=l72 sig_type=std_logic lab=vdds}
T {p1 gate} 405 1155 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1280 0 0 {name=MN9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1250 0 0 {name=l73 sig_type=std_logic lab=p1}
C {lab_pin.sym} 340 1280 0 0 {name=l74 sig_type=std_logic lab=p1_x}
C {lab_pin.sym} 380 1310 0 0 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 1280 0 0 {name=l76 sig_type=std_logic lab=vss}
T {phase driver, about 30 fF of load} 405 1315 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 1440 0 0 {name=MP9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1470 0 0 {name=l77 sig_type=std_logic lab=p1}
C {lab_pin.sym} 340 1440 0 0 {name=l78 sig_type=std_logic lab=p1_x}
C {lab_pin.sym} 380 1410 0 0 {name=l79 sig_type=std_logic lab=vdds}
C {lab_pin.sym} 380 1440 0 0 {name=l80 sig_type=std_logic lab=vdds}
T {phase driver, about 30 fF of load} 405 1475 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1600 0 0 {name=MN10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1570 0 0 {name=l81 sig_type=std_logic lab=p1_b}
C {lab_pin.sym} 340 1600 0 0 {name=l82 sig_type=std_logic lab=p1}
C {lab_pin.sym} 380 1630 0 0 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 1600 0 0 {name=l84 sig_type=std_logic lab=vss}
T {phase driver} 405 1635 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 1760 0 0 {name=MP10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1790 0 0 {name=l85 sig_type=std_logic lab=p1_b}
C {lab_pin.sym} 340 1760 0 0 {name=l86 sig_type=std_logic lab=p1}
C {lab_pin.sym} 380 1730 0 0 {name=l87 sig_type=std_logic lab=vdds}
C {lab_pin.sym} 380 1760 0 0 {name=l88 sig_type=std_logic lab=vdds}
T {phase driver} 405 1795 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 0 0 0 {name=MN11 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 0 {name=l89 sig_type=std_logic lab=p1e_x}
C {lab_pin.sym} 700 0 0 0 {name=l90 sig_type=std_logic lab=ck}
C {lab_pin.sym} 740 30 0 0 {name=l91 sig_type=std_logic lab=p1e_x_n0}
C {lab_pin.sym} 740 0 0 0 {name=l92 sig_type=std_logic lab=vss}
T {p1e gate} 765 35 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 160 0 0 {name=MN12 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 130 0 0 {name=l93 sig_type=std_logic lab=p1e_x_n0}
C {lab_pin.sym} 700 160 0 0 {name=l94 sig_type=std_logic lab=p1}
C {lab_pin.sym} 740 190 0 0 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 160 0 0 {name=l96 sig_type=std_logic lab=vss}
T {p1e gate} 765 195 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 320 0 0 {name=MP11 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 350 0 0 {name=l97 sig_type=std_logic lab=p1e_x}
C {lab_pin.sym} 700 320 0 0 {name=l98 sig_type=std_logic lab=ck}
C {lab_pin.sym} 740 290 0 0 {name=l99 sig_type=std_logic lab=vdds}
C {lab_pin.sym} 740 320 0 0 {name=l100 sig_type=std_logic lab=vdds}
T {p1e gate} 765 355 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 480 0 0 {name=MP12 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 510 0 0 {name=l101 sig_type=std_logic lab=p1e_x}
C {lab_pin.sym} 700 480 0 0 {name=l102 sig_type=std_logic lab=p1}
C {lab_pin.sym} 740 450 0 0 {name=l103 sig_type=std_logic lab=vdds}
C {lab_pin.sym} 740 480 0 0 {name=l104 sig_type=std_logic lab=vdds}
T {p1e gate} 765 515 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 640 0 0 {name=MN13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 610 0 0 {name=l105 sig_type=std_logic lab=p1e}
C {lab_pin.sym} 700 640 0 0 {name=l106 sig_type=std_logic lab=p1e_x}
C {lab_pin.sym} 740 670 0 0 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 640 0 0 {name=l108 sig_type=std_logic lab=vss}
T {phase driver} 765 675 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 800 0 0 {name=MP13 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 830 0 0 {name=l109 sig_type=std_logic lab=p1e}
C {lab_pin.sym} 700 800 0 0 {name=l110 sig_type=std_logic lab=p1e_x}
C {lab_pin.sym} 740 770 0 0 {name=l111 sig_type=std_logic lab=vdds}
C {lab_pin.sym} 740 800 0 0 {name=l112 sig_type=std_logic lab=vdds}
T {phase driver} 765 835 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 960 0 0 {name=MN14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 930 0 0 {name=l113 sig_type=std_logic lab=p1e_b}
C {lab_pin.sym} 700 960 0 0 {name=l114 sig_type=std_logic lab=p1e}
C {lab_pin.sym} 740 990 0 0 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 960 0 0 {name=l116 sig_type=std_logic lab=vss}
T {phase driver} 765 995 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1120 0 0 {name=MP14 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1150 0 0 {name=l117 sig_type=std_logic lab=p1e_b}
C {lab_pin.sym} 700 1120 0 0 {name=l118 sig_type=std_logic lab=p1e}
C {lab_pin.sym} 740 1090 0 0 {name=l119 sig_type=std_logic lab=vdds}
C {lab_pin.sym} 740 1120 0 0 {name=l120 sig_type=std_logic lab=vdds}
T {phase driver} 765 1155 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1280 0 0 {name=MN15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1250 0 0 {name=l121 sig_type=std_logic lab=p1d_b_d0}
C {lab_pin.sym} 700 1280 0 0 {name=l122 sig_type=std_logic lab=p1_b}
C {lab_pin.sym} 740 1310 0 0 {name=l123 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 1280 0 0 {name=l124 sig_type=std_logic lab=vss}
T {p1 to p2 delay driver, stiff so that the rppd sets the delay} 765 1315 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1440 0 0 {name=MP15 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1470 0 0 {name=l125 sig_type=std_logic lab=p1d_b_d0}
C {lab_pin.sym} 700 1440 0 0 {name=l126 sig_type=std_logic lab=p1_b}
C {lab_pin.sym} 740 1410 0 0 {name=l127 sig_type=std_logic lab=vdds}
C {lab_pin.sym} 740 1440 0 0 {name=l128 sig_type=std_logic lab=vdds}
T {p1 to p2 delay driver, stiff so that the rppd sets the delay} 765 1475 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 720 1600 0 0 {name=R3 w=0.5u l=2u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 720 1570 0 0 {name=l129 sig_type=std_logic lab=p1d_b_d0}
C {lab_pin.sym} 720 1630 0 0 {name=l130 sig_type=std_logic lab=p1d_b_d1}
T {p1 to p2 delay, 0.5 by 2u rppd into the MIM below} 765 1635 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 720 1760 0 0 {name=C3 model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
C {lab_pin.sym} 720 1730 0 0 {name=l131 sig_type=std_logic lab=p1d_b_d1}
C {lab_pin.sym} 720 1790 0 0 {name=l132 sig_type=std_logic lab=vss}
T {p1 to p2 delay MIM, 4u square} 765 1795 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 0 0 0 {name=MN16 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 0 {name=l133 sig_type=std_logic lab=p1d_b}
C {lab_pin.sym} 1060 0 0 0 {name=l134 sig_type=std_logic lab=p1d_b_d1}
C {lab_pin.sym} 1100 30 0 0 {name=l135 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 0 0 0 {name=l136 sig_type=std_logic lab=vss}
T {p1 to p2 delay output} 1125 35 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 160 0 0 {name=MP16 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 190 0 0 {name=l137 sig_type=std_logic lab=p1d_b}
C {lab_pin.sym} 1060 160 0 0 {name=l138 sig_type=std_logic lab=p1d_b_d1}
C {lab_pin.sym} 1100 130 0 0 {name=l139 sig_type=std_logic lab=vdds}
C {lab_pin.sym} 1100 160 0 0 {name=l140 sig_type=std_logic lab=vdds}
T {p1 to p2 delay output} 1125 195 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 320 0 0 {name=MN17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 290 0 0 {name=l141 sig_type=std_logic lab=timer_d0}
C {lab_pin.sym} 1060 320 0 0 {name=l142 sig_type=std_logic lab=ck_b}
C {lab_pin.sym} 1100 350 0 0 {name=l143 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 320 0 0 {name=l144 sig_type=std_logic lab=vss}
T {timer driver, well below the rppd in resistance} 1125 355 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 480 0 0 {name=MP17 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 510 0 0 {name=l145 sig_type=std_logic lab=timer_d0}
C {lab_pin.sym} 1060 480 0 0 {name=l146 sig_type=std_logic lab=ck_b}
C {lab_pin.sym} 1100 450 0 0 {name=l147 sig_type=std_logic lab=vdds}
C {lab_pin.sym} 1100 480 0 0 {name=l148 sig_type=std_logic lab=vdds}
T {timer driver, well below the rppd in resistance} 1125 515 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 1080 640 0 0 {name=R4 w=0.5u l=20u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1080 610 0 0 {name=l149 sig_type=std_logic lab=timer_d0}
C {lab_pin.sym} 1080 670 0 0 {name=l150 sig_type=std_logic lab=timer}
T {p2 timer: about 10 kohm, sets p2 near 2.4 ns} 1125 675 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 1080 800 0 0 {name=C4 model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
C {lab_pin.sym} 1080 770 0 0 {name=l151 sig_type=std_logic lab=timer}
C {lab_pin.sym} 1080 830 0 0 {name=l152 sig_type=std_logic lab=vss}
T {p2 timer MIM, about 220 fF} 1125 835 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 960 0 0 {name=MN18 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 930 0 0 {name=l153 sig_type=std_logic lab=done}
C {lab_pin.sym} 1060 960 0 0 {name=l154 sig_type=std_logic lab=timer}
C {lab_pin.sym} 1100 990 0 0 {name=l155 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 960 0 0 {name=l156 sig_type=std_logic lab=vss}
T {timer threshold near the NMOS threshold, which offsets the RC spread over corners} 1125 995 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 1120 0 0 {name=MP18 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 1150 0 0 {name=l157 sig_type=std_logic lab=done}
C {lab_pin.sym} 1060 1120 0 0 {name=l158 sig_type=std_logic lab=timer}
C {lab_pin.sym} 1100 1090 0 0 {name=l159 sig_type=std_logic lab=vdds}
C {lab_pin.sym} 1100 1120 0 0 {name=l160 sig_type=std_logic lab=vdds}
T {weak pull-up of the timer threshold} 1125 1155 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 1280 0 0 {name=MN19 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 1250 0 0 {name=l161 sig_type=std_logic lab=done_b}
C {lab_pin.sym} 1060 1280 0 0 {name=l162 sig_type=std_logic lab=done}
C {lab_pin.sym} 1100 1310 0 0 {name=l163 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 1280 0 0 {name=l164 sig_type=std_logic lab=vss}
T {timer output} 1125 1315 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 1440 0 0 {name=MP19 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 1470 0 0 {name=l165 sig_type=std_logic lab=done_b}
C {lab_pin.sym} 1060 1440 0 0 {name=l166 sig_type=std_logic lab=done}
C {lab_pin.sym} 1100 1410 0 0 {name=l167 sig_type=std_logic lab=vdds}
C {lab_pin.sym} 1100 1440 0 0 {name=l168 sig_type=std_logic lab=vdds}
T {timer output} 1125 1475 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 1600 0 0 {name=MN20 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 1570 0 0 {name=l169 sig_type=std_logic lab=p2_x}
C {lab_pin.sym} 1060 1600 0 0 {name=l170 sig_type=std_logic lab=ck_b}
C {lab_pin.sym} 1100 1630 0 0 {name=l171 sig_type=std_logic lab=p2_x_n0}
C {lab_pin.sym} 1100 1600 0 0 {name=l172 sig_type=std_logic lab=vss}
T {p2 gate} 1125 1635 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 1760 0 0 {name=MN21 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 1730 0 0 {name=l173 sig_type=std_logic lab=p2_x_n0}
C {lab_pin.sym} 1060 1760 0 0 {name=l174 sig_type=std_logic lab=p1d_b}
C {lab_pin.sym} 1100 1790 0 0 {name=l175 sig_type=std_logic lab=p2_x_n1}
C {lab_pin.sym} 1100 1760 0 0 {name=l176 sig_type=std_logic lab=vss}
T {p2 gate} 1125 1795 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 0 0 0 {name=MN22 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 0 {name=l177 sig_type=std_logic lab=p2_x_n1}
C {lab_pin.sym} 1420 0 0 0 {name=l178 sig_type=std_logic lab=done_b}
C {lab_pin.sym} 1460 30 0 0 {name=l179 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 0 0 0 {name=l180 sig_type=std_logic lab=vss}
T {p2 gate} 1485 35 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 160 0 0 {name=MP20 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 190 0 0 {name=l181 sig_type=std_logic lab=p2_x}
C {lab_pin.sym} 1420 160 0 0 {name=l182 sig_type=std_logic lab=ck_b}
C {lab_pin.sym} 1460 130 0 0 {name=l183 sig_type=std_logic lab=vdds}
C {lab_pin.sym} 1460 160 0 0 {name=l184 sig_type=std_logic lab=vdds}
T {p2 gate} 1485 195 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 320 0 0 {name=MP21 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 350 0 0 {name=l185 sig_type=std_logic lab=p2_x}
C {lab_pin.sym} 1420 320 0 0 {name=l186 sig_type=std_logic lab=p1d_b}
C {lab_pin.sym} 1460 290 0 0 {name=l187 sig_type=std_logic lab=vdds}
C {lab_pin.sym} 1460 320 0 0 {name=l188 sig_type=std_logic lab=vdds}
T {p2 gate} 1485 355 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 480 0 0 {name=MP22 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 510 0 0 {name=l189 sig_type=std_logic lab=p2_x}
C {lab_pin.sym} 1420 480 0 0 {name=l190 sig_type=std_logic lab=done_b}
C {lab_pin.sym} 1460 450 0 0 {name=l191 sig_type=std_logic lab=vdds}
C {lab_pin.sym} 1460 480 0 0 {name=l192 sig_type=std_logic lab=vdds}
T {p2 gate} 1485 515 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 640 0 0 {name=MN23 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 610 0 0 {name=l193 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1420 640 0 0 {name=l194 sig_type=std_logic lab=p2_x}
C {lab_pin.sym} 1460 670 0 0 {name=l195 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 640 0 0 {name=l196 sig_type=std_logic lab=vss}
T {phase driver} 1485 675 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 800 0 0 {name=MP23 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 830 0 0 {name=l197 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1420 800 0 0 {name=l198 sig_type=std_logic lab=p2_x}
C {lab_pin.sym} 1460 770 0 0 {name=l199 sig_type=std_logic lab=vdds}
C {lab_pin.sym} 1460 800 0 0 {name=l200 sig_type=std_logic lab=vdds}
T {phase driver} 1485 835 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 960 0 0 {name=MN24 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 930 0 0 {name=l201 sig_type=std_logic lab=p2_b}
C {lab_pin.sym} 1420 960 0 0 {name=l202 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1460 990 0 0 {name=l203 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 960 0 0 {name=l204 sig_type=std_logic lab=vss}
T {phase driver} 1485 995 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 1120 0 0 {name=MP24 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 1150 0 0 {name=l205 sig_type=std_logic lab=p2_b}
C {lab_pin.sym} 1420 1120 0 0 {name=l206 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1460 1090 0 0 {name=l207 sig_type=std_logic lab=vdds}
C {lab_pin.sym} 1460 1120 0 0 {name=l208 sig_type=std_logic lab=vdds}
T {phase driver} 1485 1155 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1280 0 0 {name=MN25 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 1250 0 0 {name=l209 sig_type=std_logic lab=p2d_b_d0}
C {lab_pin.sym} 1420 1280 0 0 {name=l210 sig_type=std_logic lab=p2_b}
C {lab_pin.sym} 1460 1310 0 0 {name=l211 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 1280 0 0 {name=l212 sig_type=std_logic lab=vss}
T {p2 to p3 delay driver, stiff so that the rppd sets the delay} 1485 1315 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 1440 0 0 {name=MP25 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 1470 0 0 {name=l213 sig_type=std_logic lab=p2d_b_d0}
C {lab_pin.sym} 1420 1440 0 0 {name=l214 sig_type=std_logic lab=p2_b}
C {lab_pin.sym} 1460 1410 0 0 {name=l215 sig_type=std_logic lab=vdds}
C {lab_pin.sym} 1460 1440 0 0 {name=l216 sig_type=std_logic lab=vdds}
T {p2 to p3 delay driver, stiff so that the rppd sets the delay} 1485 1475 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 1440 1600 0 0 {name=R5 w=0.5u l=2u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1440 1570 0 0 {name=l217 sig_type=std_logic lab=p2d_b_d0}
C {lab_pin.sym} 1440 1630 0 0 {name=l218 sig_type=std_logic lab=p2d_b_d1}
T {p2 to p3 delay, 0.5 by 2u rppd into the MIM below} 1485 1635 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 1440 1760 0 0 {name=C5 model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
C {lab_pin.sym} 1440 1730 0 0 {name=l219 sig_type=std_logic lab=p2d_b_d1}
C {lab_pin.sym} 1440 1790 0 0 {name=l220 sig_type=std_logic lab=vss}
T {p2 to p3 delay MIM, 4u square} 1485 1795 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MN26 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l221 sig_type=std_logic lab=p2d_b}
C {lab_pin.sym} 1780 0 0 0 {name=l222 sig_type=std_logic lab=p2d_b_d1}
C {lab_pin.sym} 1820 30 0 0 {name=l223 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 0 0 0 {name=l224 sig_type=std_logic lab=vss}
T {p2 to p3 delay output} 1845 35 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 160 0 0 {name=MP26 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 190 0 0 {name=l225 sig_type=std_logic lab=p2d_b}
C {lab_pin.sym} 1780 160 0 0 {name=l226 sig_type=std_logic lab=p2d_b_d1}
C {lab_pin.sym} 1820 130 0 0 {name=l227 sig_type=std_logic lab=vdds}
C {lab_pin.sym} 1820 160 0 0 {name=l228 sig_type=std_logic lab=vdds}
T {p2 to p3 delay output} 1845 195 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 320 0 0 {name=MN27 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 290 0 0 {name=l229 sig_type=std_logic lab=p3_x}
C {lab_pin.sym} 1780 320 0 0 {name=l230 sig_type=std_logic lab=ck_b}
C {lab_pin.sym} 1820 350 0 0 {name=l231 sig_type=std_logic lab=p3_x_n0}
C {lab_pin.sym} 1820 320 0 0 {name=l232 sig_type=std_logic lab=vss}
T {p3 gate} 1845 355 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 480 0 0 {name=MN28 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 450 0 0 {name=l233 sig_type=std_logic lab=p3_x_n0}
C {lab_pin.sym} 1780 480 0 0 {name=l234 sig_type=std_logic lab=done}
C {lab_pin.sym} 1820 510 0 0 {name=l235 sig_type=std_logic lab=p3_x_n1}
C {lab_pin.sym} 1820 480 0 0 {name=l236 sig_type=std_logic lab=vss}
T {p3 gate} 1845 515 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 640 0 0 {name=MN29 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 610 0 0 {name=l237 sig_type=std_logic lab=p3_x_n1}
C {lab_pin.sym} 1780 640 0 0 {name=l238 sig_type=std_logic lab=p2d_b}
C {lab_pin.sym} 1820 670 0 0 {name=l239 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 640 0 0 {name=l240 sig_type=std_logic lab=vss}
T {p3 gate} 1845 675 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 800 0 0 {name=MP27 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 830 0 0 {name=l241 sig_type=std_logic lab=p3_x}
C {lab_pin.sym} 1780 800 0 0 {name=l242 sig_type=std_logic lab=ck_b}
C {lab_pin.sym} 1820 770 0 0 {name=l243 sig_type=std_logic lab=vdds}
C {lab_pin.sym} 1820 800 0 0 {name=l244 sig_type=std_logic lab=vdds}
T {p3 gate} 1845 835 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 960 0 0 {name=MP28 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 990 0 0 {name=l245 sig_type=std_logic lab=p3_x}
C {lab_pin.sym} 1780 960 0 0 {name=l246 sig_type=std_logic lab=done}
C {lab_pin.sym} 1820 930 0 0 {name=l247 sig_type=std_logic lab=vdds}
C {lab_pin.sym} 1820 960 0 0 {name=l248 sig_type=std_logic lab=vdds}
T {p3 gate} 1845 995 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1120 0 0 {name=MP29 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1150 0 0 {name=l249 sig_type=std_logic lab=p3_x}
C {lab_pin.sym} 1780 1120 0 0 {name=l250 sig_type=std_logic lab=p2d_b}
C {lab_pin.sym} 1820 1090 0 0 {name=l251 sig_type=std_logic lab=vdds}
C {lab_pin.sym} 1820 1120 0 0 {name=l252 sig_type=std_logic lab=vdds}
T {p3 gate} 1845 1155 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1280 0 0 {name=MN30 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1250 0 0 {name=l253 sig_type=std_logic lab=p3}
C {lab_pin.sym} 1780 1280 0 0 {name=l254 sig_type=std_logic lab=p3_x}
C {lab_pin.sym} 1820 1310 0 0 {name=l255 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 1280 0 0 {name=l256 sig_type=std_logic lab=vss}
T {phase driver} 1845 1315 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1440 0 0 {name=MP30 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1470 0 0 {name=l257 sig_type=std_logic lab=p3}
C {lab_pin.sym} 1780 1440 0 0 {name=l258 sig_type=std_logic lab=p3_x}
C {lab_pin.sym} 1820 1410 0 0 {name=l259 sig_type=std_logic lab=vdds}
C {lab_pin.sym} 1820 1440 0 0 {name=l260 sig_type=std_logic lab=vdds}
T {phase driver} 1845 1475 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1600 0 0 {name=MN31 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1570 0 0 {name=l261 sig_type=std_logic lab=p3_b}
C {lab_pin.sym} 1780 1600 0 0 {name=l262 sig_type=std_logic lab=p3}
C {lab_pin.sym} 1820 1630 0 0 {name=l263 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 1600 0 0 {name=l264 sig_type=std_logic lab=vss}
T {phase driver} 1845 1635 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1760 0 0 {name=MP31 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1790 0 0 {name=l265 sig_type=std_logic lab=p3_b}
C {lab_pin.sym} 1780 1760 0 0 {name=l266 sig_type=std_logic lab=p3}
C {lab_pin.sym} 1820 1730 0 0 {name=l267 sig_type=std_logic lab=vdds}
C {lab_pin.sym} 1820 1760 0 0 {name=l268 sig_type=std_logic lab=vdds}
T {phase driver} 1845 1795 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cpara.sym} 2160 0 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2160 -30 0 0 {name=l269 sig_type=std_logic lab=p1}
C {lab_pin.sym} 2160 30 0 0 {name=l270 sig_type=std_logic lab=vss}
T {estimated wire load} 2205 35 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cpara.sym} 2160 160 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2160 130 0 0 {name=l271 sig_type=std_logic lab=p1_b}
C {lab_pin.sym} 2160 190 0 0 {name=l272 sig_type=std_logic lab=vss}
T {estimated wire load} 2205 195 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cpara.sym} 2160 320 0 0 {name=CW3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2160 290 0 0 {name=l273 sig_type=std_logic lab=p1e}
C {lab_pin.sym} 2160 350 0 0 {name=l274 sig_type=std_logic lab=vss}
T {estimated wire load} 2205 355 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cpara.sym} 2160 480 0 0 {name=CW4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2160 450 0 0 {name=l275 sig_type=std_logic lab=p1e_b}
C {lab_pin.sym} 2160 510 0 0 {name=l276 sig_type=std_logic lab=vss}
T {estimated wire load} 2205 515 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cpara.sym} 2160 640 0 0 {name=CW5 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2160 610 0 0 {name=l277 sig_type=std_logic lab=p2}
C {lab_pin.sym} 2160 670 0 0 {name=l278 sig_type=std_logic lab=vss}
T {estimated wire load} 2205 675 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cpara.sym} 2160 800 0 0 {name=CW6 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2160 770 0 0 {name=l279 sig_type=std_logic lab=p2_b}
C {lab_pin.sym} 2160 830 0 0 {name=l280 sig_type=std_logic lab=vss}
T {estimated wire load} 2205 835 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cpara.sym} 2160 960 0 0 {name=CW7 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2160 930 0 0 {name=l281 sig_type=std_logic lab=p3}
C {lab_pin.sym} 2160 990 0 0 {name=l282 sig_type=std_logic lab=vss}
T {estimated wire load} 2205 995 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cpara.sym} 2160 1120 0 0 {name=CW8 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2160 1090 0 0 {name=l283 sig_type=std_logic lab=p3_b}
C {lab_pin.sym} 2160 1150 0 0 {name=l284 sig_type=std_logic lab=vss}
T {estimated wire load} 2205 1155 0 0 0.2 0.2 {layer=8}
