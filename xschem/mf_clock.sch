v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mf_clock: chopper phases from CHOPCLK, P1 and P2 with dead time, O1 and O2 with overlap} -600 -440 0 0 0.4 0.4 {}
T {The gated clock CLK sets P2 and clears P1 through two NAND gates, and each phase may rise only once
the other has been low for the delay of its own chain (MxS, MxL, MxT and MxR), so P1 and P2 never
overlap. O1 and O2 are the complements of P2 and P1, so both are high while P1 and P2 are both low.} -600 2360 0 0 0.25 0.25 {}
C {iopin.sym} -600 -240 0 1 {name=p1 lab=VDD}
C {iopin.sym} -600 -200 0 1 {name=p2 lab=VSS}
C {ipin.sym} -600 -160 0 0 {name=p3 lab=CHOPCLK}
C {ipin.sym} -600 -120 0 0 {name=p4 lab=CHOPEN}
C {ipin.sym} -600 -80 0 0 {name=p5 lab=PD}
C {opin.sym} -500 -40 0 0 {name=p6 lab=P1}
C {opin.sym} -500 0 0 0 {name=p7 lab=P2}
C {opin.sym} -500 40 0 0 {name=p8 lab=O1}
C {opin.sym} -500 80 0 0 {name=p9 lab=O2}
C {opin.sym} -500 120 0 0 {name=p10 lab=RUN}
C {opin.sym} -500 160 0 0 {name=p11 lab=RUNB}
C {opin.sym} -500 200 0 0 {name=p12 lab=MID}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=MMP W=0.84 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {0.84/0.5
twice the NMOS} 55 35 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=CHOPEN}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=MID}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 0 0 0 {name=MMN W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {0.42/0.5
smallest device, MID is a static line} 455 35 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -30 0 1 {name=l5 sig_type=std_logic lab=MID}
C {lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=CHOPEN}
C {lab_pin.sym} 420 30 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 0 0 0 {name=MRP1 W=0.84 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {0.84/0.5
NOR pull-up, RUN is static} 855 35 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -30 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=MID}
C {lab_pin.sym} 820 30 0 1 {name=l11 sig_type=std_logic lab=RS}
C {lab_pin.sym} 820 0 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 0 0 0 {name=MRP2 W=0.84 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {0.84/0.5
same as MRP1} 1255 35 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 sig_type=std_logic lab=RS}
C {lab_pin.sym} 1180 0 0 0 {name=l14 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1220 30 0 1 {name=l15 sig_type=std_logic lab=RUN}
C {lab_pin.sym} 1220 0 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 0 0 0 {name=MRN1 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {0.42/0.5
smallest device} 1655 35 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 -30 0 1 {name=l17 sig_type=std_logic lab=RUN}
C {lab_pin.sym} 1580 0 0 0 {name=l18 sig_type=std_logic lab=MID}
C {lab_pin.sym} 1620 30 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 0 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 0 0 0 {name=MRN2 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {0.42/0.5
clears RUN in mode 11} 2055 35 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 -30 0 1 {name=l21 sig_type=std_logic lab=RUN}
C {lab_pin.sym} 1980 0 0 0 {name=l22 sig_type=std_logic lab=PD}
C {lab_pin.sym} 2020 30 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 0 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 0 0 0 {name=MBP W=0.84 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {0.84/0.5
twice the NMOS} 2455 35 0 0 0.2 0.2 {}
C {lab_pin.sym} 2420 -30 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2380 0 0 0 {name=l26 sig_type=std_logic lab=RUN}
C {lab_pin.sym} 2420 30 0 1 {name=l27 sig_type=std_logic lab=RUNB}
C {lab_pin.sym} 2420 0 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2800 0 0 0 {name=MBN W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {0.42/0.5
smallest device} 2855 35 0 0 0.2 0.2 {}
C {lab_pin.sym} 2820 -30 0 1 {name=l29 sig_type=std_logic lab=RUNB}
C {lab_pin.sym} 2780 0 0 0 {name=l30 sig_type=std_logic lab=RUN}
C {lab_pin.sym} 2820 30 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2820 0 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 400 0 0 {name=MGP1 W=0.84 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {0.84/0.5
clock gate, the pin's only load} 55 435 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 370 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 400 0 0 {name=l34 sig_type=std_logic lab=CHOPCLK}
C {lab_pin.sym} 20 430 0 1 {name=l35 sig_type=std_logic lab=CLK_B}
C {lab_pin.sym} 20 400 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 400 0 0 {name=MGP2 W=0.84 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {0.84/0.5
holds CLK_B high while RUN is low} 455 435 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 370 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 400 0 0 {name=l38 sig_type=std_logic lab=RUN}
C {lab_pin.sym} 420 430 0 1 {name=l39 sig_type=std_logic lab=CLK_B}
C {lab_pin.sym} 420 400 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 400 0 0 {name=MGN1 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {0.42/0.5
smallest device} 855 435 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 370 0 1 {name=l41 sig_type=std_logic lab=CLK_B}
C {lab_pin.sym} 780 400 0 0 {name=l42 sig_type=std_logic lab=CHOPCLK}
C {lab_pin.sym} 820 430 0 1 {name=l43 sig_type=std_logic lab=GS}
C {lab_pin.sym} 820 400 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 400 0 0 {name=MGN2 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {0.42/0.5
smallest device} 1255 435 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 370 0 1 {name=l45 sig_type=std_logic lab=GS}
C {lab_pin.sym} 1180 400 0 0 {name=l46 sig_type=std_logic lab=RUN}
C {lab_pin.sym} 1220 430 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 400 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 400 0 0 {name=MCP W=0.84 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {0.84/0.5
twice the NMOS} 1655 435 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 370 0 1 {name=l49 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1580 400 0 0 {name=l50 sig_type=std_logic lab=CLK_B}
C {lab_pin.sym} 1620 430 0 1 {name=l51 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1620 400 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 400 0 0 {name=MCN W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {0.42/0.5
drives one NAND input} 2055 435 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 370 0 1 {name=l53 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1980 400 0 0 {name=l54 sig_type=std_logic lab=CLK_B}
C {lab_pin.sym} 2020 430 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 400 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 800 0 0 {name=M1PA W=0.84 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {0.84/0.5
twice the NMOS} 55 835 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 770 0 1 {name=l57 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 800 0 0 {name=l58 sig_type=std_logic lab=CLK_B}
C {lab_pin.sym} 20 830 0 1 {name=l59 sig_type=std_logic lab=P1_B}
C {lab_pin.sym} 20 800 0 1 {name=l60 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 800 0 0 {name=M1PB W=0.84 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {0.84/2
P2_OFF ramps slowly; L of 2 um
lowers the current through the
gate during the ramp} 455 835 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 770 0 1 {name=l61 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 800 0 0 {name=l62 sig_type=std_logic lab=P2_OFF}
C {lab_pin.sym} 420 830 0 1 {name=l63 sig_type=std_logic lab=P1_B}
C {lab_pin.sym} 420 800 0 1 {name=l64 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 800 0 0 {name=M1NA W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {0.42/0.5
smallest device} 855 835 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 770 0 1 {name=l65 sig_type=std_logic lab=P1_B}
C {lab_pin.sym} 780 800 0 0 {name=l66 sig_type=std_logic lab=CLK_B}
C {lab_pin.sym} 820 830 0 1 {name=l67 sig_type=std_logic lab=S1}
C {lab_pin.sym} 820 800 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 800 0 0 {name=M1NB W=0.42 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {0.42/2
same L as M1PB} 1255 835 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 770 0 1 {name=l69 sig_type=std_logic lab=S1}
C {lab_pin.sym} 1180 800 0 0 {name=l70 sig_type=std_logic lab=P2_OFF}
C {lab_pin.sym} 1220 830 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 800 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 800 0 0 {name=M1PD W=0.84 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {0.84/0.5
drives the 40 fF of P1 and
three gates} 1655 835 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 770 0 1 {name=l73 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1580 800 0 0 {name=l74 sig_type=std_logic lab=P1_B}
C {lab_pin.sym} 1620 830 0 1 {name=l75 sig_type=std_logic lab=P1}
C {lab_pin.sym} 1620 800 0 1 {name=l76 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 800 0 0 {name=M1ND W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {0.42/0.5
half the PMOS} 2055 835 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 770 0 1 {name=l77 sig_type=std_logic lab=P1}
C {lab_pin.sym} 1980 800 0 0 {name=l78 sig_type=std_logic lab=P1_B}
C {lab_pin.sym} 2020 830 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 800 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 800 0 0 {name=MO2P W=0.84 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {0.84/0.5
O2 rises as P1 falls, so it leads
P2 by the whole dead time} 2455 835 0 0 0.2 0.2 {}
C {lab_pin.sym} 2420 770 0 1 {name=l81 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2380 800 0 0 {name=l82 sig_type=std_logic lab=P1}
C {lab_pin.sym} 2420 830 0 1 {name=l83 sig_type=std_logic lab=O2}
C {lab_pin.sym} 2420 800 0 1 {name=l84 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2800 800 0 0 {name=MO2N W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {0.42/0.5
O2 falls only once P1 has risen} 2855 835 0 0 0.2 0.2 {}
C {lab_pin.sym} 2820 770 0 1 {name=l85 sig_type=std_logic lab=O2}
C {lab_pin.sym} 2780 800 0 0 {name=l86 sig_type=std_logic lab=P1}
C {lab_pin.sym} 2820 830 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2820 800 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1200 0 0 {name=M1S W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {0.42/0.5
starts the delay as P1 falls} 55 1235 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1170 0 1 {name=l89 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 1200 0 0 {name=l90 sig_type=std_logic lab=P1}
C {lab_pin.sym} 20 1230 0 1 {name=l91 sig_type=std_logic lab=H1}
C {lab_pin.sym} 20 1200 0 1 {name=l92 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 1200 0 0 {name=M1L W=0.42 L=7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {0.42/7
gate on VSS; its own channel is the
delay line, so no gate charge is switched.
Sets the dead time with the wiring} 455 1235 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 1170 0 1 {name=l93 sig_type=std_logic lab=H1}
C {lab_pin.sym} 380 1200 0 0 {name=l94 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 1230 0 1 {name=l95 sig_type=std_logic lab=K1}
C {lab_pin.sym} 420 1200 0 1 {name=l96 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 1200 0 0 {name=M1T W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {0.42/0.5
gate on VSS; passes little until K1
is a threshold above P1_OFF, which
lengthens the delay at no cost in charge} 855 1235 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 1170 0 1 {name=l97 sig_type=std_logic lab=K1}
C {lab_pin.sym} 780 1200 0 0 {name=l98 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 1230 0 1 {name=l99 sig_type=std_logic lab=P1_OFF}
C {lab_pin.sym} 820 1200 0 1 {name=l100 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 1200 0 0 {name=M1R W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {0.42/0.5
clears P1_OFF within a nanosecond
as P1 rises} 1255 1235 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1170 0 1 {name=l101 sig_type=std_logic lab=P1_OFF}
C {lab_pin.sym} 1180 1200 0 0 {name=l102 sig_type=std_logic lab=P1}
C {lab_pin.sym} 1220 1230 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 1200 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1600 0 0 {name=M2PA W=0.84 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {0.84/0.5
twice the NMOS} 55 1635 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1570 0 1 {name=l105 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 1600 0 0 {name=l106 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 20 1630 0 1 {name=l107 sig_type=std_logic lab=P2_B}
C {lab_pin.sym} 20 1600 0 1 {name=l108 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 1600 0 0 {name=M2PB W=0.84 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {0.84/2
as M1PB, for P1_OFF} 455 1635 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 1570 0 1 {name=l109 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 1600 0 0 {name=l110 sig_type=std_logic lab=P1_OFF}
C {lab_pin.sym} 420 1630 0 1 {name=l111 sig_type=std_logic lab=P2_B}
C {lab_pin.sym} 420 1600 0 1 {name=l112 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 1600 0 0 {name=M2NA W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {0.42/0.5
smallest device} 855 1635 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 1570 0 1 {name=l113 sig_type=std_logic lab=P2_B}
C {lab_pin.sym} 780 1600 0 0 {name=l114 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 820 1630 0 1 {name=l115 sig_type=std_logic lab=S2}
C {lab_pin.sym} 820 1600 0 1 {name=l116 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 1600 0 0 {name=M2NB W=0.42 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {0.42/2
same L as M2PB} 1255 1635 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1570 0 1 {name=l117 sig_type=std_logic lab=S2}
C {lab_pin.sym} 1180 1600 0 0 {name=l118 sig_type=std_logic lab=P1_OFF}
C {lab_pin.sym} 1220 1630 0 1 {name=l119 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 1600 0 1 {name=l120 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 1600 0 0 {name=M2PD W=0.84 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {0.84/0.5
as M1PD, for P2} 1655 1635 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 1570 0 1 {name=l121 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1580 1600 0 0 {name=l122 sig_type=std_logic lab=P2_B}
C {lab_pin.sym} 1620 1630 0 1 {name=l123 sig_type=std_logic lab=P2}
C {lab_pin.sym} 1620 1600 0 1 {name=l124 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 1600 0 0 {name=M2ND W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {0.42/0.5
half the PMOS} 2055 1635 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 1570 0 1 {name=l125 sig_type=std_logic lab=P2}
C {lab_pin.sym} 1980 1600 0 0 {name=l126 sig_type=std_logic lab=P2_B}
C {lab_pin.sym} 2020 1630 0 1 {name=l127 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 1600 0 1 {name=l128 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 1600 0 0 {name=MO1P W=0.84 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {0.84/0.5
as MO2P, for O1} 2455 1635 0 0 0.2 0.2 {}
C {lab_pin.sym} 2420 1570 0 1 {name=l129 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2380 1600 0 0 {name=l130 sig_type=std_logic lab=P2}
C {lab_pin.sym} 2420 1630 0 1 {name=l131 sig_type=std_logic lab=O1}
C {lab_pin.sym} 2420 1600 0 1 {name=l132 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2800 1600 0 0 {name=MO1N W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {0.42/0.5
O1 falls only once P2 has risen} 2855 1635 0 0 0.2 0.2 {}
C {lab_pin.sym} 2820 1570 0 1 {name=l133 sig_type=std_logic lab=O1}
C {lab_pin.sym} 2780 1600 0 0 {name=l134 sig_type=std_logic lab=P2}
C {lab_pin.sym} 2820 1630 0 1 {name=l135 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2820 1600 0 1 {name=l136 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 2000 0 0 {name=M2S W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {0.42/0.5
as M1S, for P2} 55 2035 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1970 0 1 {name=l137 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 2000 0 0 {name=l138 sig_type=std_logic lab=P2}
C {lab_pin.sym} 20 2030 0 1 {name=l139 sig_type=std_logic lab=H2}
C {lab_pin.sym} 20 2000 0 1 {name=l140 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 2000 0 0 {name=M2L W=0.42 L=7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {0.42/7
as M1L} 455 2035 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 1970 0 1 {name=l141 sig_type=std_logic lab=H2}
C {lab_pin.sym} 380 2000 0 0 {name=l142 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 2030 0 1 {name=l143 sig_type=std_logic lab=K2}
C {lab_pin.sym} 420 2000 0 1 {name=l144 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 2000 0 0 {name=M2T W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {0.42/0.5
as M1T} 855 2035 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 1970 0 1 {name=l145 sig_type=std_logic lab=K2}
C {lab_pin.sym} 780 2000 0 0 {name=l146 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 2030 0 1 {name=l147 sig_type=std_logic lab=P2_OFF}
C {lab_pin.sym} 820 2000 0 1 {name=l148 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 2000 0 0 {name=M2R W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {0.42/0.5
as M1R} 1255 2035 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1970 0 1 {name=l149 sig_type=std_logic lab=P2_OFF}
C {lab_pin.sym} 1180 2000 0 0 {name=l150 sig_type=std_logic lab=P2}
C {lab_pin.sym} 1220 2030 0 1 {name=l151 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 2000 0 1 {name=l152 sig_type=std_logic lab=VSS}
