v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {dac_buffer: folded-cascode two-stage Miller buffer, class-AB output, V+ sampler and S_AZ} 0 -380 0 0 0.5 0.5 {}
T {Every current is a whole number of the 10 uA unit that dac_bias holds over the corners. Mirrors use equal fingers because the PSP cards depend on finger width.} 0 -320 0 0 0.3 0.3 {}
T {Cc goes to the source of the NMOS cascode (s6), not to g1, so g1 follows vdda at 5 MHz.} 0 -280 0 0 0.3 0.3 {}
T {gn is quasi-floating: RB to its bias diode and Cb to g1, so the output NMOS also pulls on fast edges.} 0 -240 0 0 0.3 0.3 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=x}
C {opin.sym} -200 40 0 0 {name=p2 lab=out}
C {ipin.sym} -200 80 0 0 {name=p3 lab=gaz}
C {ipin.sym} -200 120 0 0 {name=p4 lab=gaz_b}
C {ipin.sym} -200 160 0 0 {name=p5 lab=gvs}
C {ipin.sym} -200 200 0 0 {name=p6 lab=gvh}
C {ipin.sym} -200 240 0 0 {name=p7 lab=vref}
C {ipin.sym} -200 280 0 0 {name=p8 lab=nbias}
C {iopin.sym} -200 320 0 0 {name=p9 lab=vdda}
C {iopin.sym} -200 360 0 0 {name=p10 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.7u w=48u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=f1}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=x}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=s1}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {x side; wide for weak inversion, so gm1 costs little tail current and the tail keeps 0.1 V at ss_cold} 45 35 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=M2 l=0.7u w=48u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 0 {name=l5 sig_type=std_logic lab=f2}
C {lab_pin.sym} -20 160 0 0 {name=l6 sig_type=std_logic lab=vp}
C {lab_pin.sym} 20 190 0 0 {name=l7 sig_type=std_logic lab=s2}
C {lab_pin.sym} 20 160 0 0 {name=l8 sig_type=std_logic lab=vss}
T {V+ side, same as M1} 45 195 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 0 320 0 0 {name=RD1 w=4u l=2u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 0 290 0 0 {name=l9 sig_type=std_logic lab=s1}
C {lab_pin.sym} 0 350 0 0 {name=l10 sig_type=std_logic lab=ns}
T {about 150 ohm: lowers gm1 by about a fifth against the tail current, so Cc can shrink and the slew rise} 45 355 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 0 480 0 0 {name=RD2 w=4u l=2u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 0 450 0 0 {name=l11 sig_type=std_logic lab=s2}
C {lab_pin.sym} 0 510 0 0 {name=l12 sig_type=std_logic lab=ns}
T {same as RD1} 45 515 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 640 0 0 {name=MT l=1u w=96u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 610 0 0 {name=l13 sig_type=std_logic lab=ns}
C {lab_pin.sym} -20 640 0 0 {name=l14 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 20 670 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 640 0 0 {name=l16 sig_type=std_logic lab=vss}
T {tail, 24 units} 45 675 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MP1 l=2u w=78u ng=26 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 830 0 0 {name=l17 sig_type=std_logic lab=f1}
C {lab_pin.sym} -20 800 0 0 {name=l18 sig_type=std_logic lab=pb1}
C {lab_pin.sym} 20 770 0 0 {name=l19 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 20 800 0 0 {name=l20 sig_type=std_logic lab=vdda}
T {fold source, 26 units, 2 more than the tail, so the mirror side keeps some current in a falling step; L 2 um keeps its gm and noise low} 45 835 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 960 0 0 {name=MP2 l=2u w=78u ng=26 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 990 0 0 {name=l21 sig_type=std_logic lab=f2}
C {lab_pin.sym} -20 960 0 0 {name=l22 sig_type=std_logic lab=pb1}
C {lab_pin.sym} 20 930 0 0 {name=l23 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 20 960 0 0 {name=l24 sig_type=std_logic lab=vdda}
T {fold source, same as MP1} 45 995 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1120 0 0 {name=MP3 l=0.3u w=75u ng=15 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1150 0 0 {name=l25 sig_type=std_logic lab=d3}
C {lab_pin.sym} -20 1120 0 0 {name=l26 sig_type=std_logic lab=pbc}
C {lab_pin.sym} 20 1090 0 0 {name=l27 sig_type=std_logic lab=f1}
C {lab_pin.sym} 20 1120 0 0 {name=l28 sig_type=std_logic lab=vdda}
T {PMOS cascode, short for a fast fold node} 45 1155 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1280 0 0 {name=MP4 l=0.3u w=75u ng=15 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1310 0 0 {name=l29 sig_type=std_logic lab=g1}
C {lab_pin.sym} -20 1280 0 0 {name=l30 sig_type=std_logic lab=pbc}
C {lab_pin.sym} 20 1250 0 0 {name=l31 sig_type=std_logic lab=f2}
C {lab_pin.sym} 20 1280 0 0 {name=l32 sig_type=std_logic lab=vdda}
T {PMOS cascode} 45 1315 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1440 0 0 {name=MN5 l=0.3u w=72u ng=15 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1410 0 0 {name=l33 sig_type=std_logic lab=d3}
C {lab_pin.sym} -20 1440 0 0 {name=l34 sig_type=std_logic lab=ncb}
C {lab_pin.sym} 20 1470 0 0 {name=l35 sig_type=std_logic lab=s5}
C {lab_pin.sym} 20 1440 0 0 {name=l36 sig_type=std_logic lab=vss}
T {mirror cascode} 45 1475 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=MN6 l=0.3u w=72u ng=15 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 0 {name=l37 sig_type=std_logic lab=g1}
C {lab_pin.sym} -20 1600 0 0 {name=l38 sig_type=std_logic lab=ncb}
C {lab_pin.sym} 20 1630 0 0 {name=l39 sig_type=std_logic lab=s6}
C {lab_pin.sym} 20 1600 0 0 {name=l40 sig_type=std_logic lab=vss}
T {mirror cascode; it carries the Cc current, so its gm sets the zero} 45 1635 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1760 0 0 {name=MN3 l=0.5u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1730 0 0 {name=l41 sig_type=std_logic lab=s5}
C {lab_pin.sym} -20 1760 0 0 {name=l42 sig_type=std_logic lab=d3}
C {lab_pin.sym} 20 1790 0 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1760 0 0 {name=l44 sig_type=std_logic lab=vss}
T {low-voltage cascode mirror; 2 by 0.5 um fingers keep its pole well above the hold crossover} 45 1795 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 0 0 0 {name=MN4 l=0.5u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -30 0 0 {name=l45 sig_type=std_logic lab=s6}
C {lab_pin.sym} 340 0 0 0 {name=l46 sig_type=std_logic lab=d3}
C {lab_pin.sym} 380 30 0 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 0 0 0 {name=l48 sig_type=std_logic lab=vss}
T {low-voltage cascode mirror} 405 35 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 360 160 0 0 {name=RC w=4u l=5u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 360 130 0 0 {name=l49 sig_type=std_logic lab=out}
C {lab_pin.sym} 360 190 0 0 {name=l50 sig_type=std_logic lab=cc}
T {about 340 ohm: a lead zero with Cc near 0.65 GHz; much more lets the loop gain flatten at gm1 R} 405 195 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 360 320 0 0 {name=CC model=cap_cmim w=21.8u l=21.8u m=1 spiceprefix=X}
C {lab_pin.sym} 360 290 0 0 {name=l51 sig_type=std_logic lab=cc}
C {lab_pin.sym} 360 350 0 0 {name=l52 sig_type=std_logic lab=s6}
T {Cc 0.71 pF, sets the crossover with gm1 (about 95 MHz in transfer)} 405 355 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 480 0 0 {name=MPO l=0.18u w=105u ng=21 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 510 0 0 {name=l53 sig_type=std_logic lab=out}
C {lab_pin.sym} 340 480 0 0 {name=l54 sig_type=std_logic lab=g1}
C {lab_pin.sym} 380 450 0 0 {name=l55 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 380 480 0 0 {name=l56 sig_type=std_logic lab=vdda}
T {L 0.18 um: less gate on g1, so the output pole and the slew rise; at 0.13 um MP4 left saturation at ff_hot} 405 515 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 640 0 0 {name=MNO l=0.3u w=216u ng=48 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 610 0 0 {name=l57 sig_type=std_logic lab=out}
C {lab_pin.sym} 340 640 0 0 {name=l58 sig_type=std_logic lab=gn}
C {lab_pin.sym} 380 670 0 0 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 640 0 0 {name=l60 sig_type=std_logic lab=vss}
T {48 fingers of MNB4, about 1 mA; with MPO its gm sets the output pole, which the feedback plates load} 405 675 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 360 800 0 0 {name=CB model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 360 770 0 0 {name=l61 sig_type=std_logic lab=g1}
C {lab_pin.sym} 360 830 0 0 {name=l62 sig_type=std_logic lab=gn}
T {1 pF, couples g1 into gn, so MNO also pulls on fast edges} 405 835 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 360 960 0 0 {name=RB w=0.5u l=192u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 360 930 0 0 {name=l63 sig_type=std_logic lab=gnb}
C {lab_pin.sym} 360 990 0 0 {name=l64 sig_type=std_logic lab=gn}
T {100 kohm, DC level of gn} 405 995 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1120 0 0 {name=MB1 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1090 0 0 {name=l65 sig_type=std_logic lab=pb1}
C {lab_pin.sym} 340 1120 0 0 {name=l66 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 380 1150 0 0 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 1120 0 0 {name=l68 sig_type=std_logic lab=vss}
T {one unit} 405 1155 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 1280 0 0 {name=MPB1 l=2u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1310 0 0 {name=l69 sig_type=std_logic lab=pb1}
C {lab_pin.sym} 340 1280 0 0 {name=l70 sig_type=std_logic lab=pb1}
C {lab_pin.sym} 380 1250 0 0 {name=l71 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 380 1280 0 0 {name=l72 sig_type=std_logic lab=vdda}
T {fold source reference} 405 1315 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1440 0 0 {name=MB2 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1410 0 0 {name=l73 sig_type=std_logic lab=pbc}
C {lab_pin.sym} 340 1440 0 0 {name=l74 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 380 1470 0 0 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 1440 0 0 {name=l76 sig_type=std_logic lab=vss}
T {one unit} 405 1475 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 1600 0 0 {name=MPB2T l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1630 0 0 {name=l77 sig_type=std_logic lab=ra}
C {lab_pin.sym} 340 1600 0 0 {name=l78 sig_type=std_logic lab=pbc}
C {lab_pin.sym} 380 1570 0 0 {name=l79 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 380 1600 0 0 {name=l80 sig_type=std_logic lab=vdda}
T {self-cascode: its Vds tracks the Vdsat of MP1 and MP2} 405 1635 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 1760 0 0 {name=MPB2 l=0.3u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1790 0 0 {name=l81 sig_type=std_logic lab=pbc}
C {lab_pin.sym} 340 1760 0 0 {name=l82 sig_type=std_logic lab=pbc}
C {lab_pin.sym} 380 1730 0 0 {name=l83 sig_type=std_logic lab=ra}
C {lab_pin.sym} 380 1760 0 0 {name=l84 sig_type=std_logic lab=vdda}
T {one cascode finger} 405 1795 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 0 0 0 {name=MPB3 l=2u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 30 0 0 {name=l85 sig_type=std_logic lab=ncb}
C {lab_pin.sym} 700 0 0 0 {name=l86 sig_type=std_logic lab=pb1}
C {lab_pin.sym} 740 -30 0 0 {name=l87 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 740 0 0 0 {name=l88 sig_type=std_logic lab=vdda}
T {one unit} 765 35 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 160 0 0 {name=MNB l=0.3u w=4.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 130 0 0 {name=l89 sig_type=std_logic lab=ncb}
C {lab_pin.sym} 700 160 0 0 {name=l90 sig_type=std_logic lab=ncb}
C {lab_pin.sym} 740 190 0 0 {name=l91 sig_type=std_logic lab=nd}
C {lab_pin.sym} 740 160 0 0 {name=l92 sig_type=std_logic lab=vss}
T {one cascode finger} 765 195 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 320 0 0 {name=MNBT l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 290 0 0 {name=l93 sig_type=std_logic lab=nd}
C {lab_pin.sym} 700 320 0 0 {name=l94 sig_type=std_logic lab=ncb}
C {lab_pin.sym} 740 350 0 0 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 320 0 0 {name=l96 sig_type=std_logic lab=vss}
T {self-cascode: Vds of MN3 and MN4} 765 355 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 480 0 0 {name=MPB4 l=2u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 510 0 0 {name=l97 sig_type=std_logic lab=gnb}
C {lab_pin.sym} 700 480 0 0 {name=l98 sig_type=std_logic lab=pb1}
C {lab_pin.sym} 740 450 0 0 {name=l99 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 740 480 0 0 {name=l100 sig_type=std_logic lab=vdda}
T {output quiescent reference, 2 units} 765 515 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 640 0 0 {name=MNB4 l=0.3u w=4.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 610 0 0 {name=l101 sig_type=std_logic lab=gnb}
C {lab_pin.sym} 700 640 0 0 {name=l102 sig_type=std_logic lab=gnb}
C {lab_pin.sym} 740 670 0 0 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 640 0 0 {name=l104 sig_type=std_logic lab=vss}
T {one finger of MNO} 765 675 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 800 0 0 {name=SS l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 770 0 0 {name=l105 sig_type=std_logic lab=vref}
C {lab_pin.sym} 700 800 0 0 {name=l106 sig_type=std_logic lab=gvs}
C {lab_pin.sym} 740 830 0 0 {name=l107 sig_type=std_logic lab=vs}
C {lab_pin.sym} 740 800 0 0 {name=l108 sig_type=std_logic lab=vss}
T {4 um: vs must follow vref back from the plate currents of p1 by the end of p1e, under 1 ns at ss_cold} 765 835 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 720 960 0 0 {name=CS model=cap_cmim w=25.82u l=25.82u m=1 spiceprefix=X}
C {lab_pin.sym} 720 930 0 0 {name=l109 sig_type=std_logic lab=vs}
C {lab_pin.sym} 720 990 0 0 {name=l110 sig_type=std_logic lab=vss}
T {Cs 1 pF, sampled when gvs falls} 765 995 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1120 0 0 {name=SH l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1090 0 0 {name=l111 sig_type=std_logic lab=vs}
C {lab_pin.sym} 700 1120 0 0 {name=l112 sig_type=std_logic lab=gvh}
C {lab_pin.sym} 740 1150 0 0 {name=l113 sig_type=std_logic lab=vp}
C {lab_pin.sym} 740 1120 0 0 {name=l114 sig_type=std_logic lab=vss}
T {shares Cs onto Chold within p2 at ss_cold} 765 1155 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 720 1280 0 0 {name=CH model=cap_cmim w=25.82u l=25.82u m=1 spiceprefix=X}
C {lab_pin.sym} 720 1250 0 0 {name=l115 sig_type=std_logic lab=vp}
C {lab_pin.sym} 720 1310 0 0 {name=l116 sig_type=std_logic lab=vss}
T {Chold 1 pF} 765 1315 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1440 0 0 {name=SAZ l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1410 0 0 {name=l117 sig_type=std_logic lab=x}
C {lab_pin.sym} 700 1440 0 0 {name=l118 sig_type=std_logic lab=gaz}
C {lab_pin.sym} 740 1470 0 0 {name=l119 sig_type=std_logic lab=out}
C {lab_pin.sym} 740 1440 0 0 {name=l120 sig_type=std_logic lab=vss}
T {S_AZ: 4 um; a wider switch does not help once C_T is on x, CCZ does} 765 1475 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1600 0 0 {name=SAZD l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1570 0 0 {name=l121 sig_type=std_logic lab=x}
C {lab_pin.sym} 700 1600 0 0 {name=l122 sig_type=std_logic lab=gaz_b}
C {lab_pin.sym} 740 1630 0 0 {name=l123 sig_type=std_logic lab=x}
C {lab_pin.sym} 740 1600 0 0 {name=l124 sig_type=std_logic lab=vss}
T {half-size dummy, cancels the channel charge of S_AZ} 765 1635 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 720 1760 0 0 {name=CCZ model=cap_cmim w=36.51u l=36.51u m=1 spiceprefix=X}
C {lab_pin.sym} 720 1730 0 0 {name=l125 sig_type=std_logic lab=out}
C {lab_pin.sym} 720 1790 0 0 {name=l126 sig_type=std_logic lab=kz}
T {2 pF beside Cc while gaz_b is low: x then carries C_T through S_AZ} 765 1795 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 0 0 0 {name=SCZ l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 0 {name=l127 sig_type=std_logic lab=kz}
C {lab_pin.sym} 1060 0 0 0 {name=l128 sig_type=std_logic lab=czen}
C {lab_pin.sym} 1100 30 0 0 {name=l129 sig_type=std_logic lab=s6}
C {lab_pin.sym} 1100 0 0 0 {name=l130 sig_type=std_logic lab=vss}
T {on the s6 side, so that a vdda-level gate is enough} 1125 35 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 160 0 0 {name=MPZ1 l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 190 0 0 {name=l131 sig_type=std_logic lab=zm}
C {lab_pin.sym} 1060 160 0 0 {name=l132 sig_type=std_logic lab=gaz_b}
C {lab_pin.sym} 1100 130 0 0 {name=l133 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1100 160 0 0 {name=l134 sig_type=std_logic lab=vdda}
T {pulls czen up while gaz_b is low; L of 1 um so that an unboosted gaz_b does not} 1125 195 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 320 0 0 {name=MPZ2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 350 0 0 {name=l135 sig_type=std_logic lab=czen}
C {lab_pin.sym} 1060 320 0 0 {name=l136 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 290 0 0 {name=l137 sig_type=std_logic lab=zm}
C {lab_pin.sym} 1100 320 0 0 {name=l138 sig_type=std_logic lab=vdda}
T {holds zm near 0.5 V while gaz_b is boosted, so MPZ1 sees at most vdds + 0.3 V} 1125 355 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 480 0 0 {name=MPZK l=4u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 510 0 0 {name=l139 sig_type=std_logic lab=zm}
C {lab_pin.sym} 1060 480 0 0 {name=l140 sig_type=std_logic lab=pb1}
C {lab_pin.sym} 1100 450 0 0 {name=l141 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1100 480 0 0 {name=l142 sig_type=std_logic lab=vdda}
T {keeper, about 0.5 uA} 1125 515 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 640 0 0 {name=MNZ l=2u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 610 0 0 {name=l143 sig_type=std_logic lab=czen}
C {lab_pin.sym} 1060 640 0 0 {name=l144 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1100 670 0 0 {name=l145 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 640 0 0 {name=l146 sig_type=std_logic lab=vss}
T {pull-down, about 2 uA, four times the keeper} 1125 675 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cpara.sym} 1080 800 0 0 {name=CW_x model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1080 770 0 0 {name=l147 sig_type=std_logic lab=x}
C {lab_pin.sym} 1080 830 0 0 {name=l148 sig_type=std_logic lab=vss}
T {estimated wire load} 1125 835 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cpara.sym} 1080 960 0 0 {name=CW_vp model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1080 930 0 0 {name=l149 sig_type=std_logic lab=vp}
C {lab_pin.sym} 1080 990 0 0 {name=l150 sig_type=std_logic lab=vss}
T {estimated wire load} 1125 995 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cpara.sym} 1080 1120 0 0 {name=CW_f2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1080 1090 0 0 {name=l151 sig_type=std_logic lab=f2}
C {lab_pin.sym} 1080 1150 0 0 {name=l152 sig_type=std_logic lab=vss}
T {estimated wire load} 1125 1155 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cpara.sym} 1080 1280 0 0 {name=CW_s6 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1080 1250 0 0 {name=l153 sig_type=std_logic lab=s6}
C {lab_pin.sym} 1080 1310 0 0 {name=l154 sig_type=std_logic lab=vss}
T {estimated wire load} 1125 1315 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cpara.sym} 1080 1440 0 0 {name=CW_g1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1080 1410 0 0 {name=l155 sig_type=std_logic lab=g1}
C {lab_pin.sym} 1080 1470 0 0 {name=l156 sig_type=std_logic lab=vss}
T {estimated wire load} 1125 1475 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cpara.sym} 1080 1600 0 0 {name=CW_gn model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1080 1570 0 0 {name=l157 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1080 1630 0 0 {name=l158 sig_type=std_logic lab=vss}
T {estimated wire load} 1125 1635 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cpara.sym} 1080 1760 0 0 {name=CW_out model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1080 1730 0 0 {name=l159 sig_type=std_logic lab=out}
C {lab_pin.sym} 1080 1790 0 0 {name=l160 sig_type=std_logic lab=vss}
T {estimated wire load} 1125 1795 0 0 0.2 0.2 {layer=8}
