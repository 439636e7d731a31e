* Written by gen/weft.tcl schematic cml_buf
v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=A}
C {ipin.sym} -200 40 0 0 {name=p2 lab=A_N}
C {opin.sym} -200 80 0 0 {name=p3 lab=Y}
C {opin.sym} -200 120 0 0 {name=p4 lab=Y_N}
C {ipin.sym} -200 160 0 0 {name=p5 lab=VBN}
C {iopin.sym} -200 200 0 0 {name=p6 lab=VCC}
C {iopin.sym} -200 240 0 0 {name=p7 lab=VEE}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -30 0 0 {name=l8 sig_type=std_logic lab=Y_N}
C {lab_pin.sym} -20 0 0 0 {name=l9 sig_type=std_logic lab=A}
C {lab_pin.sym} 20 30 0 0 {name=l10 sig_type=std_logic lab=E}
C {lab_pin.sym} 20 0 0 0 {name=l11 sig_type=std_logic lab=VEE}
C {sg13g2_pr/npn13G2.sym} 200 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 -30 0 0 {name=l12 sig_type=std_logic lab=Y}
C {lab_pin.sym} 180 0 0 0 {name=l13 sig_type=std_logic lab=A_N}
C {lab_pin.sym} 220 30 0 0 {name=l14 sig_type=std_logic lab=E}
C {lab_pin.sym} 220 0 0 0 {name=l15 sig_type=std_logic lab=VEE}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=RL1 model=rppd spiceprefix=X b=0 m=1 w=2u l=2.42u body=VEE}
C {lab_pin.sym} 400 -30 0 0 {name=l16 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 400 30 0 0 {name=l17 sig_type=std_logic lab=Y_N}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=RL2 model=rppd spiceprefix=X b=0 m=1 w=2u l=2.42u body=VEE}
C {lab_pin.sym} 600 -30 0 0 {name=l18 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 600 30 0 0 {name=l19 sig_type=std_logic lab=Y}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=RD model=rppd spiceprefix=X b=0 m=1 w=2u l=6.84u body=VEE}
C {lab_pin.sym} 800 -30 0 0 {name=l20 sig_type=std_logic lab=E}
C {lab_pin.sym} 800 30 0 0 {name=l21 sig_type=std_logic lab=T}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MT model=sg13_lv_nmos spiceprefix=X m=1 w=16.32u l=1u ng=8}
C {lab_pin.sym} 1020 -30 0 0 {name=l22 sig_type=std_logic lab=T}
C {lab_pin.sym} 980 0 0 0 {name=l23 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1020 30 0 0 {name=l24 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 1020 0 0 0 {name=l25 sig_type=std_logic lab=VEE}
