v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -10 80 -10 80 120 -80 120 -80 -10 {}
B 5 97.5 7.5 102.5 12.5 {name=N1 dir=inout}
L 4 80 10 100 10 {}
T {N1} 75 4 0 1 0.2 0.2 {}
B 5 97.5 27.5 102.5 32.5 {name=NX dir=inout}
L 4 80 30 100 30 {}
T {NX} 75 24 0 1 0.2 0.2 {}
B 5 97.5 47.5 102.5 52.5 {name=CP dir=inout}
L 4 80 50 100 50 {}
T {CP} 75 44 0 1 0.2 0.2 {}
B 5 97.5 67.5 102.5 72.5 {name=OUT dir=inout}
L 4 80 70 100 70 {}
T {OUT} 75 64 0 1 0.2 0.2 {}
B 5 97.5 87.5 102.5 92.5 {name=VSS dir=inout}
L 4 80 90 100 90 {}
T {VSS} 75 84 0 1 0.2 0.2 {}
T {@symname} 0 125 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 -30 0 0 0.25 0.25 {hcenter=true}
