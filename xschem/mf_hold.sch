v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mf_hold: Y follows A inverted, once A has held its new level for a time} -400 -480 0 0 0.4 0.4 {}
T {A is the active-low code from a NAND. While A is low, MPC2 and MPC1 fill the timer node X, and while it is high,
MNC1 to MNC3 empty it, so a pulse on A shorter than either time leaves Y where it was. MPK and MNK close a loop
around the first inverter for a clean edge, each only on the side that A enables, so neither slows the other way.} -400 560 0 0 0.25 0.25 {}
C {iopin.sym} -400 -320 0 1 {name=p1 lab=VDD}
C {iopin.sym} -400 -280 0 1 {name=p2 lab=VSS}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=A}
C {opin.sym} -300 -220 0 0 {name=p4 lab=Y}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -80 0 0 {name=MPC2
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
models; with MPC1 it fills
X with about 1 uA} 150 -130 0 0 0.2 0.2 {}
N -20 -80 -60 -80 {lab=A}
N 20 -110 20 -150 {lab=VDD}
N 20 -50 20 -10 {lab=C1}
N 20 -80 60 -80 {lab=VDD}
C {lab_pin.sym} -60 -80 0 0 {name=l1 sig_type=std_logic lab=A}
C {lab_pin.sym} 20 -150 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -10 0 1 {name=l3 sig_type=std_logic lab=C1}
C {lab_pin.sym} 60 -80 0 1 {name=l4 sig_type=std_logic lab=VDD}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -80 0 0 {name=MPC1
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
same as MPC2} 550 -130 0 0 0.2 0.2 {}
N 380 -80 340 -80 {lab=A}
N 420 -110 420 -150 {lab=C1}
N 420 -50 420 -10 {lab=X}
N 420 -80 460 -80 {lab=VDD}
C {lab_pin.sym} 340 -80 0 0 {name=l5 sig_type=std_logic lab=A}
C {lab_pin.sym} 420 -150 0 1 {name=l6 sig_type=std_logic lab=C1}
C {lab_pin.sym} 420 -10 0 1 {name=l7 sig_type=std_logic lab=X}
C {lab_pin.sym} 460 -80 0 1 {name=l8 sig_type=std_logic lab=VDD}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 -80 0 0 {name=MCT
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
timer capacitor to VDD,
full while X is below
VDD - 0.9 V} 950 -130 0 0 0.2 0.2 {}
N 780 -80 740 -80 {lab=X}
N 820 -110 820 -150 {lab=VDD}
N 820 -50 820 -10 {lab=VDD}
N 820 -80 860 -80 {lab=VDD}
C {lab_pin.sym} 740 -80 0 0 {name=l9 sig_type=std_logic lab=X}
C {lab_pin.sym} 820 -150 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 -10 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 860 -80 0 1 {name=l12 sig_type=std_logic lab=VDD}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 -80 0 0 {name=MPK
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
starts to fall} 1350 -130 0 0 0.2 0.2 {}
N 1180 -80 1140 -80 {lab=XB}
N 1220 -110 1220 -150 {lab=VDD}
N 1220 -50 1220 -10 {lab=K1}
N 1220 -80 1260 -80 {lab=VDD}
C {lab_pin.sym} 1140 -80 0 0 {name=l13 sig_type=std_logic lab=XB}
C {lab_pin.sym} 1220 -150 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 -10 0 1 {name=l15 sig_type=std_logic lab=K1}
C {lab_pin.sym} 1260 -80 0 1 {name=l16 sig_type=std_logic lab=VDD}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 -80 0 0 {name=MPG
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
cuts MPK off while
the code is absent} 1750 -130 0 0 0.2 0.2 {}
N 1580 -80 1540 -80 {lab=A}
N 1620 -110 1620 -150 {lab=K1}
N 1620 -50 1620 -10 {lab=X}
N 1620 -80 1660 -80 {lab=VDD}
C {lab_pin.sym} 1540 -80 0 0 {name=l17 sig_type=std_logic lab=A}
C {lab_pin.sym} 1620 -150 0 1 {name=l18 sig_type=std_logic lab=K1}
C {lab_pin.sym} 1620 -10 0 1 {name=l19 sig_type=std_logic lab=X}
C {lab_pin.sym} 1660 -80 0 1 {name=l20 sig_type=std_logic lab=VDD}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 -80 0 0 {name=MP1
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
twice the NMOS} 2550 -130 0 0 0.2 0.2 {}
N 2380 -80 2340 -80 {lab=X}
N 2420 -110 2420 -150 {lab=VDD}
N 2420 -50 2420 -10 {lab=XB}
N 2420 -80 2460 -80 {lab=VDD}
C {lab_pin.sym} 2340 -80 0 0 {name=l21 sig_type=std_logic lab=X}
C {lab_pin.sym} 2420 -150 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2420 -10 0 1 {name=l23 sig_type=std_logic lab=XB}
C {lab_pin.sym} 2460 -80 0 1 {name=l24 sig_type=std_logic lab=VDD}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2800 -80 0 0 {name=MP2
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
twice the NMOS} 2950 -130 0 0 0.2 0.2 {}
N 2780 -80 2740 -80 {lab=XB}
N 2820 -110 2820 -150 {lab=VDD}
N 2820 -50 2820 -10 {lab=Y}
N 2820 -80 2860 -80 {lab=VDD}
C {lab_pin.sym} 2740 -80 0 0 {name=l25 sig_type=std_logic lab=XB}
C {lab_pin.sym} 2820 -150 0 1 {name=l26 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2820 -10 0 1 {name=l27 sig_type=std_logic lab=Y}
C {lab_pin.sym} 2860 -80 0 1 {name=l28 sig_type=std_logic lab=VDD}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 320 0 0 {name=MNC1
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
model=nfet_g5v0d10v5
spiceprefix=X
}
T {0.5/20
three in series, so X
empties at about the
rate that it fills} 150 270 0 0 0.2 0.2 {}
N -20 320 -60 320 {lab=A}
N 20 290 20 250 {lab=X}
N 20 350 20 390 {lab=D1}
N 20 320 60 320 {lab=VSS}
C {lab_pin.sym} -60 320 0 0 {name=l29 sig_type=std_logic lab=A}
C {lab_pin.sym} 20 250 0 1 {name=l30 sig_type=std_logic lab=X}
C {lab_pin.sym} 20 390 0 1 {name=l31 sig_type=std_logic lab=D1}
C {lab_pin.sym} 60 320 0 1 {name=l32 sig_type=std_logic lab=VSS}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 320 0 0 {name=MNC2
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
model=nfet_g5v0d10v5
spiceprefix=X
}
T {0.5/20
same as MNC1} 550 270 0 0 0.2 0.2 {}
N 380 320 340 320 {lab=A}
N 420 290 420 250 {lab=D1}
N 420 350 420 390 {lab=D2}
N 420 320 460 320 {lab=VSS}
C {lab_pin.sym} 340 320 0 0 {name=l33 sig_type=std_logic lab=A}
C {lab_pin.sym} 420 250 0 1 {name=l34 sig_type=std_logic lab=D1}
C {lab_pin.sym} 420 390 0 1 {name=l35 sig_type=std_logic lab=D2}
C {lab_pin.sym} 460 320 0 1 {name=l36 sig_type=std_logic lab=VSS}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 320 0 0 {name=MNC3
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
model=nfet_g5v0d10v5
spiceprefix=X
}
T {0.5/20
same as MNC1} 950 270 0 0 0.2 0.2 {}
N 780 320 740 320 {lab=A}
N 820 290 820 250 {lab=D2}
N 820 350 820 390 {lab=VSS}
N 820 320 860 320 {lab=VSS}
C {lab_pin.sym} 740 320 0 0 {name=l37 sig_type=std_logic lab=A}
C {lab_pin.sym} 820 250 0 1 {name=l38 sig_type=std_logic lab=D2}
C {lab_pin.sym} 820 390 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 320 0 1 {name=l40 sig_type=std_logic lab=VSS}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 320 0 0 {name=MCN
W=4
L=10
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
T {4/10
timer capacitor to VSS;
MCT is small near VDD,
so without it a 100 ns
pulse empties X too far} 1350 270 0 0 0.2 0.2 {}
N 1180 320 1140 320 {lab=X}
N 1220 290 1220 250 {lab=VSS}
N 1220 350 1220 390 {lab=VSS}
N 1220 320 1260 320 {lab=VSS}
C {lab_pin.sym} 1140 320 0 0 {name=l41 sig_type=std_logic lab=X}
C {lab_pin.sym} 1220 250 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 390 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1260 320 0 1 {name=l44 sig_type=std_logic lab=VSS}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 320 0 0 {name=MNG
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
model=nfet_g5v0d10v5
spiceprefix=X
}
T {0.5/1
cuts MNK off while
the code is present} 1750 270 0 0 0.2 0.2 {}
N 1580 320 1540 320 {lab=A}
N 1620 290 1620 250 {lab=X}
N 1620 350 1620 390 {lab=K2}
N 1620 320 1660 320 {lab=VSS}
C {lab_pin.sym} 1540 320 0 0 {name=l45 sig_type=std_logic lab=A}
C {lab_pin.sym} 1620 250 0 1 {name=l46 sig_type=std_logic lab=X}
C {lab_pin.sym} 1620 390 0 1 {name=l47 sig_type=std_logic lab=K2}
C {lab_pin.sym} 1660 320 0 1 {name=l48 sig_type=std_logic lab=VSS}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 320 0 0 {name=MNK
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
model=nfet_g5v0d10v5
spiceprefix=X
}
T {0.5/1
pulls X down once XB
starts to rise} 2150 270 0 0 0.2 0.2 {}
N 1980 320 1940 320 {lab=XB}
N 2020 290 2020 250 {lab=K2}
N 2020 350 2020 390 {lab=VSS}
N 2020 320 2060 320 {lab=VSS}
C {lab_pin.sym} 1940 320 0 0 {name=l49 sig_type=std_logic lab=XB}
C {lab_pin.sym} 2020 250 0 1 {name=l50 sig_type=std_logic lab=K2}
C {lab_pin.sym} 2020 390 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2060 320 0 1 {name=l52 sig_type=std_logic lab=VSS}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 320 0 0 {name=MN1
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
load is two gates} 2550 270 0 0 0.2 0.2 {}
N 2380 320 2340 320 {lab=X}
N 2420 290 2420 250 {lab=XB}
N 2420 350 2420 390 {lab=VSS}
N 2420 320 2460 320 {lab=VSS}
C {lab_pin.sym} 2340 320 0 0 {name=l53 sig_type=std_logic lab=X}
C {lab_pin.sym} 2420 250 0 1 {name=l54 sig_type=std_logic lab=XB}
C {lab_pin.sym} 2420 390 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2460 320 0 1 {name=l56 sig_type=std_logic lab=VSS}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2800 320 0 0 {name=MN2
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
gate inputs} 2950 270 0 0 0.2 0.2 {}
N 2780 320 2740 320 {lab=XB}
N 2820 290 2820 250 {lab=Y}
N 2820 350 2820 390 {lab=VSS}
N 2820 320 2860 320 {lab=VSS}
C {lab_pin.sym} 2740 320 0 0 {name=l57 sig_type=std_logic lab=XB}
C {lab_pin.sym} 2820 250 0 1 {name=l58 sig_type=std_logic lab=Y}
C {lab_pin.sym} 2820 390 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2860 320 0 1 {name=l60 sig_type=std_logic lab=VSS}
