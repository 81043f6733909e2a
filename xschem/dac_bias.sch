v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {dac_bias: constant-gm reference with start-up} 0 -300 0 0 0.5 0.5 {}
T {nbias is the gate of MN1, one unit of 10 uA at tt in 2 um by 1 um. Copies use the same finger.} 0 -240 0 0 0.3 0.3 {}
C {opin.sym} -200 0 0 0 {name=p1 lab=nbias}
C {iopin.sym} -200 40 0 0 {name=p2 lab=vdda}
C {iopin.sym} -200 80 0 0 {name=p3 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=nbias}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {reference diode, one unit} 45 35 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=MN2 l=1u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 0 {name=l5 sig_type=std_logic lab=pg}
C {lab_pin.sym} -20 160 0 0 {name=l6 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 20 190 0 0 {name=l7 sig_type=std_logic lab=rs}
C {lab_pin.sym} 20 160 0 0 {name=l8 sig_type=std_logic lab=vss}
T {K = 4} 45 195 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 0 320 0 0 {name=RS w=1u l=38u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 0 290 0 0 {name=l9 sig_type=std_logic lab=rs}
C {lab_pin.sym} 0 350 0 0 {name=l10 sig_type=std_logic lab=vss}
T {sets gm of MN1 near 1/RS} 45 355 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 480 0 0 {name=MP1 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 510 0 0 {name=l11 sig_type=std_logic lab=nbias}
C {lab_pin.sym} -20 480 0 0 {name=l12 sig_type=std_logic lab=pg}
C {lab_pin.sym} 20 450 0 0 {name=l13 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 20 480 0 0 {name=l14 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 640 0 0 {name=MP2 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 0 {name=l15 sig_type=std_logic lab=pg}
C {lab_pin.sym} -20 640 0 0 {name=l16 sig_type=std_logic lab=pg}
C {lab_pin.sym} 20 610 0 0 {name=l17 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 20 640 0 0 {name=l18 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MS1 l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 830 0 0 {name=l19 sig_type=std_logic lab=st}
C {lab_pin.sym} -20 800 0 0 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 770 0 0 {name=l21 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 20 800 0 0 {name=l22 sig_type=std_logic lab=vdda}
T {pull-up, about 1 uA; a weaker one leaves st so soft that the operating point fails to converge at ss_cold} 45 835 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 960 0 0 {name=MS2 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 0 {name=l23 sig_type=std_logic lab=st}
C {lab_pin.sym} -20 960 0 0 {name=l24 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 20 990 0 0 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 960 0 0 {name=l26 sig_type=std_logic lab=vss}
T {pulls st low once nbias is up} 45 995 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1120 0 0 {name=MS3 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1090 0 0 {name=l27 sig_type=std_logic lab=pg}
C {lab_pin.sym} -20 1120 0 0 {name=l28 sig_type=std_logic lab=st}
C {lab_pin.sym} 20 1150 0 0 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1120 0 0 {name=l30 sig_type=std_logic lab=vss}
T {pulls pg down while the loop is off} 45 1155 0 0 0.2 0.2 {layer=8}
