v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {dac_latch: code bit, transparent while en is high; q and qb both driven} 0 -240 0 0 0.3 0.3 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=d}
C {ipin.sym} -200 40 0 0 {name=p2 lab=en}
C {ipin.sym} -200 80 0 0 {name=p3 lab=en_b}
C {opin.sym} -200 120 0 0 {name=p4 lab=q}
C {opin.sym} -200 160 0 0 {name=p5 lab=qb}
C {iopin.sym} -200 200 0 0 {name=p6 lab=vdds}
C {iopin.sym} -200 240 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNtg l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=s}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=d}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {input switch; d does not change while the latch holds, so s keeps its level} 45 35 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 160 0 0 {name=MPtg l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 0 {name=l5 sig_type=std_logic lab=s}
C {lab_pin.sym} -20 160 0 0 {name=l6 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 20 130 0 0 {name=l7 sig_type=std_logic lab=d}
C {lab_pin.sym} 20 160 0 0 {name=l8 sig_type=std_logic lab=vdds}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 320 0 0 {name=MNqb l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l9 sig_type=std_logic lab=qb}
C {lab_pin.sym} -20 320 0 0 {name=l10 sig_type=std_logic lab=s}
C {lab_pin.sym} 20 350 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 320 0 0 {name=l12 sig_type=std_logic lab=vss}
T {logic, minimum} 45 355 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 480 0 0 {name=MPqb l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 510 0 0 {name=l13 sig_type=std_logic lab=qb}
C {lab_pin.sym} -20 480 0 0 {name=l14 sig_type=std_logic lab=s}
C {lab_pin.sym} 20 450 0 0 {name=l15 sig_type=std_logic lab=vdds}
C {lab_pin.sym} 20 480 0 0 {name=l16 sig_type=std_logic lab=vdds}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 640 0 0 {name=MNq l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 610 0 0 {name=l17 sig_type=std_logic lab=q}
C {lab_pin.sym} -20 640 0 0 {name=l18 sig_type=std_logic lab=qb}
C {lab_pin.sym} 20 670 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 640 0 0 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MPq l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 830 0 0 {name=l21 sig_type=std_logic lab=q}
C {lab_pin.sym} -20 800 0 0 {name=l22 sig_type=std_logic lab=qb}
C {lab_pin.sym} 20 770 0 0 {name=l23 sig_type=std_logic lab=vdds}
C {lab_pin.sym} 20 800 0 0 {name=l24 sig_type=std_logic lab=vdds}
