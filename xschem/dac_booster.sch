v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {dac_booster: one bootstrapped gate, vss while en is low and near vref + vdds while en is high} 0 -360 0 0 0.3 0.3 {}
T {en is the bottom plate of Cb. While en is low the top plate charges to vref and g is held at en.} 0 -320 0 0 0.3 0.3 {}
T {As en rises, the top plate rises to vref + vdds and the pass device, whose gate sits at vref, joins it to g.} 0 -280 0 0 0.3 0.3 {}
T {Sized for 20 fF of switch gate. Larger gates take copies (m), so every boosted edge has the same shape.} 0 -240 0 0 0.3 0.3 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=en}
C {opin.sym} -200 40 0 0 {name=p2 lab=g}
C {iopin.sym} -200 80 0 0 {name=p3 lab=vref}
C {iopin.sym} -200 120 0 0 {name=p4 lab=vdds}
C {iopin.sym} -200 160 0 0 {name=p5 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=Cb model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=top}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=en}
T {bootstrap capacitor, about 200 fF, ten times the gate} 45 35 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 160 0 0 {name=MPR l=0.25u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 0 {name=l3 sig_type=std_logic lab=top}
C {lab_pin.sym} -20 160 0 0 {name=l4 sig_type=std_logic lab=g}
C {lab_pin.sym} 20 130 0 0 {name=l5 sig_type=std_logic lab=vref}
C {lab_pin.sym} 20 160 0 0 {name=l6 sig_type=std_logic lab=top}
T {recharges the top plate to vref while g is low; L of 0.25 um passes 0.6 V best at ss_cold} 45 195 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 320 0 0 {name=MPP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 350 0 0 {name=l7 sig_type=std_logic lab=g}
C {lab_pin.sym} -20 320 0 0 {name=l8 sig_type=std_logic lab=vref}
C {lab_pin.sym} 20 290 0 0 {name=l9 sig_type=std_logic lab=top}
C {lab_pin.sym} 20 320 0 0 {name=l10 sig_type=std_logic lab=top}
T {pass device; its gate on vref keeps it off while the top plate sits at vref, and within vdds of both ends} 45 355 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 480 0 0 {name=MNX l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 0 {name=l11 sig_type=std_logic lab=g}
C {lab_pin.sym} -20 480 0 0 {name=l12 sig_type=std_logic lab=vdds}
C {lab_pin.sym} 20 510 0 0 {name=l13 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 480 0 0 {name=l14 sig_type=std_logic lab=vss}
T {holds g at en while off, and drags g down with en, so that no pair sees more than vdds} 45 515 0 0 0.2 0.2 {layer=8}
