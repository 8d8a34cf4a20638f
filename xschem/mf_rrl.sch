v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mf_rrl: ripple-reduction loop, senses N1 against MIR, demodulates, integrates and corrects the pair drains} -600 -400 0 0 0.4 0.4 {}
T {The sense pair sees N1 and MIR through CS1 and CS2, so their standing difference does not reach the integrator.
Its drain currents are demodulated on P1 and P2 into the virtual ground X and the mirror diode VR, with the mirror
halves swapped on the same phases, so the pair's and the mirror's own errors are chopped. MA1 and MA2 hold X at VR,
so the demodulator never moves charge between two levels, and CI integrates. MC1 and MC2 feed the correction into
DN and DP ahead of CH_OUT. MID shorts CI and ties the sense gates to MIR while CHOPEN is low. RUN low turns every
current off and opens the output, and CI keeps its charge.} -600 3250 0 0 0.25 0.25 {}
C {iopin.sym} -600 -200 0 1 {name=p1 lab=VDD}
C {iopin.sym} -600 -160 0 1 {name=p2 lab=VSS}
C {ipin.sym} -600 -120 0 0 {name=p3 lab=VBP}
C {ipin.sym} -600 -80 0 0 {name=p4 lab=N1}
C {ipin.sym} -600 -40 0 0 {name=p5 lab=MIR}
C {iopin.sym} -600 0 0 1 {name=p6 lab=DP}
C {iopin.sym} -600 40 0 1 {name=p7 lab=DN}
C {ipin.sym} -600 80 0 0 {name=p8 lab=P1}
C {ipin.sym} -600 120 0 0 {name=p9 lab=P2}
C {ipin.sym} -600 160 0 0 {name=p10 lab=RUN}
C {ipin.sym} -600 200 0 0 {name=p11 lab=RUNB}
C {ipin.sym} -600 240 0 0 {name=p12 lab=MID}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=MSE W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {2/0.5
supply of the loop's three
sources, off while RUN is low} 55 35 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=SE}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=RUNB}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 0 0 0 {name=MST W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {2/2
2 uA sense tail from VBP} 455 35 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -30 0 1 {name=l5 sig_type=std_logic lab=ST}
C {lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 420 30 0 1 {name=l7 sig_type=std_logic lab=SE}
C {lab_pin.sym} 420 0 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 0 0 0 {name=MS1 W=16 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {16/1
sense on N1, weak inversion for
gm against the switch errors; wider
loads N1 and MIR and adds ripple} 855 35 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -30 0 1 {name=l9 sig_type=std_logic lab=SA}
C {lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=GS1}
C {lab_pin.sym} 820 30 0 1 {name=l11 sig_type=std_logic lab=ST}
C {lab_pin.sym} 820 0 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 0 0 0 {name=MS2 W=16 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {16/1
sense on MIR, matched to MS1} 1255 35 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 sig_type=std_logic lab=SB}
C {lab_pin.sym} 1180 0 0 0 {name=l14 sig_type=std_logic lab=GS2}
C {lab_pin.sym} 1220 30 0 1 {name=l15 sig_type=std_logic lab=ST}
C {lab_pin.sym} 1220 0 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 400 0 0 {name=CS1 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X
}
T {8/8 MF=1
couples N1 to MS1, about 130 fF
against 30 fF on GS1} 55 435 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 370 0 1 {name=l17 sig_type=std_logic lab=N1}
C {lab_pin.sym} 0 430 0 1 {name=l18 sig_type=std_logic lab=GS1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 400 0 0 {name=CS2 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X
}
T {8/8 MF=1
couples MIR to MS2} 455 435 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 370 0 1 {name=l19 sig_type=std_logic lab=MIR}
C {lab_pin.sym} 400 430 0 1 {name=l20 sig_type=std_logic lab=GS2}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 400 0 0 {name=MR1 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {0.42/1
held off, biases GS1 at MIR
through its leakage} 855 435 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 370 0 1 {name=l21 sig_type=std_logic lab=GS1}
C {lab_pin.sym} 780 400 0 0 {name=l22 sig_type=std_logic lab=MIR}
C {lab_pin.sym} 820 430 0 1 {name=l23 sig_type=std_logic lab=MIR}
C {lab_pin.sym} 820 400 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 400 0 0 {name=MR2 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {0.42/1
the same for GS2} 1255 435 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 370 0 1 {name=l25 sig_type=std_logic lab=GS2}
C {lab_pin.sym} 1180 400 0 0 {name=l26 sig_type=std_logic lab=MIR}
C {lab_pin.sym} 1220 430 0 1 {name=l27 sig_type=std_logic lab=MIR}
C {lab_pin.sym} 1220 400 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 800 0 0 {name=MZ1 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {0.42/0.5
sets GS1 to MIR while
CHOPEN is low} 55 835 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 770 0 1 {name=l29 sig_type=std_logic lab=GS1}
C {lab_pin.sym} -20 800 0 0 {name=l30 sig_type=std_logic lab=MID}
C {lab_pin.sym} 20 830 0 1 {name=l31 sig_type=std_logic lab=MIR}
C {lab_pin.sym} 20 800 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 800 0 0 {name=MZ2 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {0.42/0.5
the same for GS2} 455 835 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 770 0 1 {name=l33 sig_type=std_logic lab=GS2}
C {lab_pin.sym} 380 800 0 0 {name=l34 sig_type=std_logic lab=MID}
C {lab_pin.sym} 420 830 0 1 {name=l35 sig_type=std_logic lab=MIR}
C {lab_pin.sym} 420 800 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 800 0 0 {name=MD1 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {0.42/0.5
demodulator, SA to VR on P1,
least width for least charge} 855 835 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 770 0 1 {name=l37 sig_type=std_logic lab=SA}
C {lab_pin.sym} 780 800 0 0 {name=l38 sig_type=std_logic lab=P1}
C {lab_pin.sym} 820 830 0 1 {name=l39 sig_type=std_logic lab=VR}
C {lab_pin.sym} 820 800 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 800 0 0 {name=MD2 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {0.42/0.5
demodulator, SB to X on P1} 1255 835 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 770 0 1 {name=l41 sig_type=std_logic lab=SB}
C {lab_pin.sym} 1180 800 0 0 {name=l42 sig_type=std_logic lab=P1}
C {lab_pin.sym} 1220 830 0 1 {name=l43 sig_type=std_logic lab=X}
C {lab_pin.sym} 1220 800 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1200 0 0 {name=MD3 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {0.42/0.5
demodulator, SA to X on P2} 55 1235 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1170 0 1 {name=l45 sig_type=std_logic lab=SA}
C {lab_pin.sym} -20 1200 0 0 {name=l46 sig_type=std_logic lab=P2}
C {lab_pin.sym} 20 1230 0 1 {name=l47 sig_type=std_logic lab=X}
C {lab_pin.sym} 20 1200 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 1200 0 0 {name=MD4 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {0.42/0.5
demodulator, SB to VR on P2} 455 1235 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 1170 0 1 {name=l49 sig_type=std_logic lab=SB}
C {lab_pin.sym} 380 1200 0 0 {name=l50 sig_type=std_logic lab=P2}
C {lab_pin.sym} 420 1230 0 1 {name=l51 sig_type=std_logic lab=VR}
C {lab_pin.sym} 420 1200 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 1200 0 0 {name=MMA W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {4/2
mirror half; VR sits near
0.8 V, in the amplifier's range} 855 1235 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 1170 0 1 {name=l53 sig_type=std_logic lab=XA}
C {lab_pin.sym} 780 1200 0 0 {name=l54 sig_type=std_logic lab=VR}
C {lab_pin.sym} 820 1230 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 1200 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 1200 0 0 {name=MMB W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {4/2
other mirror half, matched} 1255 1235 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1170 0 1 {name=l57 sig_type=std_logic lab=XB}
C {lab_pin.sym} 1180 1200 0 0 {name=l58 sig_type=std_logic lab=VR}
C {lab_pin.sym} 1220 1230 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 1200 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1600 0 0 {name=MW1 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {0.42/0.5
mirror swap, XA the diode on P1} 55 1635 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1570 0 1 {name=l61 sig_type=std_logic lab=XA}
C {lab_pin.sym} -20 1600 0 0 {name=l62 sig_type=std_logic lab=P1}
C {lab_pin.sym} 20 1630 0 1 {name=l63 sig_type=std_logic lab=VR}
C {lab_pin.sym} 20 1600 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 1600 0 0 {name=MW2 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {0.42/0.5
mirror swap, XB to X on P1} 455 1635 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 1570 0 1 {name=l65 sig_type=std_logic lab=XB}
C {lab_pin.sym} 380 1600 0 0 {name=l66 sig_type=std_logic lab=P1}
C {lab_pin.sym} 420 1630 0 1 {name=l67 sig_type=std_logic lab=X}
C {lab_pin.sym} 420 1600 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 1600 0 0 {name=MW3 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {0.42/0.5
mirror swap, XA to X on P2} 855 1635 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 1570 0 1 {name=l69 sig_type=std_logic lab=XA}
C {lab_pin.sym} 780 1600 0 0 {name=l70 sig_type=std_logic lab=P2}
C {lab_pin.sym} 820 1630 0 1 {name=l71 sig_type=std_logic lab=X}
C {lab_pin.sym} 820 1600 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 1600 0 0 {name=MW4 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {0.42/0.5
mirror swap, XB the diode on P2} 1255 1635 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1570 0 1 {name=l73 sig_type=std_logic lab=XB}
C {lab_pin.sym} 1180 1600 0 0 {name=l74 sig_type=std_logic lab=P2}
C {lab_pin.sym} 1220 1630 0 1 {name=l75 sig_type=std_logic lab=VR}
C {lab_pin.sym} 1220 1600 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 2000 0 0 {name=MAT W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {1/2
1 uA tail of the integrator
amplifier} 55 2035 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1970 0 1 {name=l77 sig_type=std_logic lab=AT}
C {lab_pin.sym} -20 2000 0 0 {name=l78 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 20 2030 0 1 {name=l79 sig_type=std_logic lab=SE}
C {lab_pin.sym} 20 2000 0 1 {name=l80 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 2000 0 0 {name=MA1 W=10 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {10/2
amplifier input on X; its offset
sets how much charge the
demodulator moves, so 20 um2} 455 2035 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 1970 0 1 {name=l81 sig_type=std_logic lab=VI}
C {lab_pin.sym} 380 2000 0 0 {name=l82 sig_type=std_logic lab=X}
C {lab_pin.sym} 420 2030 0 1 {name=l83 sig_type=std_logic lab=AT}
C {lab_pin.sym} 420 2000 0 1 {name=l84 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 2000 0 0 {name=MA2 W=10 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {10/2
amplifier input on VR} 855 2035 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 1970 0 1 {name=l85 sig_type=std_logic lab=AL}
C {lab_pin.sym} 780 2000 0 0 {name=l86 sig_type=std_logic lab=VR}
C {lab_pin.sym} 820 2030 0 1 {name=l87 sig_type=std_logic lab=AT}
C {lab_pin.sym} 820 2000 0 1 {name=l88 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 2000 0 0 {name=ML1 W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {1/2
amplifier load, output VI} 1255 2035 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1970 0 1 {name=l89 sig_type=std_logic lab=VI}
C {lab_pin.sym} 1180 2000 0 0 {name=l90 sig_type=std_logic lab=AL}
C {lab_pin.sym} 1220 2030 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 2000 0 1 {name=l92 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 2400 0 0 {name=ML2 W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {1/2
amplifier load, diode} 55 2435 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2370 0 1 {name=l93 sig_type=std_logic lab=AL}
C {lab_pin.sym} -20 2400 0 0 {name=l94 sig_type=std_logic lab=AL}
C {lab_pin.sym} 20 2430 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 2400 0 1 {name=l96 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 2400 0 0 {name=CI model=cap_mim_m3_1 W=8 L=8 MF=2 spiceprefix=X
}
T {8/8 MF=2
integrator, 0.26 pF: the loop
settles in a few us and keeps
the triangle on VI small} 455 2435 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 2370 0 1 {name=l97 sig_type=std_logic lab=VI}
C {lab_pin.sym} 400 2430 0 1 {name=l98 sig_type=std_logic lab=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 2400 0 0 {name=MHD W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {0.42/0.5
empties CI while CHOPEN is low,
so the loop starts at mid-scale} 855 2435 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 2370 0 1 {name=l99 sig_type=std_logic lab=VI}
C {lab_pin.sym} 780 2400 0 0 {name=l100 sig_type=std_logic lab=MID}
C {lab_pin.sym} 820 2430 0 1 {name=l101 sig_type=std_logic lab=X}
C {lab_pin.sym} 820 2400 0 1 {name=l102 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 2400 0 0 {name=MCT W=2.5 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {2.5/2
2.5 uA, a correction range of
about 6 mV at the input} 1255 2435 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 2370 0 1 {name=l103 sig_type=std_logic lab=CT}
C {lab_pin.sym} 1180 2400 0 0 {name=l104 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1220 2430 0 1 {name=l105 sig_type=std_logic lab=SE}
C {lab_pin.sym} 1220 2400 0 1 {name=l106 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 2800 0 0 {name=MC1 W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {2/8
correction from VI; long, so
VI's triangle moves little current} 55 2835 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2770 0 1 {name=l107 sig_type=std_logic lab=CA}
C {lab_pin.sym} -20 2800 0 0 {name=l108 sig_type=std_logic lab=VI}
C {lab_pin.sym} 20 2830 0 1 {name=l109 sig_type=std_logic lab=CT}
C {lab_pin.sym} 20 2800 0 1 {name=l110 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 2800 0 0 {name=MC2 W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {2/8
correction reference on VR} 455 2835 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 2770 0 1 {name=l111 sig_type=std_logic lab=CB}
C {lab_pin.sym} 380 2800 0 0 {name=l112 sig_type=std_logic lab=VR}
C {lab_pin.sym} 420 2830 0 1 {name=l113 sig_type=std_logic lab=CT}
C {lab_pin.sym} 420 2800 0 1 {name=l114 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 2800 0 0 {name=MOA W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {0.42/0.5
output into DN, open while
RUN is low} 855 2835 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 2770 0 1 {name=l115 sig_type=std_logic lab=CA}
C {lab_pin.sym} 780 2800 0 0 {name=l116 sig_type=std_logic lab=RUN}
C {lab_pin.sym} 820 2830 0 1 {name=l117 sig_type=std_logic lab=DN}
C {lab_pin.sym} 820 2800 0 1 {name=l118 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 2800 0 0 {name=MOB W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {0.42/0.5
output into DP} 1255 2835 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 2770 0 1 {name=l119 sig_type=std_logic lab=CB}
C {lab_pin.sym} 1180 2800 0 0 {name=l120 sig_type=std_logic lab=RUN}
C {lab_pin.sym} 1220 2830 0 1 {name=l121 sig_type=std_logic lab=DP}
C {lab_pin.sym} 1220 2800 0 1 {name=l122 sig_type=std_logic lab=VSS}
