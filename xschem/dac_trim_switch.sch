v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {dac_trim_switch: one trim capacitor, on its bit's plate or on vss} 0 -260 0 0 0.5 0.5 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=trim}
C {iopin.sym} -200 40 0 0 {name=p2 lab=plate}
C {iopin.sym} -200 80 0 0 {name=p3 lab=cap}
C {iopin.sym} -200 120 0 0 {name=p4 lab=vdds}
C {iopin.sym} -200 160 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MIP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=trim_n}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=trim}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=vdds}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdds}
T {static inverter} 45 35 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=MIN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 0 {name=l5 sig_type=std_logic lab=trim_n}
C {lab_pin.sym} -20 160 0 0 {name=l6 sig_type=std_logic lab=trim}
C {lab_pin.sym} 20 190 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 160 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 320 0 0 {name=MP l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l9 sig_type=std_logic lab=cap}
C {lab_pin.sym} -20 320 0 0 {name=l10 sig_type=std_logic lab=trim}
C {lab_pin.sym} 20 350 0 0 {name=l11 sig_type=std_logic lab=plate}
C {lab_pin.sym} 20 320 0 0 {name=l12 sig_type=std_logic lab=vss}
T {follows the plate: 23 kohm at ss_cold, 0.8 ns into 4 units, where L = 0.13 um passes no vref} 45 355 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 480 0 0 {name=MK l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 0 {name=l13 sig_type=std_logic lab=cap}
C {lab_pin.sym} -20 480 0 0 {name=l14 sig_type=std_logic lab=trim_n}
C {lab_pin.sym} 20 510 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 480 0 0 {name=l16 sig_type=std_logic lab=vss}
T {parks an unused trim on vss} 45 515 0 0 0.2 0.2 {layer=8}
