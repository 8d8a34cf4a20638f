v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mf_bias: bias input and core current sink} -620 -340 0 0 0.4 0.4 {}
C {iopin.sym} -620 -220 0 1 {name=p1 lab=IBIAS}
C {ipin.sym} -620 0 0 0 {name=p2 lab=PD}
C {ipin.sym} -620 -160 0 0 {name=p5 lab=PDB}
C {iopin.sym} 320 -160 0 0 {name=p3 lab=ICORE}
C {iopin.sym} -620 160 0 1 {name=p4 lab=VSS}
N -620 -220 -180 -220 {lab=IBIAS}
N -180 -220 -180 -190 {lab=IBIAS}
N -620 -160 -220 -160 {lab=PDB}
N -180 -160 -160 -160 {lab=VSS}
C {lab_pin.sym} -160 -160 0 1 {name=l1 sig_type=std_logic lab=VSS}
N -180 -130 -180 -100 {lab=DIODE}
N -480 -100 100 -100 {lab=DIODE}
N -620 160 240 160 {lab=VSS}
N -620 0 -520 0 {lab=PD}
N -480 -30 -480 -100 {lab=DIODE}
N -480 30 -480 160 {lab=VSS}
N -480 0 -460 0 {lab=VSS}
N -460 0 -460 160 {lab=VSS}
N -20 -30 -20 -100 {lab=DIODE}
N -20 30 -20 160 {lab=VSS}
N -20 0 -40 0 {lab=VSS}
N -40 0 -40 160 {lab=VSS}
N 20 0 100 0 {lab=DIODE}
N 100 0 180 0 {lab=DIODE}
N 100 -100 100 0 {lab=DIODE}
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
in power-down the mirror
gate node goes to VSS} -445 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -200 -160 0 0 {name=M4
W=2
L=1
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
T {2/1
opens IBIAS in power-down,
L 1 for 20 pA off at ff_hot} -150 -215 0 0 0.2 0.2 {}
