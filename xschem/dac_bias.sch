v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {dac_bias: vref forced across an rppd, mirrored into the nbias diode} 0 -340 0 0 0.5 0.5 {}
T {The unit is vref / RR, about 10 uA, within a factor of 1.3 over the corners. nbias is the gate of MN1, 4 um by 1 um; copies use the same finger.} 0 -280 0 0 0.3 0.3 {}
T {The forcing loop has its dominant pole at o (CO to vdda) and about 73 degrees; MS1 to MS3 pull o low while nbias is down.} 0 -240 0 0 0.3 0.3 {}
C {opin.sym} -200 0 0 0 {name=p1 lab=nbias}
C {ipin.sym} -200 40 0 0 {name=p2 lab=vref}
C {iopin.sym} -200 80 0 0 {name=p3 lab=vdda}
C {iopin.sym} -200 120 0 0 {name=p4 lab=vss}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RR w=0.5u l=128u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=r}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=vss}
T {about 60 kohm, so vref gives 10 uA at tt} 45 35 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 160 0 0 {name=MPR l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 0 {name=l3 sig_type=std_logic lab=r}
C {lab_pin.sym} -20 160 0 0 {name=l4 sig_type=std_logic lab=o}
C {lab_pin.sym} 20 130 0 0 {name=l5 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 20 160 0 0 {name=l6 sig_type=std_logic lab=vdda}
T {forcing device, one unit} 45 195 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 320 0 0 {name=MPC l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 350 0 0 {name=l7 sig_type=std_logic lab=nbias}
C {lab_pin.sym} -20 320 0 0 {name=l8 sig_type=std_logic lab=o}
C {lab_pin.sym} 20 290 0 0 {name=l9 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 20 320 0 0 {name=l10 sig_type=std_logic lab=vdda}
T {copy of MPR into the diode} 45 355 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 480 0 0 {name=MN1 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 0 {name=l11 sig_type=std_logic lab=nbias}
C {lab_pin.sym} -20 480 0 0 {name=l12 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 20 510 0 0 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 480 0 0 {name=l14 sig_type=std_logic lab=vss}
T {reference diode; 4 um keeps the tail of the buffer in saturation at ss_cold} 45 515 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 640 0 0 {name=MA1 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 610 0 0 {name=l15 sig_type=std_logic lab=da}
C {lab_pin.sym} -20 640 0 0 {name=l16 sig_type=std_logic lab=r}
C {lab_pin.sym} 20 670 0 0 {name=l17 sig_type=std_logic lab=ta}
C {lab_pin.sym} 20 640 0 0 {name=l18 sig_type=std_logic lab=vss}
T {r on the diode side, so a rise at r lifts o and cuts MPR} 45 675 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MA2 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l19 sig_type=std_logic lab=o}
C {lab_pin.sym} -20 800 0 0 {name=l20 sig_type=std_logic lab=vref}
C {lab_pin.sym} 20 830 0 0 {name=l21 sig_type=std_logic lab=ta}
C {lab_pin.sym} 20 800 0 0 {name=l22 sig_type=std_logic lab=vss}
T {long pair: low gm, so CO can stay small} 45 835 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 960 0 0 {name=MAT l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 0 {name=l23 sig_type=std_logic lab=ta}
C {lab_pin.sym} -20 960 0 0 {name=l24 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 20 990 0 0 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 960 0 0 {name=l26 sig_type=std_logic lab=vss}
T {tail, one unit from its own output} 45 995 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1120 0 0 {name=MA3 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1150 0 0 {name=l27 sig_type=std_logic lab=da}
C {lab_pin.sym} -20 1120 0 0 {name=l28 sig_type=std_logic lab=da}
C {lab_pin.sym} 20 1090 0 0 {name=l29 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 20 1120 0 0 {name=l30 sig_type=std_logic lab=vdda}
T {mirror load} 45 1155 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1280 0 0 {name=MA4 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1310 0 0 {name=l31 sig_type=std_logic lab=o}
C {lab_pin.sym} -20 1280 0 0 {name=l32 sig_type=std_logic lab=da}
C {lab_pin.sym} 20 1250 0 0 {name=l33 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 20 1280 0 0 {name=l34 sig_type=std_logic lab=vdda}
T {mirror load} 45 1315 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 0 1440 0 0 {name=CO model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1410 0 0 {name=l35 sig_type=std_logic lab=o}
C {lab_pin.sym} 0 1470 0 0 {name=l36 sig_type=std_logic lab=vdda}
T {1.35 pF to vdda: dominant pole, and o follows vdda} 45 1475 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=MS1 l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1630 0 0 {name=l37 sig_type=std_logic lab=st}
C {lab_pin.sym} -20 1600 0 0 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1570 0 0 {name=l39 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 20 1600 0 0 {name=l40 sig_type=std_logic lab=vdda}
T {weak pull-up, about 1 uA} 45 1635 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1760 0 0 {name=MS2 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1730 0 0 {name=l41 sig_type=std_logic lab=st}
C {lab_pin.sym} -20 1760 0 0 {name=l42 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 20 1790 0 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1760 0 0 {name=l44 sig_type=std_logic lab=vss}
T {releases st once nbias is up} 45 1795 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 0 0 0 {name=MS3 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -30 0 0 {name=l45 sig_type=std_logic lab=o}
C {lab_pin.sym} 340 0 0 0 {name=l46 sig_type=std_logic lab=st}
C {lab_pin.sym} 380 30 0 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 0 0 0 {name=l48 sig_type=std_logic lab=vss}
T {pulls o low while st is high} 405 35 0 0 0.2 0.2 {layer=8}
