v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -10 80 -10 80 260 -80 260 -80 -10 {}
B 5 97.5 7.5 102.5 12.5 {name=VDD dir=inout}
L 4 80 10 100 10 {}
T {VDD} 75 4 0 1 0.2 0.2 {}
B 5 97.5 27.5 102.5 32.5 {name=VSS dir=inout}
L 4 80 30 100 30 {}
T {VSS} 75 24 0 1 0.2 0.2 {}
B 5 -102.5 7.5 -97.5 12.5 {name=TM1 dir=in}
L 4 -100 10 -80 10 {}
T {TM1} -75 4 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=TM0 dir=in}
L 4 -100 30 -80 30 {}
T {TM0} -75 24 0 0 0.2 0.2 {}
B 5 -102.5 47.5 -97.5 52.5 {name=HEAD dir=in}
L 4 -100 50 -80 50 {}
T {HEAD} -75 44 0 0 0.2 0.2 {}
B 5 97.5 47.5 102.5 52.5 {name=EN_REF dir=out}
L 4 80 50 100 50 {}
T {EN_REF} 75 44 0 1 0.2 0.2 {}
B 5 97.5 67.5 102.5 72.5 {name=EN_REF_B dir=out}
L 4 80 70 100 70 {}
T {EN_REF_B} 75 64 0 1 0.2 0.2 {}
B 5 97.5 87.5 102.5 92.5 {name=EN_IN dir=out}
L 4 80 90 100 90 {}
T {EN_IN} 75 84 0 1 0.2 0.2 {}
B 5 97.5 107.5 102.5 112.5 {name=EN_IN_B dir=out}
L 4 80 110 100 110 {}
T {EN_IN_B} 75 104 0 1 0.2 0.2 {}
B 5 97.5 127.5 102.5 132.5 {name=EN_OUT dir=out}
L 4 80 130 100 130 {}
T {EN_OUT} 75 124 0 1 0.2 0.2 {}
B 5 97.5 147.5 102.5 152.5 {name=EN_OUT_B dir=out}
L 4 80 150 100 150 {}
T {EN_OUT_B} 75 144 0 1 0.2 0.2 {}
B 5 97.5 167.5 102.5 172.5 {name=PD dir=out}
L 4 80 170 100 170 {}
T {PD} 75 164 0 1 0.2 0.2 {}
B 5 97.5 187.5 102.5 192.5 {name=PDB dir=out}
L 4 80 190 100 190 {}
T {PDB} 75 184 0 1 0.2 0.2 {}
B 5 97.5 207.5 102.5 212.5 {name=W dir=out}
L 4 80 210 100 210 {}
T {W} 75 204 0 1 0.2 0.2 {}
B 5 97.5 227.5 102.5 232.5 {name=WB dir=out}
L 4 80 230 100 230 {}
T {WB} 75 224 0 1 0.2 0.2 {}
T {@symname} 0 265 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 -30 0 0 0.25 0.25 {hcenter=true}
