v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {dac_plategate_ofs: br and bg of one bit with a phase-3 level o; one copy drives bit 5's switch gates} 0 -280 0 0 0.3 0.3 {}
T {br = d and A, or o and C, or d and o; bg is the same for the complements. Same edges as dac_plategate.} 0 -240 0 0 0.3 0.3 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=d}
C {ipin.sym} -200 40 0 0 {name=p2 lab=db}
C {ipin.sym} -200 80 0 0 {name=p3 lab=o}
C {ipin.sym} -200 120 0 0 {name=p4 lab=ab}
C {ipin.sym} -200 160 0 0 {name=p5 lab=cb}
C {opin.sym} -200 200 0 0 {name=p6 lab=br}
C {opin.sym} -200 240 0 0 {name=p7 lab=bg}
C {iopin.sym} -200 280 0 0 {name=p8 lab=vdds}
C {iopin.sym} -200 320 0 0 {name=p9 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNob l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=ob}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=o}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {o complement, one per copy, so it is as strong as the gates it drives} 45 35 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 160 0 0 {name=MPob l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 0 {name=l5 sig_type=std_logic lab=ob}
C {lab_pin.sym} -20 160 0 0 {name=l6 sig_type=std_logic lab=o}
C {lab_pin.sym} 20 130 0 0 {name=l7 sig_type=std_logic lab=vdds}
C {lab_pin.sym} 20 160 0 0 {name=l8 sig_type=std_logic lab=vdds}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 320 0 0 {name=MNbr_a l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l9 sig_type=std_logic lab=brn}
C {lab_pin.sym} -20 320 0 0 {name=l10 sig_type=std_logic lab=ob}
C {lab_pin.sym} 20 350 0 0 {name=l11 sig_type=std_logic lab=brn_na}
C {lab_pin.sym} 20 320 0 0 {name=l12 sig_type=std_logic lab=vss}
T {br = not (not o and not A, or not d and not C)} 45 355 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 480 0 0 {name=MNbr_b l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 0 {name=l13 sig_type=std_logic lab=brn_na}
C {lab_pin.sym} -20 480 0 0 {name=l14 sig_type=std_logic lab=ab}
C {lab_pin.sym} 20 510 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 480 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 640 0 0 {name=MNbr_c l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 610 0 0 {name=l17 sig_type=std_logic lab=brn}
C {lab_pin.sym} -20 640 0 0 {name=l18 sig_type=std_logic lab=db}
C {lab_pin.sym} 20 670 0 0 {name=l19 sig_type=std_logic lab=brn_nc}
C {lab_pin.sym} 20 640 0 0 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MNbr_d l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l21 sig_type=std_logic lab=brn_nc}
C {lab_pin.sym} -20 800 0 0 {name=l22 sig_type=std_logic lab=cb}
C {lab_pin.sym} 20 830 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 800 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 960 0 0 {name=MPbr_a l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 990 0 0 {name=l25 sig_type=std_logic lab=brn_p}
C {lab_pin.sym} -20 960 0 0 {name=l26 sig_type=std_logic lab=ob}
C {lab_pin.sym} 20 930 0 0 {name=l27 sig_type=std_logic lab=vdds}
C {lab_pin.sym} 20 960 0 0 {name=l28 sig_type=std_logic lab=vdds}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1120 0 0 {name=MPbr_b l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1150 0 0 {name=l29 sig_type=std_logic lab=brn_p}
C {lab_pin.sym} -20 1120 0 0 {name=l30 sig_type=std_logic lab=ab}
C {lab_pin.sym} 20 1090 0 0 {name=l31 sig_type=std_logic lab=vdds}
C {lab_pin.sym} 20 1120 0 0 {name=l32 sig_type=std_logic lab=vdds}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1280 0 0 {name=MPbr_c l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1310 0 0 {name=l33 sig_type=std_logic lab=brn}
C {lab_pin.sym} -20 1280 0 0 {name=l34 sig_type=std_logic lab=db}
C {lab_pin.sym} 20 1250 0 0 {name=l35 sig_type=std_logic lab=brn_p}
C {lab_pin.sym} 20 1280 0 0 {name=l36 sig_type=std_logic lab=vdds}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1440 0 0 {name=MPbr_d l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 0 {name=l37 sig_type=std_logic lab=brn}
C {lab_pin.sym} -20 1440 0 0 {name=l38 sig_type=std_logic lab=cb}
C {lab_pin.sym} 20 1410 0 0 {name=l39 sig_type=std_logic lab=brn_p}
C {lab_pin.sym} 20 1440 0 0 {name=l40 sig_type=std_logic lab=vdds}
C {sg13g2_pr/rppd.sym} 0 1600 0 0 {name=Rbr w=0.5u l=80u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1570 0 0 {name=l41 sig_type=std_logic lab=brn}
C {lab_pin.sym} 0 1630 0 0 {name=l42 sig_type=std_logic lab=br}
T {as in dac_plategate, longer because the complex gate is stronger} 45 1635 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1760 0 0 {name=MNbg_a l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1730 0 0 {name=l43 sig_type=std_logic lab=bgn}
C {lab_pin.sym} -20 1760 0 0 {name=l44 sig_type=std_logic lab=o}
C {lab_pin.sym} 20 1790 0 0 {name=l45 sig_type=std_logic lab=bgn_na}
C {lab_pin.sym} 20 1760 0 0 {name=l46 sig_type=std_logic lab=vss}
T {bg = not (o and not A, or d and not C)} 45 1795 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 0 0 0 {name=MNbg_b l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -30 0 0 {name=l47 sig_type=std_logic lab=bgn_na}
C {lab_pin.sym} 340 0 0 0 {name=l48 sig_type=std_logic lab=ab}
C {lab_pin.sym} 380 30 0 0 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 0 0 0 {name=l50 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 160 0 0 {name=MNbg_c l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 130 0 0 {name=l51 sig_type=std_logic lab=bgn}
C {lab_pin.sym} 340 160 0 0 {name=l52 sig_type=std_logic lab=d}
C {lab_pin.sym} 380 190 0 0 {name=l53 sig_type=std_logic lab=bgn_nc}
C {lab_pin.sym} 380 160 0 0 {name=l54 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 320 0 0 {name=MNbg_d l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 290 0 0 {name=l55 sig_type=std_logic lab=bgn_nc}
C {lab_pin.sym} 340 320 0 0 {name=l56 sig_type=std_logic lab=cb}
C {lab_pin.sym} 380 350 0 0 {name=l57 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 320 0 0 {name=l58 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 480 0 0 {name=MPbg_a l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 510 0 0 {name=l59 sig_type=std_logic lab=bgn_p}
C {lab_pin.sym} 340 480 0 0 {name=l60 sig_type=std_logic lab=o}
C {lab_pin.sym} 380 450 0 0 {name=l61 sig_type=std_logic lab=vdds}
C {lab_pin.sym} 380 480 0 0 {name=l62 sig_type=std_logic lab=vdds}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 640 0 0 {name=MPbg_b l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 670 0 0 {name=l63 sig_type=std_logic lab=bgn_p}
C {lab_pin.sym} 340 640 0 0 {name=l64 sig_type=std_logic lab=ab}
C {lab_pin.sym} 380 610 0 0 {name=l65 sig_type=std_logic lab=vdds}
C {lab_pin.sym} 380 640 0 0 {name=l66 sig_type=std_logic lab=vdds}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 800 0 0 {name=MPbg_c l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 830 0 0 {name=l67 sig_type=std_logic lab=bgn}
C {lab_pin.sym} 340 800 0 0 {name=l68 sig_type=std_logic lab=d}
C {lab_pin.sym} 380 770 0 0 {name=l69 sig_type=std_logic lab=bgn_p}
C {lab_pin.sym} 380 800 0 0 {name=l70 sig_type=std_logic lab=vdds}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 960 0 0 {name=MPbg_d l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 990 0 0 {name=l71 sig_type=std_logic lab=bgn}
C {lab_pin.sym} 340 960 0 0 {name=l72 sig_type=std_logic lab=cb}
C {lab_pin.sym} 380 930 0 0 {name=l73 sig_type=std_logic lab=bgn_p}
C {lab_pin.sym} 380 960 0 0 {name=l74 sig_type=std_logic lab=vdds}
C {sg13g2_pr/rppd.sym} 360 1120 0 0 {name=Rbg w=0.5u l=50u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 360 1090 0 0 {name=l75 sig_type=std_logic lab=bgn}
C {lab_pin.sym} 360 1150 0 0 {name=l76 sig_type=std_logic lab=bg}
T {as in dac_plategate} 405 1155 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 360 1280 0 0 {name=Cbg model=cap_cmim w=3.5u l=3.5u m=1 spiceprefix=X}
C {lab_pin.sym} 360 1250 0 0 {name=l77 sig_type=std_logic lab=bg}
C {lab_pin.sym} 360 1310 0 0 {name=l78 sig_type=std_logic lab=vss}
T {bg pad, as in dac_plategate} 405 1315 0 0 0.2 0.2 {layer=8}
