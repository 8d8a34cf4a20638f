v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mf_stage2: NMOS common source and PMOS load} -400 -320 0 0 0.4 0.4 {}
C {iopin.sym} -400 -200 0 1 {name=p1 lab=VDD}
C {iopin.sym} -400 340 0 1 {name=p2 lab=VSS}
C {ipin.sym} -160 -100 0 0 {name=p3 lab=G7}
C {ipin.sym} -400 100 0 0 {name=p4 lab=N1}
C {opin.sym} 260 0 0 0 {name=p6 lab=OUT}
N -400 -200 40 -200 {lab=VDD}
N -400 340 40 340 {lab=VSS}
N -160 -100 -20 -100 {lab=G7}
N 20 -130 20 -200 {lab=VDD}
N 20 -100 40 -100 {lab=VDD}
N 40 -100 40 -200 {lab=VDD}
N 20 -70 20 0 {lab=OUT}
N 20 0 20 70 {lab=OUT}
N 20 0 260 0 {lab=OUT}
N -400 100 -200 100 {lab=N1}
N -200 100 -20 100 {lab=N1}
N 20 130 20 340 {lab=VSS}
N 20 100 40 100 {lab=VSS}
N 40 100 40 340 {lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 100 0 0 {name=M6
W=400
L=1
nf=20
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
T {400/1 nf=20
gm6 near 3 mS at 180 uA,
so p2 stays clear of the
GBW at 50 pF} 55 135 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -100 0 0 {name=M7
W=180
L=2
nf=36
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
T {180/2 nf=36
36 units of M7's own
diode in mf_wake, 180 uA} 55 -65 0 0 0.2 0.2 {}

