v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=vref}
C {iopin.sym} -200 40 0 0 {name=p2 lab=vdda}
C {iopin.sym} -200 80 0 0 {name=p3 lab=vdds}
C {iopin.sym} -200 120 0 0 {name=p4 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=vref}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=vss}
