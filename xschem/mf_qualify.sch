v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mf_qualify: Y rises once A has been low for t_q, and falls at once} -160 -440 0 0 0.4 0.4 {}
T {A is the active-low code from a NAND. Its low level lets MPC1 and MPC2 charge the timer node X
through two 20 um channels in series; its high level empties X through MNR within a nanosecond.
MPK closes a loop around the first inverter, so Y switches cleanly on the slow ramp.} -160 260 0 0 0.25 0.25 {}
N 200 -160 1460 -160 {lab=VDD}
N -160 160 1460 160 {lab=VSS}
N -160 0 -20 0 {lab=A}
N -20 -80 -20 0 {lab=A}
N -20 0 -20 80 {lab=A}
N 20 -110 20 -210 {lab=C1}
N 20 -80 60 -80 {lab=VDD}
N 20 -270 20 -300 {lab=VDD}
N 20 -240 60 -240 {lab=VDD}
N -20 -240 -20 -80 {lab=A}
N 20 -50 20 0 {lab=X}
N 20 0 20 50 {lab=X}
N 20 110 20 160 {lab=VSS}
N 20 80 40 80 {lab=VSS}
N 40 80 40 160 {lab=VSS}
N 20 0 980 0 {lab=X}
N 360 0 360 -80 {lab=X}
N 360 -80 380 -80 {lab=X}
N 420 -110 420 -160 {lab=VDD}
N 420 -50 440 -50 {lab=VDD}
N 440 -50 440 -160 {lab=VDD}
N 420 -80 440 -80 {lab=VDD}
N 720 -110 720 -160 {lab=VDD}
N 720 -80 740 -80 {lab=VDD}
N 740 -80 740 -160 {lab=VDD}
N 720 -50 720 0 {lab=X}
N 660 -80 680 -80 {lab=XB}
N 980 -80 980 0 {lab=X}
N 980 0 980 80 {lab=X}
N 1020 -110 1020 -160 {lab=VDD}
N 1020 -80 1040 -80 {lab=VDD}
N 1040 -80 1040 -160 {lab=VDD}
N 1020 -50 1020 0 {lab=XB}
N 1020 0 1020 50 {lab=XB}
N 1020 110 1020 160 {lab=VSS}
N 1020 80 1040 80 {lab=VSS}
N 1040 80 1040 160 {lab=VSS}
N 1020 0 1200 0 {lab=XB}
N 1200 0 1380 0 {lab=XB}
N 1380 -80 1380 0 {lab=XB}
N 1380 0 1380 80 {lab=XB}
N 1420 -110 1420 -160 {lab=VDD}
N 1420 -80 1440 -80 {lab=VDD}
N 1440 -80 1440 -160 {lab=VDD}
N 1420 -50 1420 0 {lab=Y}
N 1420 0 1420 50 {lab=Y}
N 1420 110 1420 160 {lab=VSS}
N 1420 80 1440 80 {lab=VSS}
N 1440 80 1440 160 {lab=VSS}
N 1420 0 1660 0 {lab=Y}
C {iopin.sym} -160 -160 0 1 {name=p1 lab=VDD}
C {iopin.sym} -160 160 0 1 {name=p2 lab=VSS}
C {ipin.sym} -160 0 0 0 {name=p3 lab=A}
C {opin.sym} 1660 0 0 0 {name=p4 lab=Y}
C {lab_pin.sym} 660 -80 0 0 {name=l1 sig_type=std_logic lab=XB}
C {lab_pin.sym} 200 -160 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 60 -80 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -300 0 0 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 60 -240 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -160 0 0 {name=l8 sig_type=std_logic lab=C1}
C {lab_pin.sym} 360 -80 0 0 {name=l3 sig_type=std_logic lab=X}
C {lab_pin.sym} 1200 0 0 1 {name=l2 sig_type=std_logic lab=XB}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -80 0 0 {name=MPC1
W=0.5
L=20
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
T {0.5/20
longest L of the kit's
models; two in series give
about 1 uA, so X crosses
VDD/2 in 0.45 to 0.8 us} 130 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -240 0 0 {name=MPC2
W=0.5
L=20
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
T {0.5/20
same as MPC1} 130 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 80 0 0 {name=MNR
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
empties X in about 1 ns
and overrides MPK} 130 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -80 0 0 {name=MCT
W=5
L=20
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
T {5/20
timer capacitor, about
0.3 pF while X is below
VDD - 0.9 V} 530 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 -80 0 0 {name=MPK
W=0.5
L=1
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
T {0.5/1
pulls X up once XB
starts to fall} 830 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 -80 0 0 {name=MP1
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
twice the NMOS} 1130 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 80 0 0 {name=MN1
W=1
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
T {1/0.5
minimum size, its
load is one gate} 1130 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 -80 0 0 {name=MP2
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
twice the NMOS} 1530 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 80 0 0 {name=MN2
W=1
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
T {1/0.5
drives one or two
gate inputs} 1530 60 0 0 0.2 0.2 {}
