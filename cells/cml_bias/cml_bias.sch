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
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=QD model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -30 0 0 {name=l4 sig_type=std_logic lab=VCC}
C {lab_pin.sym} -20 0 0 0 {name=l5 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 20 30 0 0 {name=l6 sig_type=std_logic lab=B}
C {lab_pin.sym} 20 0 0 0 {name=l7 sig_type=std_logic lab=VEE}
C {sg13g2_pr/npn13G2.sym} 200 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 -30 0 0 {name=l8 sig_type=std_logic lab=C2}
C {lab_pin.sym} 180 0 0 0 {name=l9 sig_type=std_logic lab=B}
C {lab_pin.sym} 220 30 0 0 {name=l10 sig_type=std_logic lab=D}
C {lab_pin.sym} 220 0 0 0 {name=l11 sig_type=std_logic lab=VEE}
C {sg13g2_pr/npn13G2.sym} 400 0 0 0 {name=Q1_1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 -30 0 0 {name=l12 sig_type=std_logic lab=C1}
C {lab_pin.sym} 380 0 0 0 {name=l13 sig_type=std_logic lab=B}
C {lab_pin.sym} 420 30 0 0 {name=l14 sig_type=std_logic lab=P}
C {lab_pin.sym} 420 0 0 0 {name=l15 sig_type=std_logic lab=VEE}
C {sg13g2_pr/npn13G2.sym} 600 0 0 0 {name=Q1_2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 -30 0 0 {name=l16 sig_type=std_logic lab=C1}
C {lab_pin.sym} 580 0 0 0 {name=l17 sig_type=std_logic lab=B}
C {lab_pin.sym} 620 30 0 0 {name=l18 sig_type=std_logic lab=P}
C {lab_pin.sym} 620 0 0 0 {name=l19 sig_type=std_logic lab=VEE}
C {sg13g2_pr/npn13G2.sym} 800 0 0 0 {name=Q1_3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 -30 0 0 {name=l20 sig_type=std_logic lab=C1}
C {lab_pin.sym} 780 0 0 0 {name=l21 sig_type=std_logic lab=B}
C {lab_pin.sym} 820 30 0 0 {name=l22 sig_type=std_logic lab=P}
C {lab_pin.sym} 820 0 0 0 {name=l23 sig_type=std_logic lab=VEE}
C {sg13g2_pr/npn13G2.sym} 1000 0 0 0 {name=Q1_4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1020 -30 0 0 {name=l24 sig_type=std_logic lab=C1}
C {lab_pin.sym} 980 0 0 0 {name=l25 sig_type=std_logic lab=B}
C {lab_pin.sym} 1020 30 0 0 {name=l26 sig_type=std_logic lab=P}
C {lab_pin.sym} 1020 0 0 0 {name=l27 sig_type=std_logic lab=VEE}
C {sg13g2_pr/npn13G2.sym} 1200 0 0 0 {name=Q1_5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 -30 0 0 {name=l28 sig_type=std_logic lab=C1}
C {lab_pin.sym} 1180 0 0 0 {name=l29 sig_type=std_logic lab=B}
C {lab_pin.sym} 1220 30 0 0 {name=l30 sig_type=std_logic lab=P}
C {lab_pin.sym} 1220 0 0 0 {name=l31 sig_type=std_logic lab=VEE}
C {sg13g2_pr/npn13G2.sym} 1400 0 0 0 {name=Q1_6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1420 -30 0 0 {name=l32 sig_type=std_logic lab=C1}
C {lab_pin.sym} 1380 0 0 0 {name=l33 sig_type=std_logic lab=B}
C {lab_pin.sym} 1420 30 0 0 {name=l34 sig_type=std_logic lab=P}
C {lab_pin.sym} 1420 0 0 0 {name=l35 sig_type=std_logic lab=VEE}
C {sg13g2_pr/npn13G2.sym} 1600 0 0 0 {name=Q1_7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1620 -30 0 0 {name=l36 sig_type=std_logic lab=C1}
C {lab_pin.sym} 1580 0 0 0 {name=l37 sig_type=std_logic lab=B}
C {lab_pin.sym} 1620 30 0 0 {name=l38 sig_type=std_logic lab=P}
C {lab_pin.sym} 1620 0 0 0 {name=l39 sig_type=std_logic lab=VEE}
C {sg13g2_pr/npn13G2.sym} 1800 0 0 0 {name=Q1_8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1820 -30 0 0 {name=l40 sig_type=std_logic lab=C1}
C {lab_pin.sym} 1780 0 0 0 {name=l41 sig_type=std_logic lab=B}
C {lab_pin.sym} 1820 30 0 0 {name=l42 sig_type=std_logic lab=P}
C {lab_pin.sym} 1820 0 0 0 {name=l43 sig_type=std_logic lab=VEE}
C {sg13g2_pr/rppd.sym} 2000 0 0 0 {name=R1 model=rppd spiceprefix=X b=0 m=1 w=2u l=2.73u body=VEE}
C {lab_pin.sym} 2000 -30 0 0 {name=l44 sig_type=std_logic lab=P}
C {lab_pin.sym} 2000 30 0 0 {name=l45 sig_type=std_logic lab=D}
C {sg13g2_pr/rppd.sym} 2200 0 0 0 {name=RREF model=rppd spiceprefix=X b=0 m=1 w=2u l=8.69u body=VEE}
C {lab_pin.sym} 2200 -30 0 0 {name=l46 sig_type=std_logic lab=B}
C {lab_pin.sym} 2200 30 0 0 {name=l47 sig_type=std_logic lab=D}
C {sg13g2_pr/npn13G2.sym} 2400 0 0 0 {name=QDUM1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2420 -30 0 0 {name=l48 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 2380 0 0 0 {name=l49 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 2420 30 0 0 {name=l50 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 2420 0 0 0 {name=l51 sig_type=std_logic lab=VEE}
C {sg13g2_pr/npn13G2.sym} 2600 0 0 0 {name=QDUM2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2620 -30 0 0 {name=l52 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 2580 0 0 0 {name=l53 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 2620 30 0 0 {name=l54 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 2620 0 0 0 {name=l55 sig_type=std_logic lab=VEE}
C {sg13g2_pr/npn13G2.sym} 2800 0 0 0 {name=QS1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2820 -30 0 0 {name=l56 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 2780 0 0 0 {name=l57 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 2820 30 0 0 {name=l58 sig_type=std_logic lab=S1}
C {lab_pin.sym} 2820 0 0 0 {name=l59 sig_type=std_logic lab=VEE}
C {sg13g2_pr/npn13G2.sym} 3000 0 0 0 {name=QS2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3020 -30 0 0 {name=l60 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 2980 0 0 0 {name=l61 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 3020 30 0 0 {name=l62 sig_type=std_logic lab=S2}
C {lab_pin.sym} 3020 0 0 0 {name=l63 sig_type=std_logic lab=VEE}
C {sg13g2_pr/rppd.sym} 3200 0 0 0 {name=RC1 model=rppd spiceprefix=X b=0 m=1 w=2u l=12.35u body=VEE}
C {lab_pin.sym} 3200 -30 0 0 {name=l64 sig_type=std_logic lab=S1}
C {lab_pin.sym} 3200 30 0 0 {name=l65 sig_type=std_logic lab=C1}
C {sg13g2_pr/rppd.sym} 3400 0 0 0 {name=RC2 model=rppd spiceprefix=X b=0 m=1 w=2u l=12.35u body=VEE}
C {lab_pin.sym} 3400 -30 0 0 {name=l66 sig_type=std_logic lab=S2}
C {lab_pin.sym} 3400 30 0 0 {name=l67 sig_type=std_logic lab=C2}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 0 0 0 {name=MM model=sg13_lv_nmos spiceprefix=X m=1 w=19.2u l=1u ng=8}
C {lab_pin.sym} 3620 -30 0 0 {name=l68 sig_type=std_logic lab=D}
C {lab_pin.sym} 3580 0 0 0 {name=l69 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 3620 30 0 0 {name=l70 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 3620 0 0 0 {name=l71 sig_type=std_logic lab=VEE}
C {sg13g2_pr/npn13G2.sym} 3800 0 0 0 {name=QL1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3820 -30 0 0 {name=l72 sig_type=std_logic lab=O1}
C {lab_pin.sym} 3780 0 0 0 {name=l73 sig_type=std_logic lab=C1}
C {lab_pin.sym} 3820 30 0 0 {name=l74 sig_type=std_logic lab=T}
C {lab_pin.sym} 3820 0 0 0 {name=l75 sig_type=std_logic lab=VEE}
C {sg13g2_pr/npn13G2.sym} 4000 0 0 0 {name=QL2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 4020 -30 0 0 {name=l76 sig_type=std_logic lab=B}
C {lab_pin.sym} 3980 0 0 0 {name=l77 sig_type=std_logic lab=C2}
C {lab_pin.sym} 4020 30 0 0 {name=l78 sig_type=std_logic lab=T}
C {lab_pin.sym} 4020 0 0 0 {name=l79 sig_type=std_logic lab=VEE}
C {sg13g2_pr/rppd.sym} 4200 0 0 0 {name=RL1 model=rppd spiceprefix=X b=0 m=1 w=1u l=21.14u body=VEE}
C {lab_pin.sym} 4200 -30 0 0 {name=l80 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 4200 30 0 0 {name=l81 sig_type=std_logic lab=O1}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 0 0 0 {name=MT model=sg13_lv_nmos spiceprefix=X m=1 w=3.84u l=1u ng=2}
C {lab_pin.sym} 4420 -30 0 0 {name=l82 sig_type=std_logic lab=T}
C {lab_pin.sym} 4380 0 0 0 {name=l83 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 4420 30 0 0 {name=l84 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 4420 0 0 0 {name=l85 sig_type=std_logic lab=VEE}
C {sg13g2_pr/npn13G2.sym} 4600 0 0 0 {name=QF model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 4620 -30 0 0 {name=l86 sig_type=std_logic lab=B}
C {lab_pin.sym} 4580 0 0 0 {name=l87 sig_type=std_logic lab=O1}
C {lab_pin.sym} 4620 30 0 0 {name=l88 sig_type=std_logic lab=F}
C {lab_pin.sym} 4620 0 0 0 {name=l89 sig_type=std_logic lab=VEE}
C {sg13g2_pr/rppd.sym} 4800 0 0 0 {name=RF model=rppd spiceprefix=X b=0 m=1 w=1u l=10.24u body=VEE}
C {lab_pin.sym} 4800 -30 0 0 {name=l90 sig_type=std_logic lab=F}
C {lab_pin.sym} 4800 30 0 0 {name=l91 sig_type=std_logic lab=VEE}
C {sg13g2_pr/rppd.sym} 5000 0 0 0 {name=RB model=rppd spiceprefix=X b=0 m=1 w=0.5u l=35.17u body=VEE}
C {lab_pin.sym} 5000 -30 0 0 {name=l92 sig_type=std_logic lab=O1}
C {lab_pin.sym} 5000 30 0 0 {name=l93 sig_type=std_logic lab=F}
C {sg13g2_pr/rppd.sym} 5200 0 0 0 {name=RV model=rppd spiceprefix=X b=0 m=1 w=0.5u l=19.42u body=VEE}
C {lab_pin.sym} 5200 -30 0 0 {name=l94 sig_type=std_logic lab=F}
C {lab_pin.sym} 5200 30 0 0 {name=l95 sig_type=std_logic lab=VBN}
C {sg13g2_pr/sg13_lv_nmos.sym} 5400 0 0 0 {name=MV model=sg13_lv_nmos spiceprefix=X m=1 w=40u l=6u ng=8}
C {lab_pin.sym} 5420 -30 0 0 {name=l96 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 5380 0 0 0 {name=l97 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 5420 30 0 0 {name=l98 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 5420 0 0 0 {name=l99 sig_type=std_logic lab=VEE}
C {sg13g2_pr/npn13G2.sym} 5600 0 0 0 {name=QST model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 5620 -30 0 0 {name=l100 sig_type=std_logic lab=B}
C {lab_pin.sym} 5580 0 0 0 {name=l101 sig_type=std_logic lab=D}
C {lab_pin.sym} 5620 30 0 0 {name=l102 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 5620 0 0 0 {name=l103 sig_type=std_logic lab=VEE}
C {sg13g2_pr/npn13G2.sym} 5800 0 0 0 {name=QX model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 5820 -30 0 0 {name=l104 sig_type=std_logic lab=O1}
C {lab_pin.sym} 5780 0 0 0 {name=l105 sig_type=std_logic lab=B}
C {lab_pin.sym} 5820 30 0 0 {name=l106 sig_type=std_logic lab=X}
C {lab_pin.sym} 5820 0 0 0 {name=l107 sig_type=std_logic lab=VEE}
C {sg13g2_pr/rppd.sym} 6000 0 0 0 {name=RX model=rppd spiceprefix=X b=0 m=1 w=2u l=3.6u body=VEE}
C {lab_pin.sym} 6000 -30 0 0 {name=l108 sig_type=std_logic lab=X}
C {lab_pin.sym} 6000 30 0 0 {name=l109 sig_type=std_logic lab=C2}
