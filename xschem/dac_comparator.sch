v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {dac_comparator: StrongARM latch with NMOS inputs and an SR latch, on vdda} 0 -280 0 0 0.3 0.3 {}
T {strobe high evaluates and strobe low resets both sides high, which the SR latch ignores, so cmp holds until the next strobe.} 0 -240 0 0 0.3 0.3 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -200 40 0 0 {name=p2 lab=inn}
C {ipin.sym} -200 80 0 0 {name=p3 lab=strobe}
C {opin.sym} -200 120 0 0 {name=p4 lab=cmp}
C {iopin.sym} -200 160 0 0 {name=p5 lab=vdda}
C {iopin.sym} -200 200 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=strobe}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {weak tail: integration outlasts the kickback on out} 45 35 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=MN2 l=1u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 0 {name=l5 sig_type=std_logic lab=dp}
C {lab_pin.sym} -20 160 0 0 {name=l6 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 190 0 0 {name=l7 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 160 0 0 {name=l8 sig_type=std_logic lab=vss}
T {10 um2 input device for an offset sigma under 5 mV} 45 195 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 320 0 0 {name=MN3 l=1u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l9 sig_type=std_logic lab=dn}
C {lab_pin.sym} -20 320 0 0 {name=l10 sig_type=std_logic lab=inn}
C {lab_pin.sym} 20 350 0 0 {name=l11 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 320 0 0 {name=l12 sig_type=std_logic lab=vss}
T {10 um2 input device, matched to the one above} 45 355 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 480 0 0 {name=MN4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 0 {name=l13 sig_type=std_logic lab=on}
C {lab_pin.sym} -20 480 0 0 {name=l14 sig_type=std_logic lab=op}
C {lab_pin.sym} 20 510 0 0 {name=l15 sig_type=std_logic lab=dp}
C {lab_pin.sym} 20 480 0 0 {name=l16 sig_type=std_logic lab=vss}
T {latch NMOS} 45 515 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 640 0 0 {name=MN5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 610 0 0 {name=l17 sig_type=std_logic lab=op}
C {lab_pin.sym} -20 640 0 0 {name=l18 sig_type=std_logic lab=on}
C {lab_pin.sym} 20 670 0 0 {name=l19 sig_type=std_logic lab=dn}
C {lab_pin.sym} 20 640 0 0 {name=l20 sig_type=std_logic lab=vss}
T {latch NMOS} 45 675 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 830 0 0 {name=l21 sig_type=std_logic lab=on}
C {lab_pin.sym} -20 800 0 0 {name=l22 sig_type=std_logic lab=op}
C {lab_pin.sym} 20 770 0 0 {name=l23 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 20 800 0 0 {name=l24 sig_type=std_logic lab=vdda}
T {latch PMOS} 45 835 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 960 0 0 {name=MP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 990 0 0 {name=l25 sig_type=std_logic lab=op}
C {lab_pin.sym} -20 960 0 0 {name=l26 sig_type=std_logic lab=on}
C {lab_pin.sym} 20 930 0 0 {name=l27 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 20 960 0 0 {name=l28 sig_type=std_logic lab=vdda}
T {latch PMOS} 45 995 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1120 0 0 {name=MP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1150 0 0 {name=l29 sig_type=std_logic lab=on}
C {lab_pin.sym} -20 1120 0 0 {name=l30 sig_type=std_logic lab=strobe}
C {lab_pin.sym} 20 1090 0 0 {name=l31 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 20 1120 0 0 {name=l32 sig_type=std_logic lab=vdda}
T {reset to vdda} 45 1155 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1280 0 0 {name=MP4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1310 0 0 {name=l33 sig_type=std_logic lab=op}
C {lab_pin.sym} -20 1280 0 0 {name=l34 sig_type=std_logic lab=strobe}
C {lab_pin.sym} 20 1250 0 0 {name=l35 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 20 1280 0 0 {name=l36 sig_type=std_logic lab=vdda}
T {reset to vdda} 45 1315 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1440 0 0 {name=MP5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 0 {name=l37 sig_type=std_logic lab=dp}
C {lab_pin.sym} -20 1440 0 0 {name=l38 sig_type=std_logic lab=strobe}
C {lab_pin.sym} 20 1410 0 0 {name=l39 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 20 1440 0 0 {name=l40 sig_type=std_logic lab=vdda}
T {reset to vdda} 45 1475 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=MP6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1630 0 0 {name=l41 sig_type=std_logic lab=dn}
C {lab_pin.sym} -20 1600 0 0 {name=l42 sig_type=std_logic lab=strobe}
C {lab_pin.sym} 20 1570 0 0 {name=l43 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 20 1600 0 0 {name=l44 sig_type=std_logic lab=vdda}
T {reset to vdda} 45 1635 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1760 0 0 {name=MN6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1730 0 0 {name=l45 sig_type=std_logic lab=set}
C {lab_pin.sym} -20 1760 0 0 {name=l46 sig_type=std_logic lab=on}
C {lab_pin.sym} 20 1790 0 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1760 0 0 {name=l48 sig_type=std_logic lab=vss}
T {buffer, equal loads on both sides} 45 1795 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 0 0 0 {name=MP7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 30 0 0 {name=l49 sig_type=std_logic lab=set}
C {lab_pin.sym} 340 0 0 0 {name=l50 sig_type=std_logic lab=on}
C {lab_pin.sym} 380 -30 0 0 {name=l51 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 380 0 0 0 {name=l52 sig_type=std_logic lab=vdda}
T {buffer, equal loads on both sides} 405 35 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 160 0 0 {name=MN7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 130 0 0 {name=l53 sig_type=std_logic lab=reset}
C {lab_pin.sym} 340 160 0 0 {name=l54 sig_type=std_logic lab=op}
C {lab_pin.sym} 380 190 0 0 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 160 0 0 {name=l56 sig_type=std_logic lab=vss}
T {buffer, equal loads on both sides} 405 195 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 320 0 0 {name=MP8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 350 0 0 {name=l57 sig_type=std_logic lab=reset}
C {lab_pin.sym} 340 320 0 0 {name=l58 sig_type=std_logic lab=op}
C {lab_pin.sym} 380 290 0 0 {name=l59 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 380 320 0 0 {name=l60 sig_type=std_logic lab=vdda}
T {buffer, equal loads on both sides} 405 355 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 480 0 0 {name=MP9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 510 0 0 {name=l61 sig_type=std_logic lab=cmp_p0}
C {lab_pin.sym} 340 480 0 0 {name=l62 sig_type=std_logic lab=reset}
C {lab_pin.sym} 380 450 0 0 {name=l63 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 380 480 0 0 {name=l64 sig_type=std_logic lab=vdda}
T {SR latch, cmp high when inp is above inn} 405 515 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 640 0 0 {name=MP10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 670 0 0 {name=l65 sig_type=std_logic lab=cmp}
C {lab_pin.sym} 340 640 0 0 {name=l66 sig_type=std_logic lab=cmp_b}
C {lab_pin.sym} 380 610 0 0 {name=l67 sig_type=std_logic lab=cmp_p0}
C {lab_pin.sym} 380 640 0 0 {name=l68 sig_type=std_logic lab=vdda}
T {SR latch, cmp high when inp is above inn} 405 675 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 800 0 0 {name=MN8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 770 0 0 {name=l69 sig_type=std_logic lab=cmp}
C {lab_pin.sym} 340 800 0 0 {name=l70 sig_type=std_logic lab=reset}
C {lab_pin.sym} 380 830 0 0 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 800 0 0 {name=l72 sig_type=std_logic lab=vss}
T {SR latch, cmp high when inp is above inn} 405 835 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 960 0 0 {name=MN9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 930 0 0 {name=l73 sig_type=std_logic lab=cmp}
C {lab_pin.sym} 340 960 0 0 {name=l74 sig_type=std_logic lab=cmp_b}
C {lab_pin.sym} 380 990 0 0 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 960 0 0 {name=l76 sig_type=std_logic lab=vss}
T {SR latch, cmp high when inp is above inn} 405 995 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 1120 0 0 {name=MP11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1150 0 0 {name=l77 sig_type=std_logic lab=cmp_b_p0}
C {lab_pin.sym} 340 1120 0 0 {name=l78 sig_type=std_logic lab=set}
C {lab_pin.sym} 380 1090 0 0 {name=l79 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 380 1120 0 0 {name=l80 sig_type=std_logic lab=vdda}
T {SR latch} 405 1155 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 1280 0 0 {name=MP12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1310 0 0 {name=l81 sig_type=std_logic lab=cmp_b}
C {lab_pin.sym} 340 1280 0 0 {name=l82 sig_type=std_logic lab=cmp}
C {lab_pin.sym} 380 1250 0 0 {name=l83 sig_type=std_logic lab=cmp_b_p0}
C {lab_pin.sym} 380 1280 0 0 {name=l84 sig_type=std_logic lab=vdda}
T {SR latch} 405 1315 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1440 0 0 {name=MN10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1410 0 0 {name=l85 sig_type=std_logic lab=cmp_b}
C {lab_pin.sym} 340 1440 0 0 {name=l86 sig_type=std_logic lab=set}
C {lab_pin.sym} 380 1470 0 0 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 1440 0 0 {name=l88 sig_type=std_logic lab=vss}
T {SR latch} 405 1475 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1600 0 0 {name=MN11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1570 0 0 {name=l89 sig_type=std_logic lab=cmp_b}
C {lab_pin.sym} 340 1600 0 0 {name=l90 sig_type=std_logic lab=cmp}
C {lab_pin.sym} 380 1630 0 0 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 1600 0 0 {name=l92 sig_type=std_logic lab=vss}
T {SR latch} 405 1635 0 0 0.2 0.2 {layer=8}
