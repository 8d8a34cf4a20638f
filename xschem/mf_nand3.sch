v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mf_nand3: three-input NAND} -160 -260 0 0 0.4 0.4 {}
N -160 -160 760 -160 {lab=VDD}
N -160 380 40 380 {lab=VSS}
N 20 -110 20 -160 {lab=VDD}
N 20 -80 40 -80 {lab=VDD}
N 40 -80 40 -160 {lab=VDD}
N 380 -110 380 -160 {lab=VDD}
N 380 -80 400 -80 {lab=VDD}
N 400 -80 400 -160 {lab=VDD}
N 740 -110 740 -160 {lab=VDD}
N 740 -80 760 -80 {lab=VDD}
N 760 -80 760 -160 {lab=VDD}
N 20 -50 20 -10 {lab=Y}
N 380 -50 380 -10 {lab=Y}
N 740 -50 740 -10 {lab=Y}
N 20 -10 380 -10 {lab=Y}
N 380 -10 740 -10 {lab=Y}
N 740 -10 840 -10 {lab=Y}
N 20 30 20 -10 {lab=Y}
N 20 90 20 120 {lab=S2}
N 20 120 20 150 {lab=S2}
N 20 210 20 240 {lab=S1}
N 20 240 20 270 {lab=S1}
N 20 330 20 380 {lab=VSS}
N 20 60 40 60 {lab=VSS}
N 40 60 40 380 {lab=VSS}
N 20 180 40 180 {lab=VSS}
N 20 300 40 300 {lab=VSS}
N -20 -80 -20 0 {lab=A}
N -20 0 -20 60 {lab=A}
N -160 0 -20 0 {lab=A}
N -160 180 -20 180 {lab=B}
N -160 300 -20 300 {lab=C}
N 320 -80 340 -80 {lab=B}
N 680 -80 700 -80 {lab=C}
C {iopin.sym} -160 -160 0 1 {name=p1 lab=VDD}
C {iopin.sym} -160 380 0 1 {name=p2 lab=VSS}
C {ipin.sym} -160 0 0 0 {name=p3 lab=A}
C {ipin.sym} -160 180 0 0 {name=p4 lab=B}
C {ipin.sym} -160 300 0 0 {name=p5 lab=C}
C {opin.sym} 840 -10 0 0 {name=p6 lab=Y}
C {lab_pin.sym} 320 -80 0 0 {name=l1 sig_type=std_logic lab=B}
C {lab_pin.sym} 680 -80 0 0 {name=l2 sig_type=std_logic lab=C}
C {lab_pin.sym} 20 120 0 0 {name=l3 sig_type=std_logic lab=S2}
C {lab_pin.sym} 20 240 0 0 {name=l4 sig_type=std_logic lab=S1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -80 0 0 {name=MP1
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
model=pfet_g5v0d10v5
spiceprefix=X
}
T {2/0.5
parallel pull-up, pulls
a switch PMOS gate up
in a few ns} 130 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 360 -80 0 0 {name=MP2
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
model=pfet_g5v0d10v5
spiceprefix=X
}
T {2/0.5
same as MP1} 490 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 720 -80 0 0 {name=MP3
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
model=pfet_g5v0d10v5
spiceprefix=X
}
T {2/0.5
same as MP1} 850 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 60 0 0 {name=MN1
W=3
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
T {3/0.5
wider for three
in series} 130 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 180 0 0 {name=MN2
W=3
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
T {3/0.5
same as MN1} 130 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 300 0 0 {name=MN3
W=3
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
T {3/0.5
same as MN1} 130 280 0 0 0.2 0.2 {}
