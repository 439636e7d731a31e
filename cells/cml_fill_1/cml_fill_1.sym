* Written by gen/weft.tcl schematic cml_fill_1
v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
G {}
V {}
S {}
E {}
B 4 -60 -20 60 60 {}
L 4 -80 20 -60 20 {}
T {VBN} -55 14 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=VBN dir=in}
L 4 60 20 80 20 {}
T {VCC} 55 14 0 1 0.2 0.2 {}
B 5 77.5 17.5 82.5 22.5 {name=VCC dir=inout}
L 4 60 40 80 40 {}
T {VEE} 55 34 0 1 0.2 0.2 {}
B 5 77.5 37.5 82.5 42.5 {name=VEE dir=inout}
T {@symname} -55 -16 0 0 0.2 0.2 {}
T {@name} -55 -32 0 0 0.2 0.2 {}
