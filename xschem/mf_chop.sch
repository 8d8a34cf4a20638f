v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mf_chop: input chopper CH_IN at the pair gates and output chopper CH_OUT between the pair, the mirror, MIR and N1} -600 -400 0 0 0.4 0.4 {}
T {CH_IN and CH_OUT switch on the non-overlapping phases P1 and P2. In the dead time between them the four drains
are tied to MIR through the series pairs on O1 and O2, which are both high only then, so the 10 uA of each drain
always has a path and N1 is never shorted to MIR. P1 is the resting state: INP on GP, DP and DB on N1, DA the diode.
CH_OUT has no dummy switches on N1 and MIR: with drain and source on one high-impedance node they made
most operating points of the whole buffer fall back to a transient, and they cancelled little charge.} -600 2350 0 0 0.25 0.25 {}
C {iopin.sym} -600 -200 0 1 {name=p1 lab=VSS}
C {ipin.sym} -600 -160 0 0 {name=p2 lab=INP}
C {ipin.sym} -600 -120 0 0 {name=p3 lab=INN}
C {opin.sym} -600 -80 0 0 {name=p4 lab=GP}
C {opin.sym} -600 -40 0 0 {name=p5 lab=GN}
C {iopin.sym} -600 0 0 1 {name=p6 lab=DP}
C {iopin.sym} -600 40 0 1 {name=p7 lab=DN}
C {iopin.sym} -600 80 0 1 {name=p8 lab=DA}
C {iopin.sym} -600 120 0 1 {name=p9 lab=DB}
C {iopin.sym} -600 160 0 1 {name=p10 lab=MIR}
C {iopin.sym} -600 200 0 1 {name=p11 lab=N1}
C {ipin.sym} -600 240 0 0 {name=p12 lab=P1}
C {ipin.sym} -600 280 0 0 {name=p13 lab=P2}
C {ipin.sym} -600 320 0 0 {name=p14 lab=O1}
C {ipin.sym} -600 360 0 0 {name=p15 lab=O2}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=MI1 W=3 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {3/0.5
CH_IN, INP to GP on P1; with
S_REF inside the 3.5 kOhm budget
at ss_hot, sized for least ripple} 55 35 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=INP}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=P1}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=GP}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 0 0 0 {name=MI2 W=3 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {3/0.5
CH_IN, INN to GN on P1,
matched to MI1} 455 35 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -30 0 1 {name=l5 sig_type=std_logic lab=INN}
C {lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=P1}
C {lab_pin.sym} 420 30 0 1 {name=l7 sig_type=std_logic lab=GN}
C {lab_pin.sym} 420 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 0 0 0 {name=MI3 W=3 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {3/0.5
CH_IN, INP to GN on P2,
matched to MI1} 855 35 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -30 0 1 {name=l9 sig_type=std_logic lab=INP}
C {lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=P2}
C {lab_pin.sym} 820 30 0 1 {name=l11 sig_type=std_logic lab=GN}
C {lab_pin.sym} 820 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 0 0 0 {name=MI4 W=3 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {3/0.5
CH_IN, INN to GP on P2,
matched to MI1} 1255 35 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 sig_type=std_logic lab=INN}
C {lab_pin.sym} 1180 0 0 0 {name=l14 sig_type=std_logic lab=P2}
C {lab_pin.sym} 1220 30 0 1 {name=l15 sig_type=std_logic lab=GP}
C {lab_pin.sym} 1220 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 400 0 0 {name=MO1 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {1/0.5
CH_OUT, DP to N1 on P1; a
few mV at 10 uA, and the least
charge the chopper can leave} 55 435 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 370 0 1 {name=l17 sig_type=std_logic lab=DP}
C {lab_pin.sym} -20 400 0 0 {name=l18 sig_type=std_logic lab=P1}
C {lab_pin.sym} 20 430 0 1 {name=l19 sig_type=std_logic lab=N1}
C {lab_pin.sym} 20 400 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 400 0 0 {name=MO2 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {1/0.5
CH_OUT, DN to MIR on P1} 455 435 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 370 0 1 {name=l21 sig_type=std_logic lab=DN}
C {lab_pin.sym} 380 400 0 0 {name=l22 sig_type=std_logic lab=P1}
C {lab_pin.sym} 420 430 0 1 {name=l23 sig_type=std_logic lab=MIR}
C {lab_pin.sym} 420 400 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 400 0 0 {name=MO3 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {1/0.5
CH_OUT, DP to MIR on P2} 855 435 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 370 0 1 {name=l25 sig_type=std_logic lab=DP}
C {lab_pin.sym} 780 400 0 0 {name=l26 sig_type=std_logic lab=P2}
C {lab_pin.sym} 820 430 0 1 {name=l27 sig_type=std_logic lab=MIR}
C {lab_pin.sym} 820 400 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 400 0 0 {name=MO4 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {1/0.5
CH_OUT, DN to N1 on P2} 1255 435 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 370 0 1 {name=l29 sig_type=std_logic lab=DN}
C {lab_pin.sym} 1180 400 0 0 {name=l30 sig_type=std_logic lab=P2}
C {lab_pin.sym} 1220 430 0 1 {name=l31 sig_type=std_logic lab=N1}
C {lab_pin.sym} 1220 400 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 800 0 0 {name=MO5 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {1/0.5
CH_OUT, DA to MIR on P1:
M3 is the diode} 55 835 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 770 0 1 {name=l33 sig_type=std_logic lab=DA}
C {lab_pin.sym} -20 800 0 0 {name=l34 sig_type=std_logic lab=P1}
C {lab_pin.sym} 20 830 0 1 {name=l35 sig_type=std_logic lab=MIR}
C {lab_pin.sym} 20 800 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 800 0 0 {name=MO6 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {1/0.5
CH_OUT, DB to N1 on P1} 455 835 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 770 0 1 {name=l37 sig_type=std_logic lab=DB}
C {lab_pin.sym} 380 800 0 0 {name=l38 sig_type=std_logic lab=P1}
C {lab_pin.sym} 420 830 0 1 {name=l39 sig_type=std_logic lab=N1}
C {lab_pin.sym} 420 800 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 800 0 0 {name=MO7 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {1/0.5
CH_OUT, DA to N1 on P2} 855 835 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 770 0 1 {name=l41 sig_type=std_logic lab=DA}
C {lab_pin.sym} 780 800 0 0 {name=l42 sig_type=std_logic lab=P2}
C {lab_pin.sym} 820 830 0 1 {name=l43 sig_type=std_logic lab=N1}
C {lab_pin.sym} 820 800 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 800 0 0 {name=MO8 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {1/0.5
CH_OUT, DB to MIR on P2:
M4 is the diode} 1255 835 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 770 0 1 {name=l45 sig_type=std_logic lab=DB}
C {lab_pin.sym} 1180 800 0 0 {name=l46 sig_type=std_logic lab=P2}
C {lab_pin.sym} 1220 830 0 1 {name=l47 sig_type=std_logic lab=MIR}
C {lab_pin.sym} 1220 800 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1200 0 0 {name=MT1A W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {1/0.5
ties DP to MIR in the dead
time with MT1B; wider ties
leave more charge on MIR} 55 1235 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1170 0 1 {name=l49 sig_type=std_logic lab=DP}
C {lab_pin.sym} -20 1200 0 0 {name=l50 sig_type=std_logic lab=O1}
C {lab_pin.sym} 20 1230 0 1 {name=l51 sig_type=std_logic lab=TDP}
C {lab_pin.sym} 20 1200 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 1200 0 0 {name=MT1B W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {1/0.5
second half of DP's tie} 455 1235 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 1170 0 1 {name=l53 sig_type=std_logic lab=TDP}
C {lab_pin.sym} 380 1200 0 0 {name=l54 sig_type=std_logic lab=O2}
C {lab_pin.sym} 420 1230 0 1 {name=l55 sig_type=std_logic lab=MIR}
C {lab_pin.sym} 420 1200 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 1200 0 0 {name=MT2A W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {1/0.5
DN's tie, as MT1A} 855 1235 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 1170 0 1 {name=l57 sig_type=std_logic lab=DN}
C {lab_pin.sym} 780 1200 0 0 {name=l58 sig_type=std_logic lab=O1}
C {lab_pin.sym} 820 1230 0 1 {name=l59 sig_type=std_logic lab=TDN}
C {lab_pin.sym} 820 1200 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 1200 0 0 {name=MT2B W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {1/0.5
second half of DN's tie} 1255 1235 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1170 0 1 {name=l61 sig_type=std_logic lab=TDN}
C {lab_pin.sym} 1180 1200 0 0 {name=l62 sig_type=std_logic lab=O2}
C {lab_pin.sym} 1220 1230 0 1 {name=l63 sig_type=std_logic lab=MIR}
C {lab_pin.sym} 1220 1200 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1600 0 0 {name=MT3A W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {1/0.5
DA's tie, as MT1A} 55 1635 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1570 0 1 {name=l65 sig_type=std_logic lab=DA}
C {lab_pin.sym} -20 1600 0 0 {name=l66 sig_type=std_logic lab=O1}
C {lab_pin.sym} 20 1630 0 1 {name=l67 sig_type=std_logic lab=TDA}
C {lab_pin.sym} 20 1600 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 1600 0 0 {name=MT3B W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {1/0.5
second half of DA's tie} 455 1635 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 1570 0 1 {name=l69 sig_type=std_logic lab=TDA}
C {lab_pin.sym} 380 1600 0 0 {name=l70 sig_type=std_logic lab=O2}
C {lab_pin.sym} 420 1630 0 1 {name=l71 sig_type=std_logic lab=MIR}
C {lab_pin.sym} 420 1600 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 1600 0 0 {name=MT4A W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {1/0.5
DB's tie, as MT1A} 855 1635 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 1570 0 1 {name=l73 sig_type=std_logic lab=DB}
C {lab_pin.sym} 780 1600 0 0 {name=l74 sig_type=std_logic lab=O1}
C {lab_pin.sym} 820 1630 0 1 {name=l75 sig_type=std_logic lab=TDB}
C {lab_pin.sym} 820 1600 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 1600 0 0 {name=MT4B W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {1/0.5
second half of DB's tie} 1255 1635 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1570 0 1 {name=l77 sig_type=std_logic lab=TDB}
C {lab_pin.sym} 1180 1600 0 0 {name=l78 sig_type=std_logic lab=O2}
C {lab_pin.sym} 1220 1630 0 1 {name=l79 sig_type=std_logic lab=MIR}
C {lab_pin.sym} 1220 1600 0 1 {name=l80 sig_type=std_logic lab=VSS}
