* Written by gen/weft.tcl schematic cml_bias
v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {opin.sym} -400 0 0 0 {name=p1 lab=VBN}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VCC}
C {iopin.sym} -400 80 0 0 {name=p3 lab=VEE}
C {sg13g2_pr/npn13G2.sym} -20 0 0 0 {name=QD model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 140 320 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 300 320 0 0 {name=Q1_1 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 420 320 0 0 {name=Q1_2 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 540 320 0 0 {name=Q1_3 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 660 320 0 0 {name=Q1_4 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 780 320 0 0 {name=Q1_5 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 900 320 0 0 {name=Q1_6 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1020 320 0 0 {name=Q1_7 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1140 320 0 0 {name=Q1_8 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 740 480 0 0 {name=R1 model=rppd spiceprefix=X b=0 m=1 w=2u l=2.73u body=VEE}
C {sg13g2_pr/rppd.sym} 0 320 0 0 {name=RREF model=rppd spiceprefix=X b=0 m=1 w=2u l=8.69u body=VEE}
C {sg13g2_pr/npn13G2.sym} -180 320 0 0 {name=QDUM1 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1300 320 0 0 {name=QDUM2 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 720 0 0 0 {name=QS1 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 140 0 0 0 {name=QS2 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 740 160 0 0 {name=RC1 model=rppd spiceprefix=X b=0 m=1 w=2u l=12.35u body=VEE}
C {sg13g2_pr/rppd.sym} 160 160 0 0 {name=RC2 model=rppd spiceprefix=X b=0 m=1 w=2u l=12.35u body=VEE}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 640 0 0 {name=MM model=sg13_lv_nmos spiceprefix=X m=1 w=19.2u l=1u ng=8}
C {sg13g2_pr/npn13G2.sym} 1500 320 0 0 {name=QL1 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1860 320 0 1 {name=QL2 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 1520 0 0 0 {name=RL1 model=rppd spiceprefix=X b=0 m=1 w=1u l=21.14u body=VEE}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 480 0 0 {name=MT model=sg13_lv_nmos spiceprefix=X m=1 w=3.84u l=1u ng=2}
C {sg13g2_pr/npn13G2.sym} 1980 320 0 0 {name=QF model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 2000 480 0 0 {name=RF model=rppd spiceprefix=X b=0 m=1 w=1u l=10.24u body=VEE}
C {sg13g2_pr/rppd.sym} 2160 320 0 0 {name=RB model=rppd spiceprefix=X b=0 m=1 w=0.5u l=35.17u body=VEE}
C {sg13g2_pr/rppd.sym} 2160 480 0 0 {name=RV model=rppd spiceprefix=X b=0 m=1 w=0.5u l=19.42u body=VEE}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 640 0 0 {name=MV model=sg13_lv_nmos spiceprefix=X m=1 w=40u l=6u ng=8}
C {sg13g2_pr/npn13G2.sym} 2620 320 0 0 {name=QST model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 2460 320 0 0 {name=QX model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 2480 480 0 0 {name=RX model=rppd spiceprefix=X b=0 m=1 w=2u l=3.6u body=VEE}
N -40 -40 -40 0 {lab=VCC}
N 0 -40 0 -30 {lab=VCC}
N -40 -40 -20 -40 {lab=VCC}
N -20 -40 0 -40 {lab=VCC}
N -20 -40 -20 -80 {lab=VCC}
N 700 -40 700 0 {lab=VCC}
N 740 -40 740 -30 {lab=VCC}
N 700 -40 720 -40 {lab=VCC}
N 720 -40 740 -40 {lab=VCC}
N 720 -40 720 -80 {lab=VCC}
N 120 -40 120 0 {lab=VCC}
N 160 -40 160 -30 {lab=VCC}
N 120 -40 140 -40 {lab=VCC}
N 140 -40 160 -40 {lab=VCC}
N 140 -40 140 -80 {lab=VCC}
N 1520 -30 1520 -50 {lab=VCC}
N 0 30 0 260 {lab=B}
N 0 260 0 290 {lab=B}
N 120 260 120 320 {lab=B}
N 280 260 280 320 {lab=B}
N 400 260 400 320 {lab=B}
N 520 260 520 320 {lab=B}
N 640 260 640 320 {lab=B}
N 760 260 760 320 {lab=B}
N 880 260 880 320 {lab=B}
N 1000 260 1000 320 {lab=B}
N 1120 260 1120 320 {lab=B}
N 0 260 120 260 {lab=B}
N 120 260 280 260 {lab=B}
N 280 260 400 260 {lab=B}
N 400 260 520 260 {lab=B}
N 520 260 640 260 {lab=B}
N 640 260 760 260 {lab=B}
N 760 260 880 260 {lab=B}
N 880 260 1000 260 {lab=B}
N 1000 260 1120 260 {lab=B}
N 0 260 -40 260 {lab=B}
N 1840 290 1840 270 {lab=B}
N 2000 290 2000 270 {lab=B}
N 2640 290 2640 270 {lab=B}
N 160 640 160 670 {lab=VEE}
N 160 670 160 710 {lab=VEE}
N 1680 480 1680 510 {lab=VEE}
N 1680 510 1680 550 {lab=VEE}
N 2320 610 2320 640 {lab=VEE}
N 2320 640 2320 670 {lab=VEE}
N 2320 670 2320 710 {lab=VEE}
N -160 290 -160 270 {lab=VEE}
N -160 350 -160 370 {lab=VEE}
N 1320 290 1320 270 {lab=VEE}
N 1320 350 1320 370 {lab=VEE}
N 2000 510 2000 530 {lab=VEE}
N 160 190 160 240 {lab=C2}
N 160 240 160 290 {lab=C2}
N 160 240 200 240 {lab=C2}
N 2480 510 2480 530 {lab=C2}
N 0 350 0 560 {lab=D}
N 160 350 160 560 {lab=D}
N 160 560 160 610 {lab=D}
N 740 510 740 560 {lab=D}
N 0 560 160 560 {lab=D}
N 160 560 740 560 {lab=D}
N 0 560 -40 560 {lab=D}
N 320 220 320 290 {lab=C1}
N 440 220 440 290 {lab=C1}
N 560 220 560 290 {lab=C1}
N 680 220 680 290 {lab=C1}
N 740 190 740 220 {lab=C1}
N 800 220 800 290 {lab=C1}
N 920 220 920 290 {lab=C1}
N 1040 220 1040 290 {lab=C1}
N 1160 220 1160 290 {lab=C1}
N 320 220 440 220 {lab=C1}
N 440 220 560 220 {lab=C1}
N 560 220 680 220 {lab=C1}
N 680 220 740 220 {lab=C1}
N 740 220 800 220 {lab=C1}
N 800 220 920 220 {lab=C1}
N 920 220 1040 220 {lab=C1}
N 1040 220 1160 220 {lab=C1}
N 1160 220 1200 220 {lab=C1}
N 740 350 740 450 {lab=P}
N 320 350 440 350 {lab=P}
N 440 350 560 350 {lab=P}
N 560 350 680 350 {lab=P}
N 680 350 740 350 {lab=P}
N 740 350 800 350 {lab=P}
N 800 350 920 350 {lab=P}
N 920 350 1040 350 {lab=P}
N 1040 350 1160 350 {lab=P}
N 740 30 740 80 {lab=S1}
N 740 80 740 130 {lab=S1}
N 160 30 160 80 {lab=S2}
N 160 80 160 130 {lab=S2}
N 2160 510 2160 580 {lab=VBN}
N 2280 580 2280 640 {lab=VBN}
N 2640 350 2640 580 {lab=VBN}
N 2160 580 2280 580 {lab=VBN}
N 2280 580 2640 580 {lab=VBN}
N 2640 580 2680 580 {lab=VBN}
N 1520 30 1520 160 {lab=O1}
N 1520 160 1520 290 {lab=O1}
N 1960 160 1960 320 {lab=O1}
N 2160 160 2160 290 {lab=O1}
N 2480 160 2480 290 {lab=O1}
N 1520 160 1960 160 {lab=O1}
N 1960 160 2000 160 {lab=O1}
N 2000 160 2160 160 {lab=O1}
N 2160 160 2480 160 {lab=O1}
N 1680 350 1680 450 {lab=T}
N 1520 350 1680 350 {lab=T}
N 1680 350 1840 350 {lab=T}
N 2000 350 2000 400 {lab=F}
N 2000 400 2000 450 {lab=F}
N 2160 350 2160 400 {lab=F}
N 2160 400 2160 450 {lab=F}
N 2000 400 2080 400 {lab=F}
N 2080 400 2160 400 {lab=F}
N 2480 350 2480 400 {lab=X}
N 2480 400 2480 450 {lab=X}
C {lab_pin.sym} -20 -80 0 1 {name=l4 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 720 -80 0 1 {name=l5 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 140 -80 0 1 {name=l6 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 1520 -50 0 1 {name=l7 sig_type=std_logic lab=VCC}
C {lab_pin.sym} -40 260 0 0 {name=l8 sig_type=std_logic lab=B}
C {lab_pin.sym} 1840 270 0 1 {name=l9 sig_type=std_logic lab=B}
C {lab_pin.sym} 2000 270 0 1 {name=l10 sig_type=std_logic lab=B}
C {lab_pin.sym} 2440 320 0 0 {name=l11 sig_type=std_logic lab=B}
C {lab_pin.sym} 2640 270 0 1 {name=l12 sig_type=std_logic lab=B}
C {lab_pin.sym} 160 710 0 1 {name=l13 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 1680 550 0 1 {name=l14 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 2320 710 0 1 {name=l15 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 0 0 0 1 {name=l16 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 160 320 0 1 {name=l17 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 320 320 0 1 {name=l18 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 440 320 0 1 {name=l19 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 560 320 0 1 {name=l20 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 680 320 0 1 {name=l21 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 800 320 0 1 {name=l22 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 920 320 0 1 {name=l23 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 1040 320 0 1 {name=l24 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 1160 320 0 1 {name=l25 sig_type=std_logic lab=VEE}
C {lab_pin.sym} -160 270 0 1 {name=l26 sig_type=std_logic lab=VEE}
C {lab_pin.sym} -200 320 0 0 {name=l27 sig_type=std_logic lab=VEE}
C {lab_pin.sym} -160 370 0 1 {name=l28 sig_type=std_logic lab=VEE}
C {lab_pin.sym} -160 320 0 1 {name=l29 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 1320 270 0 1 {name=l30 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 1280 320 0 0 {name=l31 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 1320 370 0 1 {name=l32 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 1320 320 0 1 {name=l33 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 740 0 0 1 {name=l34 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 160 0 0 1 {name=l35 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 1520 320 0 1 {name=l36 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 1840 320 0 0 {name=l37 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 2000 320 0 1 {name=l38 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 2000 530 0 1 {name=l39 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 2640 320 0 1 {name=l40 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 2480 320 0 1 {name=l41 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 200 240 0 1 {name=l42 sig_type=std_logic lab=C2}
C {lab_pin.sym} 1880 320 0 1 {name=l43 sig_type=std_logic lab=C2}
C {lab_pin.sym} 2480 530 0 1 {name=l44 sig_type=std_logic lab=C2}
C {lab_pin.sym} -40 560 0 0 {name=l45 sig_type=std_logic lab=D}
C {lab_pin.sym} 2600 320 0 0 {name=l46 sig_type=std_logic lab=D}
C {lab_pin.sym} 1200 220 0 1 {name=l47 sig_type=std_logic lab=C1}
C {lab_pin.sym} 1480 320 0 0 {name=l48 sig_type=std_logic lab=C1}
C {lab_wire.sym} 740 350 0 0 {name=l49 sig_type=std_logic lab=P}
C {lab_wire.sym} 740 80 0 0 {name=l50 sig_type=std_logic lab=S1}
C {lab_wire.sym} 160 80 0 0 {name=l51 sig_type=std_logic lab=S2}
C {lab_pin.sym} 2680 580 0 1 {name=l52 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 120 640 0 0 {name=l53 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1640 480 0 0 {name=l54 sig_type=std_logic lab=VBN}
C {lab_wire.sym} 2000 160 0 0 {name=l55 sig_type=std_logic lab=O1}
C {lab_wire.sym} 1680 350 0 0 {name=l56 sig_type=std_logic lab=T}
C {lab_wire.sym} 2080 400 0 0 {name=l57 sig_type=std_logic lab=F}
C {lab_wire.sym} 2480 400 0 0 {name=l58 sig_type=std_logic lab=X}
