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
B 5 97.5 7.5 102.5 12.5 {name=VDD dir=inout}
L 4 80 10 100 10 {}
T {VDD} 75 4 0 1 0.2 0.2 {}
B 5 97.5 27.5 102.5 32.5 {name=VSS dir=inout}
L 4 80 30 100 30 {}
T {VSS} 75 24 0 1 0.2 0.2 {}
B 5 -102.5 7.5 -97.5 12.5 {name=VBP dir=in}
L 4 -100 10 -80 10 {}
T {VBP} -75 4 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=GP dir=in}
L 4 -100 30 -80 30 {}
T {GP} -75 24 0 0 0.2 0.2 {}
B 5 -102.5 47.5 -97.5 52.5 {name=GN dir=in}
L 4 -100 50 -80 50 {}
T {GN} -75 44 0 0 0.2 0.2 {}
B 5 97.5 47.5 102.5 52.5 {name=DP dir=out}
L 4 80 50 100 50 {}
T {DP} 75 44 0 1 0.2 0.2 {}
B 5 97.5 67.5 102.5 72.5 {name=DN dir=out}
L 4 80 70 100 70 {}
T {DN} 75 64 0 1 0.2 0.2 {}
B 5 -102.5 67.5 -97.5 72.5 {name=TAIL dir=inout}
L 4 -100 70 -80 70 {}
T {TAIL} -75 64 0 0 0.2 0.2 {}
B 5 97.5 87.5 102.5 92.5 {name=DA dir=out}
L 4 80 90 100 90 {}
T {DA} 75 84 0 1 0.2 0.2 {}
B 5 97.5 107.5 102.5 112.5 {name=DB dir=out}
L 4 80 110 100 110 {}
T {DB} 75 104 0 1 0.2 0.2 {}
B 5 -102.5 87.5 -97.5 92.5 {name=MIR dir=inout}
L 4 -100 90 -80 90 {}
T {MIR} -75 84 0 0 0.2 0.2 {}
T {@symname} 0 125 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 -30 0 0 0.25 0.25 {hcenter=true}
