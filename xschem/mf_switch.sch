v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mf_switch: reference, ATB input and ATB output switches} -400 -860 0 0 0.4 0.4 {}
C {iopin.sym} -360 -800 0 1 {name=p1 lab=VDD}
C {iopin.sym} -360 -760 0 1 {name=p2 lab=VSS}
C {iopin.sym} -360 -480 0 1 {name=p3 lab=VREF}
C {iopin.sym} -360 0 0 1 {name=p4 lab=ATB}
C {iopin.sym} 540 -240 0 0 {name=p5 lab=INP}
C {iopin.sym} 540 480 0 0 {name=p6 lab=OUT}
C {ipin.sym} -100 -660 0 0 {name=p7 lab=EN_REF}
C {ipin.sym} 220 -600 0 0 {name=p8 lab=EN_REF_B}
C {ipin.sym} -100 -180 0 0 {name=p9 lab=EN_IN}
C {ipin.sym} -100 220 0 0 {name=p10 lab=EN_IN_B}
C {ipin.sym} -100 300 0 0 {name=p11 lab=EN_OUT}
C {ipin.sym} -100 700 0 0 {name=p12 lab=EN_OUT_B}
N -360 -480 -90 -480 {lab=VREF}
N -30 -600 -90 -600 {lab=VREF}
N -90 -600 -90 -480 {lab=VREF}
N 30 -600 90 -600 {lab=INP}
N 90 -600 90 -480 {lab=INP}
N 0 -600 0 -580 {lab=VSS}
N 0 -580 40 -580 {lab=VSS}
C {lab_pin.sym} 40 -580 0 1 {name=l1 sig_type=std_logic lab=VSS}
N 0 -640 0 -660 {lab=EN_REF}
N 0 -660 -100 -660 {lab=EN_REF}
N 90 -480 240 -480 {lab=INP}
N 240 -480 360 -480 {lab=INP}
N 360 -480 420 -480 {lab=INP}
N 240 -520 270 -520 {lab=INP}
N 240 -520 240 -480 {lab=INP}
N 330 -520 360 -520 {lab=INP}
N 360 -520 360 -480 {lab=INP}
N 300 -520 300 -500 {lab=VSS}
C {lab_pin.sym} 300 -500 0 1 {name=l2 sig_type=std_logic lab=VSS}
N 300 -560 300 -600 {lab=EN_REF_B}
N 300 -600 220 -600 {lab=EN_REF_B}
N 420 -480 420 -240 {lab=INP}
N 420 -240 420 0 {lab=INP}
N 420 -240 540 -240 {lab=INP}
N -360 0 -240 0 {lab=ATB}
N -240 0 -90 0 {lab=ATB}
N -30 -120 -90 -120 {lab=ATB}
N -90 -120 -90 0 {lab=ATB}
N -90 0 -90 120 {lab=ATB}
N -90 120 -30 120 {lab=ATB}
N 30 -120 90 -120 {lab=INP}
N 90 -120 90 0 {lab=INP}
N 90 0 90 120 {lab=INP}
N 90 120 30 120 {lab=INP}
N 90 0 420 0 {lab=INP}
N 0 -120 0 -100 {lab=VSS}
N 0 -100 40 -100 {lab=VSS}
C {lab_pin.sym} 40 -100 0 1 {name=l3 sig_type=std_logic lab=VSS}
N 0 120 0 100 {lab=VDD}
N 0 100 40 100 {lab=VDD}
C {lab_pin.sym} 40 100 0 1 {name=l4 sig_type=std_logic lab=VDD}
N 0 -160 0 -180 {lab=EN_IN}
N 0 -180 -100 -180 {lab=EN_IN}
N 0 160 0 220 {lab=EN_IN_B}
N 0 220 -100 220 {lab=EN_IN_B}
N -240 0 -240 240 {lab=ATB}
N -240 240 -240 480 {lab=ATB}
N -240 480 -90 480 {lab=ATB}
N -30 360 -90 360 {lab=ATB}
N -90 360 -90 480 {lab=ATB}
N -90 480 -90 600 {lab=ATB}
N -90 600 -30 600 {lab=ATB}
N 30 360 90 360 {lab=XO}
N 90 360 90 480 {lab=XO}
N 90 480 90 600 {lab=XO}
N 90 600 30 600 {lab=XO}
N 0 360 0 380 {lab=VSS}
N 0 380 40 380 {lab=VSS}
C {lab_pin.sym} 40 380 0 1 {name=l6 sig_type=std_logic lab=VSS}
N 0 600 0 580 {lab=VDD}
N 0 580 40 580 {lab=VDD}
C {lab_pin.sym} 40 580 0 1 {name=l7 sig_type=std_logic lab=VDD}
N 0 320 0 300 {lab=EN_OUT}
N 0 300 -100 300 {lab=EN_OUT}
N 0 640 0 700 {lab=EN_OUT_B}
N 0 700 -100 700 {lab=EN_OUT_B}
N 90 480 240 480 {lab=XO}
N 240 480 370 480 {lab=XO}
C {lab_pin.sym} 240 480 0 0 {name=l8 sig_type=std_logic lab=XO}
N 400 460 400 440 {lab=VSS}
C {lab_pin.sym} 400 440 0 0 {name=l10 sig_type=std_logic lab=VSS}
N 430 480 540 480 {lab=OUT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -620 1 0 {name=MNR
W=10
L=0.5
nf=2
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
T {10/0.5 nf=2
S_REF, NMOS alone, 650 Ohm at
ss_hot, 3.15 V and VREF 1.3 V;
no PMOS drain diode for an
unpowered VREF to forward-bias} 130 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 -540 1 0 {name=MND
W=5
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
T {5/0.5
S_REF's dummy, source and drain
on INP: as EN_REF_B rises it takes
back the charge that S_REF's gate
and channel leave on INP, so half
of S_REF's width at its length} 440 -600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -140 1 0 {name=MNI
W=5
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
T {5/0.5
S_IN, half of S_REF's
NMOS for the test path} 130 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 140 3 0 {name=MPI
W=10
L=0.5
nf=2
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
T {10/0.5 nf=2
S_IN, twice the
NMOS width} 130 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 400 480 1 0 {name=RISO
L=56.86
model=res_high_po_1p41
spiceprefix=X
mult=1
}
T {1.41/56.86
R_ISO near 13 kOhm, so the
path with S_OUT stays within
10 to 20 kOhm} 460 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 340 3 1 {name=MNO
W=4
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
T {4/0.5
S_OUT, small for mode 11
leakage, 1.6 kOhm at most} 130 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 620 1 1 {name=MPO
W=8
L=0.5
nf=2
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
T {8/0.5 nf=2
S_OUT, twice the
NMOS width} 110 640 0 0 0.2 0.2 {}
