* Written by gen/weft.tcl schematic cml_buf
v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
G {}
V {}
S {}
E {}
B 4 -60 -20 60 100 {}
L 4 -80 20 -60 20 {}
T {A} -55 14 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=A dir=in}
L 4 -80 40 -60 40 {}
T {A_N} -55 34 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=A_N dir=in}
L 4 60 20 80 20 {}
T {Y} 55 14 0 1 0.2 0.2 {}
B 5 77.5 17.5 82.5 22.5 {name=Y dir=out}
L 4 60 40 80 40 {}
T {Y_N} 55 34 0 1 0.2 0.2 {}
B 5 77.5 37.5 82.5 42.5 {name=Y_N dir=out}
L 4 -80 60 -60 60 {}
T {VBN} -55 54 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=VBN dir=in}
L 4 60 60 80 60 {}
T {VCC} 55 54 0 1 0.2 0.2 {}
B 5 77.5 57.5 82.5 62.5 {name=VCC dir=inout}
L 4 60 80 80 80 {}
T {VEE} 55 74 0 1 0.2 0.2 {}
B 5 77.5 77.5 82.5 82.5 {name=VEE dir=inout}
T {@symname} -55 -16 0 0 0.2 0.2 {}
T {@name} -55 -32 0 0 0.2 0.2 {}
