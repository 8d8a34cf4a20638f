v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mf_stage1: PMOS pair in its own n-well, NMOS mirror load, PMOS tail; mf_chop joins the pair drains DP, DN to the mirror drains DA, DB and to MIR} -1400 -440 0 0 0.4 0.4 {}
C {iopin.sym} -200 -320 0 1 {name=p1 lab=VDD}
C {iopin.sym} -1400 400 0 1 {name=p2 lab=VSS}
C {ipin.sym} -200 -220 0 0 {name=p3 lab=VBP}
C {ipin.sym} 1400 0 0 1 {name=p4 lab=GP}
C {ipin.sym} -1400 0 0 0 {name=p5 lab=GN}
C {opin.sym} 1400 100 0 0 {name=p6 lab=DP}
C {opin.sym} -1400 100 0 1 {name=p7 lab=DN}
C {iopin.sym} -1260 -80 0 1 {name=p8 lab=TAIL}
C {opin.sym} -1400 200 0 1 {name=p9 lab=DA}
C {opin.sym} 1400 200 0 0 {name=p10 lab=DB}
C {iopin.sym} -1400 250 0 1 {name=p11 lab=MIR}
N -200 -320 20 -320 {lab=VDD}
N -200 -220 -40 -220 {lab=VBP}
N 0 -250 0 -320 {lab=VDD}
N 0 -220 20 -220 {lab=VDD}
N 20 -220 20 -320 {lab=VDD}
N 0 -190 0 -80 {lab=TAIL}
N -1260 -80 1260 -80 {lab=TAIL}
C {lab_pin.sym} 0 -80 0 0 {name=l1 sig_type=std_logic lab=TAIL}
N -1400 100 -360 100 {lab=DN}
N 360 100 1400 100 {lab=DP}
N -1400 400 1260 400 {lab=VSS}
N 1300 0 1400 0 {lab=GP}
N 1260 -30 1260 -80 {lab=TAIL}
N 1260 0 1240 0 {lab=TAIL}
N 1240 0 1240 -80 {lab=TAIL}
N 1260 30 1260 100 {lab=DP}
N 1000 0 1020 0 {lab=GP}
C {lab_pin.sym} 1020 0 0 1 {name=l2 sig_type=std_logic lab=GP}
N 960 -30 960 -80 {lab=TAIL}
N 960 0 940 0 {lab=TAIL}
N 940 0 940 -80 {lab=TAIL}
N 960 30 960 100 {lab=DP}
N 700 0 720 0 {lab=GP}
C {lab_pin.sym} 720 0 0 1 {name=l3 sig_type=std_logic lab=GP}
N 660 -30 660 -80 {lab=TAIL}
N 660 0 640 0 {lab=TAIL}
N 640 0 640 -80 {lab=TAIL}
N 660 30 660 100 {lab=DP}
N 400 0 420 0 {lab=GP}
C {lab_pin.sym} 420 0 0 1 {name=l4 sig_type=std_logic lab=GP}
N 360 -30 360 -80 {lab=TAIL}
N 360 0 340 0 {lab=TAIL}
N 340 0 340 -80 {lab=TAIL}
N 360 30 360 100 {lab=DP}
N -1400 0 -1300 0 {lab=GN}
N -1260 -30 -1260 -80 {lab=TAIL}
N -1260 0 -1240 0 {lab=TAIL}
N -1240 0 -1240 -80 {lab=TAIL}
N -1260 30 -1260 100 {lab=DN}
N -1020 0 -1000 0 {lab=GN}
C {lab_pin.sym} -1020 0 0 0 {name=l5 sig_type=std_logic lab=GN}
N -960 -30 -960 -80 {lab=TAIL}
N -960 0 -940 0 {lab=TAIL}
N -940 0 -940 -80 {lab=TAIL}
N -960 30 -960 100 {lab=DN}
N -720 0 -700 0 {lab=GN}
C {lab_pin.sym} -720 0 0 0 {name=l6 sig_type=std_logic lab=GN}
N -660 -30 -660 -80 {lab=TAIL}
N -660 0 -640 0 {lab=TAIL}
N -640 0 -640 -80 {lab=TAIL}
N -660 30 -660 100 {lab=DN}
N -420 0 -400 0 {lab=GN}
C {lab_pin.sym} -420 0 0 0 {name=l7 sig_type=std_logic lab=GN}
N -360 -30 -360 -80 {lab=TAIL}
N -360 0 -340 0 {lab=TAIL}
N -340 0 -340 -80 {lab=TAIL}
N -360 30 -360 100 {lab=DN}
N -1320 300 -1300 300 {lab=MIR}
C {lab_pin.sym} -1320 300 0 0 {name=l15 sig_type=std_logic lab=MIR}
N -1400 200 -360 200 {lab=DA}
N 360 200 1400 200 {lab=DB}
N -1260 270 -1260 200 {lab=DA}
N -1260 330 -1260 400 {lab=VSS}
N -1260 300 -1240 300 {lab=VSS}
N -1240 300 -1240 400 {lab=VSS}
N -1020 300 -1000 300 {lab=MIR}
C {lab_pin.sym} -1020 300 0 0 {name=l8 sig_type=std_logic lab=MIR}
N -960 270 -960 200 {lab=DA}
N -960 330 -960 400 {lab=VSS}
N -960 300 -940 300 {lab=VSS}
N -940 300 -940 400 {lab=VSS}
N -720 300 -700 300 {lab=MIR}
C {lab_pin.sym} -720 300 0 0 {name=l9 sig_type=std_logic lab=MIR}
N -660 270 -660 200 {lab=DA}
N -660 330 -660 400 {lab=VSS}
N -660 300 -640 300 {lab=VSS}
N -640 300 -640 400 {lab=VSS}
N -420 300 -400 300 {lab=MIR}
C {lab_pin.sym} -420 300 0 0 {name=l10 sig_type=std_logic lab=MIR}
N -360 270 -360 200 {lab=DA}
N -360 330 -360 400 {lab=VSS}
N -360 300 -340 300 {lab=VSS}
N -340 300 -340 400 {lab=VSS}
N 1300 300 1320 300 {lab=MIR}
C {lab_pin.sym} 1320 300 0 1 {name=l11 sig_type=std_logic lab=MIR}
N 1260 270 1260 200 {lab=DB}
N 1260 330 1260 400 {lab=VSS}
N 1260 300 1240 300 {lab=VSS}
N 1240 300 1240 400 {lab=VSS}
N 1000 300 1020 300 {lab=MIR}
C {lab_pin.sym} 1020 300 0 1 {name=l12 sig_type=std_logic lab=MIR}
N 960 270 960 200 {lab=DB}
N 960 330 960 400 {lab=VSS}
N 960 300 940 300 {lab=VSS}
N 940 300 940 400 {lab=VSS}
N 700 300 720 300 {lab=MIR}
C {lab_pin.sym} 720 300 0 1 {name=l13 sig_type=std_logic lab=MIR}
N 660 270 660 200 {lab=DB}
N 660 330 660 400 {lab=VSS}
N 660 300 640 300 {lab=VSS}
N 640 300 640 400 {lab=VSS}
N 400 300 420 300 {lab=MIR}
C {lab_pin.sym} 420 300 0 1 {name=l14 sig_type=std_logic lab=MIR}
N 360 270 360 200 {lab=DB}
N 360 330 360 400 {lab=VSS}
N 360 300 340 300 {lab=VSS}
N 340 300 340 400 {lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1280 0 0 1 {name=M1A
W=60
L=1
nf=4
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
T {60/1 nf=4
one of four units, 240/1
in all for gm1 near 200 uS
at 10 uA, own well on TAIL} 1225 35 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 980 0 0 1 {name=M1B
W=60
L=1
nf=4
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
T {60/1 nf=4
unit of M1} 925 35 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 680 0 0 1 {name=M1C
W=60
L=1
nf=4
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
T {60/1 nf=4
unit of M1} 625 35 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 380 0 0 1 {name=M1D
W=60
L=1
nf=4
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
T {60/1 nf=4
unit of M1} 325 35 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -1280 0 0 0 {name=M2A
W=60
L=1
nf=4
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
T {60/1 nf=4
four units interleaved
with M1, common centroid} -1225 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -980 0 0 0 {name=M2B
W=60
L=1
nf=4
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
T {60/1 nf=4
unit of M2} -925 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -680 0 0 0 {name=M2C
W=60
L=1
nf=4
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
T {60/1 nf=4
unit of M2} -625 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -380 0 0 0 {name=M2D
W=60
L=1
nf=4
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
T {60/1 nf=4
unit of M2} -325 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -1280 300 0 0 {name=M3A
W=15
L=3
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
T {15/3
one of four units, 60/3 in
all, the current density
of M6, so N1 sits at the
mirror level} -1225 335 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -980 300 0 0 {name=M3B
W=15
L=3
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
T {15/3
unit of M3} -925 335 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -680 300 0 0 {name=M3C
W=15
L=3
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
T {15/3
unit of M3} -625 335 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -380 300 0 0 {name=M3D
W=15
L=3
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
T {15/3
unit of M3} -325 335 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1280 300 0 1 {name=M4A
W=15
L=3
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
T {15/3
four units interleaved
with M3, common centroid} 1225 335 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 980 300 0 1 {name=M4B
W=15
L=3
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
T {15/3
unit of M4} 925 335 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 680 300 0 1 {name=M4C
W=15
L=3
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
T {15/3
unit of M4} 625 335 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 380 300 0 1 {name=M4D
W=15
L=3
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
T {15/3
unit of M4} 325 335 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -20 -220 0 0 {name=M5
W=20
L=2
nf=4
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
T {20/2 nf=4
4 units of the VBP
diode, 20 uA} 35 -185 0 0 0.2 0.2 {}
