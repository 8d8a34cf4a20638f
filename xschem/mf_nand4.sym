v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -30 -30 -30 {}
L 4 -60 -10 -30 -10 {}
L 4 -60 10 -30 10 {}
L 4 -60 30 -30 30 {}
L 4 -30 -40 -30 40 {}
L 4 -30 -40 0 -40 {}
L 4 -30 40 0 40 {}
A 4 0 0 40 270 180 {}
A 4 45 0 5 0 360 {}
L 4 50 0 80 0 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
B 5 -62.5 -32.5 -57.5 -27.5 {name=A dir=in}
B 5 -62.5 -12.5 -57.5 -7.5 {name=B dir=in}
B 5 -62.5 7.5 -57.5 12.5 {name=C dir=in}
B 5 -62.5 27.5 -57.5 32.5 {name=D dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=Y dir=out}
T {A} -27 -36 0 0 0.12 0.12 {layer=7}
T {B} -27 -16 0 0 0.12 0.12 {layer=7}
T {C} -27 4 0 0 0.12 0.12 {layer=7}
T {D} -27 24 0 0 0.12 0.12 {layer=7}
T {@name} -5 -60 0 1 0.2 0.2 {}
T {@symname} -5 48 0 1 0.2 0.2 {}
T {N 3/0.5  P 2/0.5} 5 48 0 0 0.15 0.15 {layer=13}
