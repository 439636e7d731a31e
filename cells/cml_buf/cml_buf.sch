* Written by gen/weft.tcl schematic cml_buf
v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -240 0 0 0 {name=p1 lab=A}
C {ipin.sym} -240 40 0 0 {name=p2 lab=A_N}
C {opin.sym} -240 80 0 0 {name=p3 lab=Y}
C {opin.sym} -240 120 0 0 {name=p4 lab=Y_N}
C {ipin.sym} -240 160 0 0 {name=p5 lab=VBN}
C {iopin.sym} -240 200 0 0 {name=p6 lab=VCC}
C {iopin.sym} -240 240 0 0 {name=p7 lab=VEE}
C {sg13g2_pr/npn13G2.sym} -20 160 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 340 160 0 1 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RL1 model=rppd spiceprefix=X b=0 m=1 w=2u l=2.42u body=VEE}
C {sg13g2_pr/rppd.sym} 320 0 0 0 {name=RL2 model=rppd spiceprefix=X b=0 m=1 w=2u l=2.42u body=VEE}
C {sg13g2_pr/rppd.sym} 160 320 0 0 {name=RD model=rppd spiceprefix=X b=0 m=1 w=2u l=6.84u body=VEE}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 480 0 0 {name=MT model=sg13_lv_nmos spiceprefix=X m=1 w=16.32u l=1u ng=8}
N 0 30 0 80 {lab=Y_N}
N 0 80 0 130 {lab=Y_N}
N 0 80 -40 80 {lab=Y_N}
N 160 190 160 290 {lab=E}
N 0 190 160 190 {lab=E}
N 160 190 320 190 {lab=E}
N 160 480 160 510 {lab=VEE}
N 160 510 160 550 {lab=VEE}
N 320 30 320 80 {lab=Y}
N 320 80 320 130 {lab=Y}
N 320 80 360 80 {lab=Y}
N 0 -30 0 -50 {lab=VCC}
N 320 -30 320 -50 {lab=VCC}
N 160 350 160 400 {lab=T}
N 160 400 160 450 {lab=T}
C {lab_pin.sym} -40 80 0 0 {name=l8 sig_type=std_logic lab=Y_N}
C {lab_pin.sym} -40 160 0 0 {name=l9 sig_type=std_logic lab=A}
C {lab_wire.sym} 160 190 0 0 {name=l10 sig_type=std_logic lab=E}
C {lab_pin.sym} 160 550 0 1 {name=l11 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 0 160 0 1 {name=l12 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 320 160 0 0 {name=l13 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 360 80 0 1 {name=l14 sig_type=std_logic lab=Y}
C {lab_pin.sym} 360 160 0 1 {name=l15 sig_type=std_logic lab=A_N}
C {lab_pin.sym} 0 -50 0 1 {name=l16 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 320 -50 0 1 {name=l17 sig_type=std_logic lab=VCC}
C {lab_wire.sym} 160 400 0 0 {name=l18 sig_type=std_logic lab=T}
C {lab_pin.sym} 120 480 0 0 {name=l19 sig_type=std_logic lab=VBN}
