* Written by gen/weft.tcl schematic cml_bias
v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {opin.sym} -200 0 0 0 {name=p1 lab=VBN}
C {iopin.sym} -200 40 0 0 {name=p2 lab=VCC}
C {iopin.sym} -200 80 0 0 {name=p3 lab=VEE}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RR1 model=rppd spiceprefix=X b=0 m=1 w=2.34u l=7.39u body=VEE}
C {lab_pin.sym} 0 -30 0 0 {name=l4 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 0 30 0 0 {name=l5 sig_type=std_logic lab=R1}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=RR2 model=rppd spiceprefix=X b=0 m=1 w=2.34u l=7.39u body=VEE}
C {lab_pin.sym} 200 -30 0 0 {name=l6 sig_type=std_logic lab=R1}
C {lab_pin.sym} 200 30 0 0 {name=l7 sig_type=std_logic lab=VBN}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MM model=sg13_lv_nmos spiceprefix=X m=1 w=19.2u l=1u ng=8}
C {lab_pin.sym} 420 -30 0 0 {name=l8 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 380 0 0 0 {name=l9 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 420 30 0 0 {name=l10 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 420 0 0 0 {name=l11 sig_type=std_logic lab=VEE}
