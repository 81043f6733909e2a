v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {dac_clockgen: p1, p1e, p2 and p3 with complements, every one timed from the clk rise, on vdds} 0 -320 0 0 0.3 0.3 {}
T {p1, p2 and p3 end on rsil and MIM timers. p2 and p3 are held by latches set as the phase before them ends, so the clk fall does not touch them.} 0 -280 0 0 0.3 0.3 {}
T {Each timer node discharges through an rsil into a MIM. The rsil's positive temperature coefficient offsets the MIM's spread over the corners.} 0 -240 0 0 0.3 0.3 {}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNck0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=ck_b}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {input buffer} 45 35 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 160 0 0 {name=MPck0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 0 {name=l5 sig_type=std_logic lab=ck_b}
C {lab_pin.sym} -20 160 0 0 {name=l6 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 130 0 0 {name=l7 sig_type=std_logic lab=vdds}
C {lab_pin.sym} 20 160 0 0 {name=l8 sig_type=std_logic lab=vdds}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 320 0 0 {name=MNck1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l9 sig_type=std_logic lab=ck}
C {lab_pin.sym} -20 320 0 0 {name=l10 sig_type=std_logic lab=ck_b}
C {lab_pin.sym} 20 350 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 320 0 0 {name=l12 sig_type=std_logic lab=vss}
T {input buffer, drives the p1 timer} 45 355 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 480 0 0 {name=MPck1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 510 0 0 {name=l13 sig_type=std_logic lab=ck}
C {lab_pin.sym} -20 480 0 0 {name=l14 sig_type=std_logic lab=ck_b}
C {lab_pin.sym} 20 450 0 0 {name=l15 sig_type=std_logic lab=vdds}
C {lab_pin.sym} 20 480 0 0 {name=l16 sig_type=std_logic lab=vdds}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 640 0 0 {name=MPt1_pre l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 0 {name=l17 sig_type=std_logic lab=t1_r}
C {lab_pin.sym} -20 640 0 0 {name=l18 sig_type=std_logic lab=ck}
C {lab_pin.sym} 20 610 0 0 {name=l19 sig_type=std_logic lab=vdds}
C {lab_pin.sym} 20 640 0 0 {name=l20 sig_type=std_logic lab=vdds}
T {p1 timer, about 16 ns: precharged high while its start is low} 45 675 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MNt1_dis l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l21 sig_type=std_logic lab=t1_r_s}
C {lab_pin.sym} -20 800 0 0 {name=l22 sig_type=std_logic lab=ck}
C {lab_pin.sym} 20 830 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 800 0 0 {name=l24 sig_type=std_logic lab=vss}
T {discharge switch, wide so that the rsil sets the time} 45 835 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rsil.sym} 0 960 0 0 {name=Rt1 w=0.5u l=1894u model=rsil body=vss b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 0 930 0 0 {name=l25 sig_type=std_logic lab=t1_r}
C {lab_pin.sym} 0 990 0 0 {name=l26 sig_type=std_logic lab=t1_r_s}
T {p1 timer, about 16 ns: rsil 0.5 by 1894u} 45 995 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 0 1120 0 0 {name=Ct1 model=cap_cmim w=21.08u l=21.08u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1090 0 0 {name=l27 sig_type=std_logic lab=t1_r}
C {lab_pin.sym} 0 1150 0 0 {name=l28 sig_type=std_logic lab=vss}
T {p1 timer, about 16 ns: MIM 21.08u square} 45 1155 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1280 0 0 {name=MNt1_det l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1250 0 0 {name=l29 sig_type=std_logic lab=t1_q}
C {lab_pin.sym} -20 1280 0 0 {name=l30 sig_type=std_logic lab=t1_r}
C {lab_pin.sym} 20 1310 0 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1280 0 0 {name=l32 sig_type=std_logic lab=vss}
T {detector; 1 to 0.8 um keeps its threshold the same share of vdds at every corner} 45 1315 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1440 0 0 {name=MPt1_det l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 0 {name=l33 sig_type=std_logic lab=t1_q}
C {lab_pin.sym} -20 1440 0 0 {name=l34 sig_type=std_logic lab=t1_r}
C {lab_pin.sym} 20 1410 0 0 {name=l35 sig_type=std_logic lab=vdds}
C {lab_pin.sym} 20 1440 0 0 {name=l36 sig_type=std_logic lab=vdds}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=MNt1_b l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 0 {name=l37 sig_type=std_logic lab=x1_b}
C {lab_pin.sym} -20 1600 0 0 {name=l38 sig_type=std_logic lab=t1_q}
C {lab_pin.sym} 20 1630 0 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1600 0 0 {name=l40 sig_type=std_logic lab=vss}
T {the detector sees only this gate: the timer node crosses its threshold slowly} 45 1635 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1760 0 0 {name=MPt1_b l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1790 0 0 {name=l41 sig_type=std_logic lab=x1_b}
C {lab_pin.sym} -20 1760 0 0 {name=l42 sig_type=std_logic lab=t1_q}
C {lab_pin.sym} 20 1730 0 0 {name=l43 sig_type=std_logic lab=vdds}
C {lab_pin.sym} 20 1760 0 0 {name=l44 sig_type=std_logic lab=vdds}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 0 0 0 {name=MNt1_f l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -30 0 0 {name=l45 sig_type=std_logic lab=x1}
C {lab_pin.sym} 340 0 0 0 {name=l46 sig_type=std_logic lab=x1_b}
C {lab_pin.sym} 380 30 0 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 0 0 0 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 160 0 0 {name=MPt1_f l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 190 0 0 {name=l49 sig_type=std_logic lab=x1}
C {lab_pin.sym} 340 160 0 0 {name=l50 sig_type=std_logic lab=x1_b}
C {lab_pin.sym} 380 130 0 0 {name=l51 sig_type=std_logic lab=vdds}
C {lab_pin.sym} 380 160 0 0 {name=l52 sig_type=std_logic lab=vdds}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 320 0 0 {name=MNp1e_0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 290 0 0 {name=l53 sig_type=std_logic lab=p1e_b}
C {lab_pin.sym} 340 320 0 0 {name=l54 sig_type=std_logic lab=ck}
C {lab_pin.sym} 380 350 0 0 {name=l55 sig_type=std_logic lab=p1e_b_n0}
C {lab_pin.sym} 380 320 0 0 {name=l56 sig_type=std_logic lab=vss}
T {p1e from the clk rise until the p1 timer fires} 405 355 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 480 0 0 {name=MNp1e_1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 450 0 0 {name=l57 sig_type=std_logic lab=p1e_b_n0}
C {lab_pin.sym} 340 480 0 0 {name=l58 sig_type=std_logic lab=x1_b}
C {lab_pin.sym} 380 510 0 0 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 480 0 0 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 640 0 0 {name=MPp1e_0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 670 0 0 {name=l61 sig_type=std_logic lab=p1e_b}
C {lab_pin.sym} 340 640 0 0 {name=l62 sig_type=std_logic lab=ck}
C {lab_pin.sym} 380 610 0 0 {name=l63 sig_type=std_logic lab=vdds}
C {lab_pin.sym} 380 640 0 0 {name=l64 sig_type=std_logic lab=vdds}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 800 0 0 {name=MPp1e_1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 830 0 0 {name=l65 sig_type=std_logic lab=p1e_b}
C {lab_pin.sym} 340 800 0 0 {name=l66 sig_type=std_logic lab=x1_b}
C {lab_pin.sym} 380 770 0 0 {name=l67 sig_type=std_logic lab=vdds}
C {lab_pin.sym} 380 800 0 0 {name=l68 sig_type=std_logic lab=vdds}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 960 0 0 {name=MNp1eo l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 930 0 0 {name=l69 sig_type=std_logic lab=p1e}
C {lab_pin.sym} 340 960 0 0 {name=l70 sig_type=std_logic lab=p1e_b}
C {lab_pin.sym} 380 990 0 0 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 960 0 0 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 1120 0 0 {name=MPp1eo l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1150 0 0 {name=l73 sig_type=std_logic lab=p1e}
C {lab_pin.sym} 340 1120 0 0 {name=l74 sig_type=std_logic lab=p1e_b}
C {lab_pin.sym} 380 1090 0 0 {name=l75 sig_type=std_logic lab=vdds}
C {lab_pin.sym} 380 1120 0 0 {name=l76 sig_type=std_logic lab=vdds}
C {sg13g2_pr/rppd.sym} 360 1280 0 0 {name=Rlead w=0.5u l=6u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 360 1250 0 0 {name=l77 sig_type=std_logic lab=x1_b}
C {lab_pin.sym} 360 1310 0 0 {name=l78 sig_type=std_logic lab=x1d_b}
T {p1 ends after p1e: an RC lead, which moves less over the corners than gates, rppd 0.5 by 6u} 405 1315 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 360 1440 0 0 {name=Clead model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 360 1410 0 0 {name=l79 sig_type=std_logic lab=x1d_b}
C {lab_pin.sym} 360 1470 0 0 {name=l80 sig_type=std_logic lab=vss}
T {p1e lead, MIM 8u square} 405 1475 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1600 0 0 {name=MNp1_0 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1570 0 0 {name=l81 sig_type=std_logic lab=p1_b}
C {lab_pin.sym} 340 1600 0 0 {name=l82 sig_type=std_logic lab=ck}
C {lab_pin.sym} 380 1630 0 0 {name=l83 sig_type=std_logic lab=p1_b_n0}
C {lab_pin.sym} 380 1600 0 0 {name=l84 sig_type=std_logic lab=vss}
T {p3 low is a guard, p3 ends long before the next clk rise} 405 1635 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1760 0 0 {name=MNp1_1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1730 0 0 {name=l85 sig_type=std_logic lab=p1_b_n0}
C {lab_pin.sym} 340 1760 0 0 {name=l86 sig_type=std_logic lab=x1d_b}
C {lab_pin.sym} 380 1790 0 0 {name=l87 sig_type=std_logic lab=p1_b_n1}
C {lab_pin.sym} 380 1760 0 0 {name=l88 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 0 0 0 {name=MNp1_2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 0 {name=l89 sig_type=std_logic lab=p1_b_n1}
C {lab_pin.sym} 700 0 0 0 {name=l90 sig_type=std_logic lab=p3_b}
C {lab_pin.sym} 740 30 0 0 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 0 0 0 {name=l92 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 160 0 0 {name=MPp1_0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 190 0 0 {name=l93 sig_type=std_logic lab=p1_b}
C {lab_pin.sym} 700 160 0 0 {name=l94 sig_type=std_logic lab=ck}
C {lab_pin.sym} 740 130 0 0 {name=l95 sig_type=std_logic lab=vdds}
C {lab_pin.sym} 740 160 0 0 {name=l96 sig_type=std_logic lab=vdds}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 320 0 0 {name=MPp1_1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 350 0 0 {name=l97 sig_type=std_logic lab=p1_b}
C {lab_pin.sym} 700 320 0 0 {name=l98 sig_type=std_logic lab=x1d_b}
C {lab_pin.sym} 740 290 0 0 {name=l99 sig_type=std_logic lab=vdds}
C {lab_pin.sym} 740 320 0 0 {name=l100 sig_type=std_logic lab=vdds}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 480 0 0 {name=MPp1_2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 510 0 0 {name=l101 sig_type=std_logic lab=p1_b}
C {lab_pin.sym} 700 480 0 0 {name=l102 sig_type=std_logic lab=p3_b}
C {lab_pin.sym} 740 450 0 0 {name=l103 sig_type=std_logic lab=vdds}
C {lab_pin.sym} 740 480 0 0 {name=l104 sig_type=std_logic lab=vdds}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 640 0 0 {name=MNp1o l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 610 0 0 {name=l105 sig_type=std_logic lab=p1}
C {lab_pin.sym} 700 640 0 0 {name=l106 sig_type=std_logic lab=p1_b}
C {lab_pin.sym} 740 670 0 0 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 640 0 0 {name=l108 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 800 0 0 {name=MPp1o l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 830 0 0 {name=l109 sig_type=std_logic lab=p1}
C {lab_pin.sym} 700 800 0 0 {name=l110 sig_type=std_logic lab=p1_b}
C {lab_pin.sym} 740 770 0 0 {name=l111 sig_type=std_logic lab=vdds}
C {lab_pin.sym} 740 800 0 0 {name=l112 sig_type=std_logic lab=vdds}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 960 0 0 {name=MNs2_0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 930 0 0 {name=l113 sig_type=std_logic lab=s2_b}
C {lab_pin.sym} 700 960 0 0 {name=l114 sig_type=std_logic lab=x1}
C {lab_pin.sym} 740 990 0 0 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 960 0 0 {name=l116 sig_type=std_logic lab=vss}
T {p2 latch, set as the p1 timer fires, so the clk fall cannot cut p2 short} 765 995 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1120 0 0 {name=MNs2_1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1090 0 0 {name=l117 sig_type=std_logic lab=s2_b}
C {lab_pin.sym} 700 1120 0 0 {name=l118 sig_type=std_logic lab=s2}
C {lab_pin.sym} 740 1150 0 0 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 1120 0 0 {name=l120 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1280 0 0 {name=MPs2_0 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1310 0 0 {name=l121 sig_type=std_logic lab=s2_b_p0}
C {lab_pin.sym} 700 1280 0 0 {name=l122 sig_type=std_logic lab=x1}
C {lab_pin.sym} 740 1250 0 0 {name=l123 sig_type=std_logic lab=vdds}
C {lab_pin.sym} 740 1280 0 0 {name=l124 sig_type=std_logic lab=vdds}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1440 0 0 {name=MPs2_1 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1470 0 0 {name=l125 sig_type=std_logic lab=s2_b}
C {lab_pin.sym} 700 1440 0 0 {name=l126 sig_type=std_logic lab=s2}
C {lab_pin.sym} 740 1410 0 0 {name=l127 sig_type=std_logic lab=s2_b_p0}
C {lab_pin.sym} 740 1440 0 0 {name=l128 sig_type=std_logic lab=vdds}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1600 0 0 {name=MNr2_0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1570 0 0 {name=l129 sig_type=std_logic lab=s2}
C {lab_pin.sym} 700 1600 0 0 {name=l130 sig_type=std_logic lab=p1e}
C {lab_pin.sym} 740 1630 0 0 {name=l131 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 1600 0 0 {name=l132 sig_type=std_logic lab=vss}
T {p2 latch, reset by the next p1e; strong, as it drives the gap RC} 765 1635 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1760 0 0 {name=MNr2_1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1730 0 0 {name=l133 sig_type=std_logic lab=s2}
C {lab_pin.sym} 700 1760 0 0 {name=l134 sig_type=std_logic lab=s2_b}
C {lab_pin.sym} 740 1790 0 0 {name=l135 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 1760 0 0 {name=l136 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 0 0 0 {name=MPr2_0 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 30 0 0 {name=l137 sig_type=std_logic lab=s2_p0}
C {lab_pin.sym} 1060 0 0 0 {name=l138 sig_type=std_logic lab=p1e}
C {lab_pin.sym} 1100 -30 0 0 {name=l139 sig_type=std_logic lab=vdds}
C {lab_pin.sym} 1100 0 0 0 {name=l140 sig_type=std_logic lab=vdds}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 160 0 0 {name=MPr2_1 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 190 0 0 {name=l141 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1060 160 0 0 {name=l142 sig_type=std_logic lab=s2_b}
C {lab_pin.sym} 1100 130 0 0 {name=l143 sig_type=std_logic lab=s2_p0}
C {lab_pin.sym} 1100 160 0 0 {name=l144 sig_type=std_logic lab=vdds}
C {sg13g2_pr/rppd.sym} 1080 320 0 0 {name=Rg1 w=0.5u l=8u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1080 290 0 0 {name=l145 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1080 350 0 0 {name=l146 sig_type=std_logic lab=s2_d}
T {p1 to p2 gap, rppd 0.5 by 8u} 1125 355 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 1080 480 0 0 {name=Cg1 model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
C {lab_pin.sym} 1080 450 0 0 {name=l147 sig_type=std_logic lab=s2_d}
C {lab_pin.sym} 1080 510 0 0 {name=l148 sig_type=std_logic lab=vss}
T {p1 to p2 gap, MIM 7u square; few gates in the path, so the gap moves little} 1125 515 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 640 0 0 {name=MNg1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 610 0 0 {name=l149 sig_type=std_logic lab=s2g_b}
C {lab_pin.sym} 1060 640 0 0 {name=l150 sig_type=std_logic lab=s2_d}
C {lab_pin.sym} 1100 670 0 0 {name=l151 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 640 0 0 {name=l152 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 800 0 0 {name=MPg1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 830 0 0 {name=l153 sig_type=std_logic lab=s2g_b}
C {lab_pin.sym} 1060 800 0 0 {name=l154 sig_type=std_logic lab=s2_d}
C {lab_pin.sym} 1100 770 0 0 {name=l155 sig_type=std_logic lab=vdds}
C {lab_pin.sym} 1100 800 0 0 {name=l156 sig_type=std_logic lab=vdds}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 960 0 0 {name=MPt2_pre l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 990 0 0 {name=l157 sig_type=std_logic lab=t2_r}
C {lab_pin.sym} 1060 960 0 0 {name=l158 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1100 930 0 0 {name=l159 sig_type=std_logic lab=vdds}
C {lab_pin.sym} 1100 960 0 0 {name=l160 sig_type=std_logic lab=vdds}
T {p2 timer, about 5 ns from the latch, so p2 is shorter by the gap: precharged high while its start is low} 1125 995 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 1120 0 0 {name=MNt2_dis l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 1090 0 0 {name=l161 sig_type=std_logic lab=t2_r_s}
C {lab_pin.sym} 1060 1120 0 0 {name=l162 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1100 1150 0 0 {name=l163 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 1120 0 0 {name=l164 sig_type=std_logic lab=vss}
T {discharge switch, wide so that the rsil sets the time} 1125 1155 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rsil.sym} 1080 1280 0 0 {name=Rt2 w=0.5u l=1271u model=rsil body=vss b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1080 1250 0 0 {name=l165 sig_type=std_logic lab=t2_r}
C {lab_pin.sym} 1080 1310 0 0 {name=l166 sig_type=std_logic lab=t2_r_s}
T {p2 timer, about 5 ns from the latch, so p2 is shorter by the gap: rsil 0.5 by 1271u} 1125 1315 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 1080 1440 0 0 {name=Ct2 model=cap_cmim w=14.9u l=14.9u m=1 spiceprefix=X}
C {lab_pin.sym} 1080 1410 0 0 {name=l167 sig_type=std_logic lab=t2_r}
C {lab_pin.sym} 1080 1470 0 0 {name=l168 sig_type=std_logic lab=vss}
T {p2 timer, about 5 ns from the latch, so p2 is shorter by the gap: MIM 14.9u square} 1125 1475 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 1600 0 0 {name=MNt2_det l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 1570 0 0 {name=l169 sig_type=std_logic lab=t2_q}
C {lab_pin.sym} 1060 1600 0 0 {name=l170 sig_type=std_logic lab=t2_r}
C {lab_pin.sym} 1100 1630 0 0 {name=l171 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 1600 0 0 {name=l172 sig_type=std_logic lab=vss}
T {detector; 1 to 0.8 um keeps its threshold the same share of vdds at every corner} 1125 1635 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 1760 0 0 {name=MPt2_det l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 1790 0 0 {name=l173 sig_type=std_logic lab=t2_q}
C {lab_pin.sym} 1060 1760 0 0 {name=l174 sig_type=std_logic lab=t2_r}
C {lab_pin.sym} 1100 1730 0 0 {name=l175 sig_type=std_logic lab=vdds}
C {lab_pin.sym} 1100 1760 0 0 {name=l176 sig_type=std_logic lab=vdds}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 0 0 0 {name=MNt2_b l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 0 {name=l177 sig_type=std_logic lab=x2_b}
C {lab_pin.sym} 1420 0 0 0 {name=l178 sig_type=std_logic lab=t2_q}
C {lab_pin.sym} 1460 30 0 0 {name=l179 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 0 0 0 {name=l180 sig_type=std_logic lab=vss}
T {the detector sees only this gate: the timer node crosses its threshold slowly} 1485 35 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 160 0 0 {name=MPt2_b l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 190 0 0 {name=l181 sig_type=std_logic lab=x2_b}
C {lab_pin.sym} 1420 160 0 0 {name=l182 sig_type=std_logic lab=t2_q}
C {lab_pin.sym} 1460 130 0 0 {name=l183 sig_type=std_logic lab=vdds}
C {lab_pin.sym} 1460 160 0 0 {name=l184 sig_type=std_logic lab=vdds}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 320 0 0 {name=MNt2_f l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 290 0 0 {name=l185 sig_type=std_logic lab=x2}
C {lab_pin.sym} 1420 320 0 0 {name=l186 sig_type=std_logic lab=x2_b}
C {lab_pin.sym} 1460 350 0 0 {name=l187 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 320 0 0 {name=l188 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 480 0 0 {name=MPt2_f l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 510 0 0 {name=l189 sig_type=std_logic lab=x2}
C {lab_pin.sym} 1420 480 0 0 {name=l190 sig_type=std_logic lab=x2_b}
C {lab_pin.sym} 1460 450 0 0 {name=l191 sig_type=std_logic lab=vdds}
C {lab_pin.sym} 1460 480 0 0 {name=l192 sig_type=std_logic lab=vdds}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 640 0 0 {name=MNp2_0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 610 0 0 {name=l193 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1420 640 0 0 {name=l194 sig_type=std_logic lab=s2g_b}
C {lab_pin.sym} 1460 670 0 0 {name=l195 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 640 0 0 {name=l196 sig_type=std_logic lab=vss}
T {p2 from the gap's end until its timer fires} 1485 675 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 800 0 0 {name=MNp2_1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 770 0 0 {name=l197 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1420 800 0 0 {name=l198 sig_type=std_logic lab=x2}
C {lab_pin.sym} 1460 830 0 0 {name=l199 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 800 0 0 {name=l200 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 960 0 0 {name=MPp2_0 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 990 0 0 {name=l201 sig_type=std_logic lab=p2_p0}
C {lab_pin.sym} 1420 960 0 0 {name=l202 sig_type=std_logic lab=s2g_b}
C {lab_pin.sym} 1460 930 0 0 {name=l203 sig_type=std_logic lab=vdds}
C {lab_pin.sym} 1460 960 0 0 {name=l204 sig_type=std_logic lab=vdds}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 1120 0 0 {name=MPp2_1 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 1150 0 0 {name=l205 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1420 1120 0 0 {name=l206 sig_type=std_logic lab=x2}
C {lab_pin.sym} 1460 1090 0 0 {name=l207 sig_type=std_logic lab=p2_p0}
C {lab_pin.sym} 1460 1120 0 0 {name=l208 sig_type=std_logic lab=vdds}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1280 0 0 {name=MNp2o l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 1250 0 0 {name=l209 sig_type=std_logic lab=p2_b}
C {lab_pin.sym} 1420 1280 0 0 {name=l210 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1460 1310 0 0 {name=l211 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 1280 0 0 {name=l212 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 1440 0 0 {name=MPp2o l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 1470 0 0 {name=l213 sig_type=std_logic lab=p2_b}
C {lab_pin.sym} 1420 1440 0 0 {name=l214 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1460 1410 0 0 {name=l215 sig_type=std_logic lab=vdds}
C {lab_pin.sym} 1460 1440 0 0 {name=l216 sig_type=std_logic lab=vdds}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1600 0 0 {name=MNs3_0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 1570 0 0 {name=l217 sig_type=std_logic lab=s3_b}
C {lab_pin.sym} 1420 1600 0 0 {name=l218 sig_type=std_logic lab=x2}
C {lab_pin.sym} 1460 1630 0 0 {name=l219 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 1600 0 0 {name=l220 sig_type=std_logic lab=vss}
T {p3 latch, set as the p2 timer fires} 1485 1635 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1760 0 0 {name=MNs3_1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 1730 0 0 {name=l221 sig_type=std_logic lab=s3_b}
C {lab_pin.sym} 1420 1760 0 0 {name=l222 sig_type=std_logic lab=s3}
C {lab_pin.sym} 1460 1790 0 0 {name=l223 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 1760 0 0 {name=l224 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MPs3_0 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 30 0 0 {name=l225 sig_type=std_logic lab=s3_b_p0}
C {lab_pin.sym} 1780 0 0 0 {name=l226 sig_type=std_logic lab=x2}
C {lab_pin.sym} 1820 -30 0 0 {name=l227 sig_type=std_logic lab=vdds}
C {lab_pin.sym} 1820 0 0 0 {name=l228 sig_type=std_logic lab=vdds}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 160 0 0 {name=MPs3_1 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 190 0 0 {name=l229 sig_type=std_logic lab=s3_b}
C {lab_pin.sym} 1780 160 0 0 {name=l230 sig_type=std_logic lab=s3}
C {lab_pin.sym} 1820 130 0 0 {name=l231 sig_type=std_logic lab=s3_b_p0}
C {lab_pin.sym} 1820 160 0 0 {name=l232 sig_type=std_logic lab=vdds}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 320 0 0 {name=MNr3_0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 290 0 0 {name=l233 sig_type=std_logic lab=s3}
C {lab_pin.sym} 1780 320 0 0 {name=l234 sig_type=std_logic lab=p1}
C {lab_pin.sym} 1820 350 0 0 {name=l235 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 320 0 0 {name=l236 sig_type=std_logic lab=vss}
T {p3 latch, reset by p1; strong, as it starts the p3 timer} 1845 355 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 480 0 0 {name=MNr3_1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 450 0 0 {name=l237 sig_type=std_logic lab=s3}
C {lab_pin.sym} 1780 480 0 0 {name=l238 sig_type=std_logic lab=s3_b}
C {lab_pin.sym} 1820 510 0 0 {name=l239 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 480 0 0 {name=l240 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 640 0 0 {name=MPr3_0 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 670 0 0 {name=l241 sig_type=std_logic lab=s3_p0}
C {lab_pin.sym} 1780 640 0 0 {name=l242 sig_type=std_logic lab=p1}
C {lab_pin.sym} 1820 610 0 0 {name=l243 sig_type=std_logic lab=vdds}
C {lab_pin.sym} 1820 640 0 0 {name=l244 sig_type=std_logic lab=vdds}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 800 0 0 {name=MPr3_1 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 830 0 0 {name=l245 sig_type=std_logic lab=s3}
C {lab_pin.sym} 1780 800 0 0 {name=l246 sig_type=std_logic lab=s3_b}
C {lab_pin.sym} 1820 770 0 0 {name=l247 sig_type=std_logic lab=s3_p0}
C {lab_pin.sym} 1820 800 0 0 {name=l248 sig_type=std_logic lab=vdds}
C {sg13g2_pr/rppd.sym} 1800 960 0 0 {name=Rg2 w=0.5u l=4u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 930 0 0 {name=l249 sig_type=std_logic lab=s3}
C {lab_pin.sym} 1800 990 0 0 {name=l250 sig_type=std_logic lab=s3_d}
T {p2 to p3 gap: the latch and its loads give half of it, rppd 0.5 by 4u} 1845 995 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 1800 1120 0 0 {name=Cg2 model=cap_cmim w=4.5u l=4.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 1090 0 0 {name=l251 sig_type=std_logic lab=s3_d}
C {lab_pin.sym} 1800 1150 0 0 {name=l252 sig_type=std_logic lab=vss}
T {p2 to p3 gap, MIM 4.5u square} 1845 1155 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1280 0 0 {name=MNg2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1250 0 0 {name=l253 sig_type=std_logic lab=s3g_b}
C {lab_pin.sym} 1780 1280 0 0 {name=l254 sig_type=std_logic lab=s3_d}
C {lab_pin.sym} 1820 1310 0 0 {name=l255 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 1280 0 0 {name=l256 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1440 0 0 {name=MPg2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1470 0 0 {name=l257 sig_type=std_logic lab=s3g_b}
C {lab_pin.sym} 1780 1440 0 0 {name=l258 sig_type=std_logic lab=s3_d}
C {lab_pin.sym} 1820 1410 0 0 {name=l259 sig_type=std_logic lab=vdds}
C {lab_pin.sym} 1820 1440 0 0 {name=l260 sig_type=std_logic lab=vdds}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1600 0 0 {name=MPt3_pre l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1630 0 0 {name=l261 sig_type=std_logic lab=t3_r}
C {lab_pin.sym} 1780 1600 0 0 {name=l262 sig_type=std_logic lab=s3}
C {lab_pin.sym} 1820 1570 0 0 {name=l263 sig_type=std_logic lab=vdds}
C {lab_pin.sym} 1820 1600 0 0 {name=l264 sig_type=std_logic lab=vdds}
T {p3 timer, about 19 ns: precharged high while its start is low} 1845 1635 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1760 0 0 {name=MNt3_dis l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1730 0 0 {name=l265 sig_type=std_logic lab=t3_r_s}
C {lab_pin.sym} 1780 1760 0 0 {name=l266 sig_type=std_logic lab=s3}
C {lab_pin.sym} 1820 1790 0 0 {name=l267 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 1760 0 0 {name=l268 sig_type=std_logic lab=vss}
T {discharge switch, wide so that the rsil sets the time} 1845 1795 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rsil.sym} 2160 0 0 0 {name=Rt3 w=0.5u l=2351u model=rsil body=vss b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 2160 -30 0 0 {name=l269 sig_type=std_logic lab=t3_r}
C {lab_pin.sym} 2160 30 0 0 {name=l270 sig_type=std_logic lab=t3_r_s}
T {p3 timer, about 19 ns: rsil 0.5 by 2351u} 2205 35 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 2160 160 0 0 {name=Ct3 model=cap_cmim w=21.08u l=21.08u m=1 spiceprefix=X}
C {lab_pin.sym} 2160 130 0 0 {name=l271 sig_type=std_logic lab=t3_r}
C {lab_pin.sym} 2160 190 0 0 {name=l272 sig_type=std_logic lab=vss}
T {p3 timer, about 19 ns: MIM 21.08u square} 2205 195 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 320 0 0 {name=MNt3_det l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 290 0 0 {name=l273 sig_type=std_logic lab=t3_q}
C {lab_pin.sym} 2140 320 0 0 {name=l274 sig_type=std_logic lab=t3_r}
C {lab_pin.sym} 2180 350 0 0 {name=l275 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2180 320 0 0 {name=l276 sig_type=std_logic lab=vss}
T {detector; 1 to 0.8 um keeps its threshold the same share of vdds at every corner} 2205 355 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 480 0 0 {name=MPt3_det l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 510 0 0 {name=l277 sig_type=std_logic lab=t3_q}
C {lab_pin.sym} 2140 480 0 0 {name=l278 sig_type=std_logic lab=t3_r}
C {lab_pin.sym} 2180 450 0 0 {name=l279 sig_type=std_logic lab=vdds}
C {lab_pin.sym} 2180 480 0 0 {name=l280 sig_type=std_logic lab=vdds}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 640 0 0 {name=MNt3_b l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 610 0 0 {name=l281 sig_type=std_logic lab=x3_b}
C {lab_pin.sym} 2140 640 0 0 {name=l282 sig_type=std_logic lab=t3_q}
C {lab_pin.sym} 2180 670 0 0 {name=l283 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2180 640 0 0 {name=l284 sig_type=std_logic lab=vss}
T {the detector sees only this gate: the timer node crosses its threshold slowly} 2205 675 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 800 0 0 {name=MPt3_b l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 830 0 0 {name=l285 sig_type=std_logic lab=x3_b}
C {lab_pin.sym} 2140 800 0 0 {name=l286 sig_type=std_logic lab=t3_q}
C {lab_pin.sym} 2180 770 0 0 {name=l287 sig_type=std_logic lab=vdds}
C {lab_pin.sym} 2180 800 0 0 {name=l288 sig_type=std_logic lab=vdds}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 960 0 0 {name=MNt3_f l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 930 0 0 {name=l289 sig_type=std_logic lab=x3}
C {lab_pin.sym} 2140 960 0 0 {name=l290 sig_type=std_logic lab=x3_b}
C {lab_pin.sym} 2180 990 0 0 {name=l291 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2180 960 0 0 {name=l292 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 1120 0 0 {name=MPt3_f l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 1150 0 0 {name=l293 sig_type=std_logic lab=x3}
C {lab_pin.sym} 2140 1120 0 0 {name=l294 sig_type=std_logic lab=x3_b}
C {lab_pin.sym} 2180 1090 0 0 {name=l295 sig_type=std_logic lab=vdds}
C {lab_pin.sym} 2180 1120 0 0 {name=l296 sig_type=std_logic lab=vdds}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 1280 0 0 {name=MNp3_0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 1250 0 0 {name=l297 sig_type=std_logic lab=p3}
C {lab_pin.sym} 2140 1280 0 0 {name=l298 sig_type=std_logic lab=s3g_b}
C {lab_pin.sym} 2180 1310 0 0 {name=l299 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2180 1280 0 0 {name=l300 sig_type=std_logic lab=vss}
T {p3 from the gap's end until its timer fires} 2205 1315 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 1440 0 0 {name=MNp3_1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 1410 0 0 {name=l301 sig_type=std_logic lab=p3}
C {lab_pin.sym} 2140 1440 0 0 {name=l302 sig_type=std_logic lab=x3}
C {lab_pin.sym} 2180 1470 0 0 {name=l303 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2180 1440 0 0 {name=l304 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 1600 0 0 {name=MPp3_0 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 1630 0 0 {name=l305 sig_type=std_logic lab=p3_p0}
C {lab_pin.sym} 2140 1600 0 0 {name=l306 sig_type=std_logic lab=s3g_b}
C {lab_pin.sym} 2180 1570 0 0 {name=l307 sig_type=std_logic lab=vdds}
C {lab_pin.sym} 2180 1600 0 0 {name=l308 sig_type=std_logic lab=vdds}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 1760 0 0 {name=MPp3_1 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 1790 0 0 {name=l309 sig_type=std_logic lab=p3}
C {lab_pin.sym} 2140 1760 0 0 {name=l310 sig_type=std_logic lab=x3}
C {lab_pin.sym} 2180 1730 0 0 {name=l311 sig_type=std_logic lab=p3_p0}
C {lab_pin.sym} 2180 1760 0 0 {name=l312 sig_type=std_logic lab=vdds}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 0 0 0 {name=MNp3o l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 -30 0 0 {name=l313 sig_type=std_logic lab=p3_b}
C {lab_pin.sym} 2500 0 0 0 {name=l314 sig_type=std_logic lab=p3}
C {lab_pin.sym} 2540 30 0 0 {name=l315 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2540 0 0 0 {name=l316 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 160 0 0 {name=MPp3o l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 190 0 0 {name=l317 sig_type=std_logic lab=p3_b}
C {lab_pin.sym} 2500 160 0 0 {name=l318 sig_type=std_logic lab=p3}
C {lab_pin.sym} 2540 130 0 0 {name=l319 sig_type=std_logic lab=vdds}
C {lab_pin.sym} 2540 160 0 0 {name=l320 sig_type=std_logic lab=vdds}
