v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -20 -30 -20 {}
L 4 -60 20 -30 20 {}
L 4 -30 -30 -30 30 {}
L 4 -30 -30 0 -30 {}
L 4 -30 30 0 30 {}
A 4 0 0 30 270 180 {}
A 4 35 0 5 0 360 {}
L 4 40 0 60 0 {}
L 4 0 -50 0 -30 {}
L 4 0 30 0 50 {}
B 5 -2.5 -52.5 2.5 -47.5 {name=VDD dir=inout}
B 5 -2.5 47.5 2.5 52.5 {name=VSS dir=inout}
B 5 -62.5 -22.5 -57.5 -17.5 {name=A dir=in}
B 5 -62.5 17.5 -57.5 22.5 {name=B dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=Y dir=out}
T {A} -27 -26 0 0 0.12 0.12 {layer=7}
T {B} -27 14 0 0 0.12 0.12 {layer=7}
T {@name} -5 -50 0 1 0.2 0.2 {}
T {@symname} -5 38 0 1 0.2 0.2 {}
T {N 2/0.5  P 2/0.5} 5 38 0 0 0.15 0.15 {layer=13}
