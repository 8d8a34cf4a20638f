v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mf_inv_min: minimum inverter for the static TM pins} -160 -260 0 0 0.4 0.4 {}
N -160 -160 40 -160 {lab=VDD}
N -160 160 40 160 {lab=VSS}
N 20 -110 20 -160 {lab=VDD}
N 20 -80 40 -80 {lab=VDD}
N 40 -80 40 -160 {lab=VDD}
N 20 -50 20 0 {lab=Y}
N 20 0 20 50 {lab=Y}
N 20 0 260 0 {lab=Y}
N 20 110 20 160 {lab=VSS}
N 20 80 40 80 {lab=VSS}
N 40 80 40 160 {lab=VSS}
N -20 -80 -20 0 {lab=A}
N -20 0 -20 80 {lab=A}
N -160 0 -20 0 {lab=A}
C {iopin.sym} -160 -160 0 1 {name=p1 lab=VDD}
C {iopin.sym} -160 160 0 1 {name=p2 lab=VSS}
C {ipin.sym} -160 0 0 0 {name=p3 lab=A}
C {opin.sym} 260 0 0 0 {name=p4 lab=Y}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -80 0 0 {name=MP
W=2
L=0.5
nf=1
mult=1
