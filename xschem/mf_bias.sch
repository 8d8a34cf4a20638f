v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mf_bias: bias input and core current sink} -620 -280 0 0 0.4 0.4 {}
C {iopin.sym} -620 -100 0 1 {name=p1 lab=IBIAS}
C {ipin.sym} -620 0 0 0 {name=p2 lab=PD}
C {iopin.sym} 320 -160 0 0 {name=p3 lab=ICORE}
C {iopin.sym} -620 160 0 1 {name=p4 lab=VSS}
N -620 -100 100 -100 {lab=IBIAS}
N -620 160 240 160 {lab=VSS}
N -620 0 -520 0 {lab=PD}
N -480 -30 -480 -100 {lab=IBIAS}
N -480 30 -480 160 {lab=VSS}
N -480 0 -460 0 {lab=VSS}
N -460 0 -460 160 {lab=VSS}
N -20 -30 -20 -100 {lab=IBIAS}
N -20 30 -20 160 {lab=VSS}
N -20 0 -40 0 {lab=VSS}
N -40 0 -40 160 {lab=VSS}
N 20 0 100 0 {lab=IBIAS}
N 100 0 180 0 {lab=IBIAS}
N 100 -100 100 0 {lab=IBIAS}
N 220 -30 220 -160 {lab=ICORE}
N 220 -160 320 -160 {lab=ICORE}
N 220 30 220 160 {lab=VSS}
N 220 0 240 0 {lab=VSS}
N 240 0 240 160 {lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 1 {name=M1
W=5
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
T {5/4
5 uA diode, long L
for mirror accuracy} -55 35 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 0 0 0 {name=M2
W=5
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
T {5/4
1:1 sink for the
core's VBP diode} 255 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -500 0 0 0 {name=M3
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
T {2/0.5
power-down shunt, the
bench current goes to VSS} -445 35 0 0 0.2 0.2 {}
