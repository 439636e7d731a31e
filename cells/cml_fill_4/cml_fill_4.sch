* Written by gen/weft.tcl schematic cml_fill_4
v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=VBN}
C {iopin.sym} -200 40 0 0 {name=p2 lab=VCC}
C {iopin.sym} -200 80 0 0 {name=p3 lab=VEE}
