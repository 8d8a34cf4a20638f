v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mf_wake: wake window of the core, headroom detector, M7's gate, the N1 follower and Cc's plate restore} -600 -400 0 0 0.4 0.4 {}
T {While W is open the follower holds N1 at M6's gate voltage for M7's present current, taken from a
replica of M7 and M6, and a bounded transconductor brings Cc's floating plate CP to N1's level. M7 is
fed from its own diode only once the headroom detector sees the first stage steer, and ramps through MRF.} -600 2300 0 0 0.25 0.25 {}
C {iopin.sym} -600 -200 0 1 {name=p1 lab=VDD}
C {iopin.sym} -600 -160 0 1 {name=p2 lab=VSS}
C {ipin.sym} -600 -120 0 0 {name=p3 lab=VBP}
C {iopin.sym} -600 -80 0 1 {name=p4 lab=G7}
C {ipin.sym} -600 -40 0 0 {name=p5 lab=INP}
C {iopin.sym} -600 0 0 1 {name=p6 lab=N1}
C {iopin.sym} -600 40 0 1 {name=p7 lab=CP}
C {iopin.sym} -600 80 0 1 {name=p8 lab=OUT}
C {iopin.sym} -600 120 0 1 {name=p9 lab=TAIL}
C {ipin.sym} -600 160 0 0 {name=p10 lab=PD}
C {ipin.sym} -600 200 0 0 {name=p11 lab=PDB}
C {opin.sym} -600 240 0 0 {name=p12 lab=HEAD}
C {ipin.sym} -600 280 0 0 {name=p13 lab=W}
C {ipin.sym} -600 320 0 0 {name=p14 lab=WB}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=MHT W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {2/2
about 2 uA from VBP, the tail
of the headroom replica} 55 35 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=HT}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 0 0 0 {name=MHP W=30 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {30/1 nf=2
a pair side at four times its current
density, in its own well on HT, so it
loses headroom before the pair does} 455 35 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -30 0 1 {name=l5 sig_type=std_logic lab=HT}
C {lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=INP}
C {lab_pin.sym} 420 30 0 1 {name=l7 sig_type=std_logic lab=HD}
C {lab_pin.sym} 420 0 0 1 {name=l8 sig_type=std_logic lab=HT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 0 0 0 {name=MHB W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {1/2
half of MHT, the threshold} 855 35 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -30 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 820 30 0 1 {name=l11 sig_type=std_logic lab=HB}
C {lab_pin.sym} 820 0 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 0 0 0 {name=MHR W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {1/2
mirror diode of the threshold} 1255 35 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 sig_type=std_logic lab=HB}
C {lab_pin.sym} 1180 0 0 0 {name=l14 sig_type=std_logic lab=HB}
C {lab_pin.sym} 1220 30 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 0 0 0 {name=MHM W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {1/2
sinks the threshold from HD} 1655 35 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 -30 0 1 {name=l17 sig_type=std_logic lab=HD}
C {lab_pin.sym} 1580 0 0 0 {name=l18 sig_type=std_logic lab=HB}
C {lab_pin.sym} 1620 30 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 0 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 0 0 0 {name=MHPD W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {1/0.5
clears HD in mode 11} 2055 35 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 -30 0 1 {name=l21 sig_type=std_logic lab=HD}
C {lab_pin.sym} 1980 0 0 0 {name=l22 sig_type=std_logic lab=PD}
C {lab_pin.sym} 2020 30 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 0 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 0 0 0 {name=MHC W=5 L=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {5/5
gate capacitor on HD, so HEAD rises
about 0.1 us after the bias, once VR
has settled} 2455 35 0 0 0.2 0.2 {}
C {lab_pin.sym} 2420 -30 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2380 0 0 0 {name=l26 sig_type=std_logic lab=HD}
C {lab_pin.sym} 2420 30 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 0 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2800 0 0 0 {name=MI1N W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {1/0.5
minimum inverter} 2855 35 0 0 0.2 0.2 {}
C {lab_pin.sym} 2820 -30 0 1 {name=l29 sig_type=std_logic lab=HEADB}
C {lab_pin.sym} 2780 0 0 0 {name=l30 sig_type=std_logic lab=HD}
C {lab_pin.sym} 2820 30 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2820 0 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3200 0 0 0 {name=MI1P W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {2/0.5
twice the NMOS} 3255 35 0 0 0.2 0.2 {}
C {lab_pin.sym} 3220 -30 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3180 0 0 0 {name=l34 sig_type=std_logic lab=HD}
C {lab_pin.sym} 3220 30 0 1 {name=l35 sig_type=std_logic lab=HEADB}
C {lab_pin.sym} 3220 0 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3600 0 0 0 {name=MI2N W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {1/0.5
minimum inverter} 3655 35 0 0 0.2 0.2 {}
C {lab_pin.sym} 3620 -30 0 1 {name=l37 sig_type=std_logic lab=HEAD}
C {lab_pin.sym} 3580 0 0 0 {name=l38 sig_type=std_logic lab=HEADB}
C {lab_pin.sym} 3620 30 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3620 0 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4000 0 0 0 {name=MI2P W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {2/0.5
twice the NMOS} 4055 35 0 0 0.2 0.2 {}
C {lab_pin.sym} 4020 -30 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3980 0 0 0 {name=l42 sig_type=std_logic lab=HEADB}
C {lab_pin.sym} 4020 30 0 1 {name=l43 sig_type=std_logic lab=HEAD}
C {lab_pin.sym} 4020 0 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 400 0 0 {name=MB1 W=5 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {5/2
one unit of the VBP diode, 5 uA
for M7's own diode} 55 435 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 370 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 400 0 0 {name=l46 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 20 430 0 1 {name=l47 sig_type=std_logic lab=B1}
C {lab_pin.sym} 20 400 0 1 {name=l48 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 400 0 0 {name=MG1 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {2/0.5
opens the branch in mode 11} 455 435 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 370 0 1 {name=l49 sig_type=std_logic lab=B1}
C {lab_pin.sym} 380 400 0 0 {name=l50 sig_type=std_logic lab=PD}
C {lab_pin.sym} 420 430 0 1 {name=l51 sig_type=std_logic lab=G1}
C {lab_pin.sym} 420 400 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 400 0 0 {name=MG2 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {2/0.5
passes it once HEAD is high} 855 435 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 370 0 1 {name=l53 sig_type=std_logic lab=G1}
C {lab_pin.sym} 780 400 0 0 {name=l54 sig_type=std_logic lab=HEADB}
C {lab_pin.sym} 820 430 0 1 {name=l55 sig_type=std_logic lab=NB}
C {lab_pin.sym} 820 400 0 1 {name=l56 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 400 0 0 {name=MG3 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {2/0.5
and keeps it once W has closed} 1255 435 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 370 0 1 {name=l57 sig_type=std_logic lab=G1}
C {lab_pin.sym} 1180 400 0 0 {name=l58 sig_type=std_logic lab=W}
C {lab_pin.sym} 1220 430 0 1 {name=l59 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1220 400 0 1 {name=l60 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 400 0 0 {name=MB2 W=5 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {5/4
mirror diode, as in mf_bias} 1655 435 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 370 0 1 {name=l61 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1580 400 0 0 {name=l62 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1620 430 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 400 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 400 0 0 {name=MB3 W=4.75 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {4.75/4
sinks 4.75 uA from M7's diode, 5 %
under MB2's copy to leave the chopper's
clock and loop inside the supply row} 2055 435 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 370 0 1 {name=l65 sig_type=std_logic lab=VBP7}
C {lab_pin.sym} 1980 400 0 0 {name=l66 sig_type=std_logic lab=NB}
C {lab_pin.sym} 2020 430 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 400 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 400 0 0 {name=MD7 W=5 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {5/2
M7's own diode, one unit of its 36} 2455 435 0 0 0.2 0.2 {}
C {lab_pin.sym} 2420 370 0 1 {name=l69 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2380 400 0 0 {name=l70 sig_type=std_logic lab=VBP7}
C {lab_pin.sym} 2420 430 0 1 {name=l71 sig_type=std_logic lab=VBP7}
C {lab_pin.sym} 2420 400 0 1 {name=l72 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2800 400 0 0 {name=MRF W=0.42 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {0.42/2
about 100 kOhm into M7's gate, so M7
ramps over a few hundred ns and the
replica keeps up} 2855 435 0 0 0.2 0.2 {}
C {lab_pin.sym} 2820 370 0 1 {name=l73 sig_type=std_logic lab=VBP7}
C {lab_pin.sym} 2780 400 0 0 {name=l74 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2820 430 0 1 {name=l75 sig_type=std_logic lab=G7}
C {lab_pin.sym} 2820 400 0 1 {name=l76 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3200 400 0 0 {name=MU1 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {1/0.5
turns M7 off in mode 11, no faster
than MNA and MNB pull N1 down} 3255 435 0 0 0.2 0.2 {}
C {lab_pin.sym} 3220 370 0 1 {name=l77 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3180 400 0 0 {name=l78 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 3220 430 0 1 {name=l79 sig_type=std_logic lab=U1}
C {lab_pin.sym} 3220 400 0 1 {name=l80 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3600 400 0 0 {name=MU1B W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {1/0.5
only once W is open, in step
with N1's pull-down} 3655 435 0 0 0.2 0.2 {}
C {lab_pin.sym} 3620 370 0 1 {name=l81 sig_type=std_logic lab=U1}
C {lab_pin.sym} 3580 400 0 0 {name=l82 sig_type=std_logic lab=WB}
C {lab_pin.sym} 3620 430 0 1 {name=l83 sig_type=std_logic lab=G7}
C {lab_pin.sym} 3620 400 0 1 {name=l84 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4000 400 0 0 {name=MU2 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {2/0.5
holds M7's diode off without headroom} 4055 435 0 0 0.2 0.2 {}
C {lab_pin.sym} 4020 370 0 1 {name=l85 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3980 400 0 0 {name=l86 sig_type=std_logic lab=HEAD}
C {lab_pin.sym} 4020 430 0 1 {name=l87 sig_type=std_logic lab=U2}
C {lab_pin.sym} 4020 400 0 1 {name=l88 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4400 400 0 0 {name=MU3 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {2/0.5
while W is open} 4455 435 0 0 0.2 0.2 {}
C {lab_pin.sym} 4420 370 0 1 {name=l89 sig_type=std_logic lab=U2}
C {lab_pin.sym} 4380 400 0 0 {name=l90 sig_type=std_logic lab=WB}
C {lab_pin.sym} 4420 430 0 1 {name=l91 sig_type=std_logic lab=VBP7}
C {lab_pin.sym} 4420 400 0 1 {name=l92 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4800 400 0 0 {name=MU4 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {1/0.5
empties the mirror in mode 11} 4855 435 0 0 0.2 0.2 {}
C {lab_pin.sym} 4820 370 0 1 {name=l93 sig_type=std_logic lab=NB}
C {lab_pin.sym} 4780 400 0 0 {name=l94 sig_type=std_logic lab=PD}
C {lab_pin.sym} 4820 430 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4820 400 0 1 {name=l96 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 800 0 0 {name=MRP W=20 L=2 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {20/2 nf=4
four units of M7 on its gate,
a ninth of its current} 55 835 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 770 0 1 {name=l97 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 800 0 0 {name=l98 sig_type=std_logic lab=G7}
C {lab_pin.sym} 20 830 0 1 {name=l99 sig_type=std_logic lab=RS}
C {lab_pin.sym} 20 800 0 1 {name=l100 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 800 0 0 {name=MRS W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {4/0.5
replica runs only while W is open} 455 835 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 770 0 1 {name=l101 sig_type=std_logic lab=RS}
C {lab_pin.sym} 380 800 0 0 {name=l102 sig_type=std_logic lab=WB}
C {lab_pin.sym} 420 830 0 1 {name=l103 sig_type=std_logic lab=VR}
C {lab_pin.sym} 420 800 0 1 {name=l104 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 800 0 0 {name=MR6 W=44.4 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {44.4/1 nf=2
M6 scaled by nine, so VR is M6's gate
voltage for M7's present current} 855 835 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 770 0 1 {name=l105 sig_type=std_logic lab=VR}
C {lab_pin.sym} 780 800 0 0 {name=l106 sig_type=std_logic lab=VR}
C {lab_pin.sym} 820 830 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 800 0 1 {name=l108 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 800 0 0 {name=MRD W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {1/0.5
clears VR in mode 11} 1255 835 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 770 0 1 {name=l109 sig_type=std_logic lab=VR}
C {lab_pin.sym} 1180 800 0 0 {name=l110 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1220 830 0 1 {name=l111 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 800 0 1 {name=l112 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 800 0 0 {name=MSA W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {1/2
about 1 uA, so VR sits near threshold
before M7's current arrives} 1655 835 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 770 0 1 {name=l113 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1580 800 0 0 {name=l114 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1620 830 0 1 {name=l115 sig_type=std_logic lab=RS}
C {lab_pin.sym} 1620 800 0 1 {name=l116 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 800 0 0 {name=MSB W=13.5 L=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {13.5/2 nf=2
returns the image of MSA's current in M6
to OUT; sized from the charge into a
held line over the four corners} 2055 835 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 770 0 1 {name=l117 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1980 800 0 0 {name=l118 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 2020 830 0 1 {name=l119 sig_type=std_logic lab=SB}
C {lab_pin.sym} 2020 800 0 1 {name=l120 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 800 0 0 {name=MSBH W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {4/0.5
from HEAD on, when N1 is released} 2455 835 0 0 0.2 0.2 {}
C {lab_pin.sym} 2420 770 0 1 {name=l121 sig_type=std_logic lab=SB}
C {lab_pin.sym} 2380 800 0 0 {name=l122 sig_type=std_logic lab=HEADB}
C {lab_pin.sym} 2420 830 0 1 {name=l123 sig_type=std_logic lab=SH}
C {lab_pin.sym} 2420 800 0 1 {name=l124 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2800 800 0 0 {name=MSBS W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {4/0.5
until W closes} 2855 835 0 0 0.2 0.2 {}
C {lab_pin.sym} 2820 770 0 1 {name=l125 sig_type=std_logic lab=SH}
C {lab_pin.sym} 2780 800 0 0 {name=l126 sig_type=std_logic lab=WB}
C {lab_pin.sym} 2820 830 0 1 {name=l127 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 2820 800 0 1 {name=l128 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3200 800 0 0 {name=MNA W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {0.42/1
holds N1 low while W is open and HEAD is
low; weak, so the follower lifts N1 close
to threshold and M6's gate moves little
when HEAD rises} 3255 835 0 0 0.2 0.2 {}
C {lab_pin.sym} 3220 770 0 1 {name=l129 sig_type=std_logic lab=N1}
C {lab_pin.sym} 3180 800 0 0 {name=l130 sig_type=std_logic lab=W}
C {lab_pin.sym} 3220 830 0 1 {name=l131 sig_type=std_logic lab=NA}
C {lab_pin.sym} 3220 800 0 1 {name=l132 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3600 800 0 0 {name=MNB W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {0.42/1
same as MNA} 3655 835 0 0 0.2 0.2 {}
C {lab_pin.sym} 3620 770 0 1 {name=l133 sig_type=std_logic lab=NA}
C {lab_pin.sym} 3580 800 0 0 {name=l134 sig_type=std_logic lab=HEADB}
C {lab_pin.sym} 3620 830 0 1 {name=l135 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3620 800 0 1 {name=l136 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1200 0 0 {name=MFT W=36 L=2 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {36/2 nf=12
about 36 uA, so the loop through the
follower keeps the gain to hold a line
against the plate's restoring current} 55 1235 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1170 0 1 {name=l137 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 1200 0 0 {name=l138 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 20 1230 0 1 {name=l139 sig_type=std_logic lab=FT}
C {lab_pin.sym} 20 1200 0 1 {name=l140 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 1200 0 0 {name=MFS W=10 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {10/0.5 nf=2
the follower's current flows only in W} 455 1235 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 1170 0 1 {name=l141 sig_type=std_logic lab=FT}
C {lab_pin.sym} 380 1200 0 0 {name=l142 sig_type=std_logic lab=WB}
C {lab_pin.sym} 420 1230 0 1 {name=l143 sig_type=std_logic lab=FS}
C {lab_pin.sym} 420 1200 0 1 {name=l144 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 1200 0 0 {name=MFA W=40 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {40/1 nf=2
input side, wide for gm at 30 uA} 855 1235 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 1170 0 1 {name=l145 sig_type=std_logic lab=FS}
C {lab_pin.sym} 780 1200 0 0 {name=l146 sig_type=std_logic lab=VR}
C {lab_pin.sym} 820 1230 0 1 {name=l147 sig_type=std_logic lab=FD}
C {lab_pin.sym} 820 1200 0 1 {name=l148 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 1200 0 0 {name=MFB W=40 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {40/1 nf=2
matched to MFA; its drain is the
output, so N1 follows VR} 1255 1235 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1170 0 1 {name=l149 sig_type=std_logic lab=FS}
C {lab_pin.sym} 1180 1200 0 0 {name=l150 sig_type=std_logic lab=N1}
C {lab_pin.sym} 1220 1230 0 1 {name=l151 sig_type=std_logic lab=N1}
C {lab_pin.sym} 1220 1200 0 1 {name=l152 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 1200 0 0 {name=MFN1 W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {4/1
mirror diode} 1655 1235 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 1170 0 1 {name=l153 sig_type=std_logic lab=FD}
C {lab_pin.sym} 1580 1200 0 0 {name=l154 sig_type=std_logic lab=FD}
C {lab_pin.sym} 1620 1230 0 1 {name=l155 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 1200 0 1 {name=l156 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 1200 0 0 {name=MFN2 W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {4/1
matched to MFN1} 2055 1235 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 1170 0 1 {name=l157 sig_type=std_logic lab=N1}
C {lab_pin.sym} 1980 1200 0 0 {name=l158 sig_type=std_logic lab=FD}
C {lab_pin.sym} 2020 1230 0 1 {name=l159 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 1200 0 1 {name=l160 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1600 0 0 {name=MOT W=20 L=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {20/2 nf=2
four units on M7's gate, 20 uA at full
current, so the plate is restored as
the loop gains strength} 55 1635 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1570 0 1 {name=l161 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 1600 0 0 {name=l162 sig_type=std_logic lab=G7}
C {lab_pin.sym} 20 1630 0 1 {name=l163 sig_type=std_logic lab=OT}
C {lab_pin.sym} 20 1600 0 1 {name=l164 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 1600 0 0 {name=MOS W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {2/0.5
only while W is open} 455 1635 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 1570 0 1 {name=l165 sig_type=std_logic lab=OT}
C {lab_pin.sym} 380 1600 0 0 {name=l166 sig_type=std_logic lab=WB}
C {lab_pin.sym} 420 1630 0 1 {name=l167 sig_type=std_logic lab=OS}
C {lab_pin.sym} 420 1600 0 1 {name=l168 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 1600 0 0 {name=MOA W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {4/1
small pair; its tail bounds
the plate's current} 855 1635 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 1570 0 1 {name=l169 sig_type=std_logic lab=OS}
C {lab_pin.sym} 780 1600 0 0 {name=l170 sig_type=std_logic lab=N1}
C {lab_pin.sym} 820 1630 0 1 {name=l171 sig_type=std_logic lab=OD}
C {lab_pin.sym} 820 1600 0 1 {name=l172 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 1600 0 0 {name=MOB W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {4/1
matched to MOA} 1255 1635 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1570 0 1 {name=l173 sig_type=std_logic lab=OS}
C {lab_pin.sym} 1180 1600 0 0 {name=l174 sig_type=std_logic lab=CP}
C {lab_pin.sym} 1220 1630 0 1 {name=l175 sig_type=std_logic lab=CP}
C {lab_pin.sym} 1220 1600 0 1 {name=l176 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 1600 0 0 {name=MON1 W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {2/2
mirror diode} 1655 1635 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 1570 0 1 {name=l177 sig_type=std_logic lab=OD}
C {lab_pin.sym} 1580 1600 0 0 {name=l178 sig_type=std_logic lab=OD}
C {lab_pin.sym} 1620 1630 0 1 {name=l179 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 1600 0 1 {name=l180 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 1600 0 0 {name=MON2 W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {2/2
matched to MON1} 2055 1635 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 1570 0 1 {name=l181 sig_type=std_logic lab=CP}
C {lab_pin.sym} 1980 1600 0 0 {name=l182 sig_type=std_logic lab=OD}
C {lab_pin.sym} 2020 1630 0 1 {name=l183 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 1600 0 1 {name=l184 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 2000 0 0 {name=MK1 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {0.42/20
four in series give about 0.2 uA into
TAIL in mode 11, so the pair's well stays
near its operating level and does not
kick OUT on the way in or out} 55 2035 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1970 0 1 {name=l185 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 2000 0 0 {name=l186 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 20 2030 0 1 {name=l187 sig_type=std_logic lab=K1}
C {lab_pin.sym} 20 2000 0 1 {name=l188 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 2000 0 0 {name=MK2 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {0.42/20
same as MK1} 455 2035 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 1970 0 1 {name=l189 sig_type=std_logic lab=K1}
C {lab_pin.sym} 380 2000 0 0 {name=l190 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 420 2030 0 1 {name=l191 sig_type=std_logic lab=K2}
C {lab_pin.sym} 420 2000 0 1 {name=l192 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 2000 0 0 {name=MK3 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {0.42/20
same as MK1} 855 2035 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 1970 0 1 {name=l193 sig_type=std_logic lab=K2}
C {lab_pin.sym} 780 2000 0 0 {name=l194 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 820 2030 0 1 {name=l195 sig_type=std_logic lab=K3}
C {lab_pin.sym} 820 2000 0 1 {name=l196 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 2000 0 0 {name=MK4 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {0.42/20
same as MK1} 1255 2035 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1970 0 1 {name=l197 sig_type=std_logic lab=K3}
C {lab_pin.sym} 1180 2000 0 0 {name=l198 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 1220 2030 0 1 {name=l199 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1220 2000 0 1 {name=l200 sig_type=std_logic lab=VDD}
