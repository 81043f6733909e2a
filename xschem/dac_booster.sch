v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {dac_booster: one bootstrapped gate, vss when en is low and near vref + vdds when en is high} 0 -320 0 0 0.3 0.3 {}
T {Sized for 20 fF of switch gate. Larger gates take copies (m), so every boosted edge has the same shape.} 0 -280 0 0 0.3 0.3 {}
T {No device sees more than vdds between two terminals once the gate has settled.} 0 -240 0 0 0.3 0.3 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=en}
C {opin.sym} -200 40 0 0 {name=p2 lab=g}
C {iopin.sym} -200 80 0 0 {name=p3 lab=vref}
C {iopin.sym} -200 120 0 0 {name=p4 lab=vdds}
C {iopin.sym} -200 160 0 0 {name=p5 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=Cb model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=top}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=bot}
T {bootstrap capacitor, about 200 fF, ten times the gate} 45 35 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=MNen l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 0 {name=l3 sig_type=std_logic lab=en_b}
C {lab_pin.sym} -20 160 0 0 {name=l4 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 190 0 0 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 160 0 0 {name=l6 sig_type=std_logic lab=vss}
T {drives the bottom-plate switch and the pull-down} 45 195 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 320 0 0 {name=MPen l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 350 0 0 {name=l7 sig_type=std_logic lab=en_b}
C {lab_pin.sym} -20 320 0 0 {name=l8 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 290 0 0 {name=l9 sig_type=std_logic lab=vdds}
C {lab_pin.sym} 20 320 0 0 {name=l10 sig_type=std_logic lab=vdds}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 480 0 0 {name=MPG l=0.13u w=0.67u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 510 0 0 {name=l11 sig_type=std_logic lab=pg}
C {lab_pin.sym} -20 480 0 0 {name=l12 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 450 0 0 {name=l13 sig_type=std_logic lab=vdds}
C {lab_pin.sym} 20 480 0 0 {name=l14 sig_type=std_logic lab=vdds}
T {pass gate to vdds while off; wide, so the pass device lets go of g quickly and the fall matches a rise} 45 515 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 640 0 0 {name=MNG l=0.13u w=0.34u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 610 0 0 {name=l15 sig_type=std_logic lab=pg}
C {lab_pin.sym} -20 640 0 0 {name=l16 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 670 0 0 {name=l17 sig_type=std_logic lab=bot}
C {lab_pin.sym} 20 640 0 0 {name=l18 sig_type=std_logic lab=vss}
T {pass gate to the bottom plate while on, so it never sees vref + vdds} 45 675 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MNB l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l19 sig_type=std_logic lab=bot}
C {lab_pin.sym} -20 800 0 0 {name=l20 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 20 830 0 0 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 800 0 0 {name=l22 sig_type=std_logic lab=vss}
T {bottom plate to vss while off; wide, because g falls with the plate, which makes the fall as quick as a rise} 45 835 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 960 0 0 {name=MNL l=0.13u w=0.67u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 0 {name=l23 sig_type=std_logic lab=bot}
C {lab_pin.sym} -20 960 0 0 {name=l24 sig_type=std_logic lab=g}
C {lab_pin.sym} 20 990 0 0 {name=l25 sig_type=std_logic lab=vref}
C {lab_pin.sym} 20 960 0 0 {name=l26 sig_type=std_logic lab=vss}
T {lifts the bottom plate to vref once g passes vdds; its gate stays within vdds of the plate} 45 995 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1120 0 0 {name=MPP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1150 0 0 {name=l27 sig_type=std_logic lab=g}
C {lab_pin.sym} -20 1120 0 0 {name=l28 sig_type=std_logic lab=pg}
C {lab_pin.sym} 20 1090 0 0 {name=l29 sig_type=std_logic lab=top}
C {lab_pin.sym} 20 1120 0 0 {name=l30 sig_type=std_logic lab=top}
T {pass device, top plate to the gate} 45 1155 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1280 0 0 {name=MPR l=0.13u w=0.17u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1310 0 0 {name=l31 sig_type=std_logic lab=top}
C {lab_pin.sym} -20 1280 0 0 {name=l32 sig_type=std_logic lab=g}
C {lab_pin.sym} 20 1250 0 0 {name=l33 sig_type=std_logic lab=vdds}
C {lab_pin.sym} 20 1280 0 0 {name=l34 sig_type=std_logic lab=top}
T {recharges the top plate to vdds while the gate is low} 45 1315 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1440 0 0 {name=MNP l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1410 0 0 {name=l35 sig_type=std_logic lab=g}
C {lab_pin.sym} -20 1440 0 0 {name=l36 sig_type=std_logic lab=vdds}
C {lab_pin.sym} 20 1470 0 0 {name=l37 sig_type=std_logic lab=gm}
C {lab_pin.sym} 20 1440 0 0 {name=l38 sig_type=std_logic lab=vss}
T {pull-down cascode: keeps the pull-down within vdds} 45 1475 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=MNQ l=0.13u w=0.35u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 0 {name=l39 sig_type=std_logic lab=gm}
C {lab_pin.sym} -20 1600 0 0 {name=l40 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 20 1630 0 0 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1600 0 0 {name=l42 sig_type=std_logic lab=vss}
T {pull-down; it and MNB set the fall so that g crosses 1.1 V as late as a rising gate does} 45 1635 0 0 0.2 0.2 {layer=8}
