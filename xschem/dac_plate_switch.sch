v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {dac_plate_switch: bottom-plate switches of one bit} 0 -300 0 0 0.5 0.5 {}
T {Widths are set per bit by the instance (wr, ngr, wg, ngg, wi).} 0 -240 0 0 0.3 0.3 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=plate}
C {iopin.sym} -200 40 0 0 {name=p2 lab=br}
C {iopin.sym} -200 80 0 0 {name=p3 lab=bg}
C {iopin.sym} -200 120 0 0 {name=p4 lab=vref}
C {iopin.sym} -200 160 0 0 {name=p5 lab=vdds}
C {iopin.sym} -200 200 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MRN l=0.5u w='wr' ng='ngr' m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=plate}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=br}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vref}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {to vref, L = 0.5 um: 45 kohm um at ss_cold where L = 0.13 um is off} 45 35 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 160 0 0 {name=MRP l=0.25u w='wr' ng='ngr' m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 0 {name=l5 sig_type=std_logic lab=plate}
C {lab_pin.sym} -20 160 0 0 {name=l6 sig_type=std_logic lab=br_n}
C {lab_pin.sym} 20 130 0 0 {name=l7 sig_type=std_logic lab=vref}
C {lab_pin.sym} 20 160 0 0 {name=l8 sig_type=std_logic lab=vdds}
T {to vref, L = 0.25 um: 47 kohm um at ss_cold, the best PMOS length} 45 195 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 320 0 0 {name=MG l=0.13u w='wg' ng='ngg' m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l9 sig_type=std_logic lab=plate}
C {lab_pin.sym} -20 320 0 0 {name=l10 sig_type=std_logic lab=bg}
C {lab_pin.sym} 20 350 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 320 0 0 {name=l12 sig_type=std_logic lab=vss}
T {to vss, full vdds of overdrive} 45 355 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 480 0 0 {name=MIP l=0.13u w='2*wi' ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 510 0 0 {name=l13 sig_type=std_logic lab=br_n}
C {lab_pin.sym} -20 480 0 0 {name=l14 sig_type=std_logic lab=br}
C {lab_pin.sym} 20 450 0 0 {name=l15 sig_type=std_logic lab=vdds}
C {lab_pin.sym} 20 480 0 0 {name=l16 sig_type=std_logic lab=vdds}
T {local inverter: turns the PMOS off before bg rises} 45 515 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 640 0 0 {name=MIN l=0.13u w='wi' ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 610 0 0 {name=l17 sig_type=std_logic lab=br_n}
C {lab_pin.sym} -20 640 0 0 {name=l18 sig_type=std_logic lab=br}
C {lab_pin.sym} 20 670 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 640 0 0 {name=l20 sig_type=std_logic lab=vss}
