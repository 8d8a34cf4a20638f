v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mf_decoder: qualified TM decode with break-before-make interlock} 0 -280 0 0 0.4 0.4 {}
T {PD, EN_IN and EN_OUT assert only after their code has stood for t_q and release only after another
code has stood for about as long (mf_hold). S_REF opens only once mode 10 is qualified. W opens when PD
asserts or HEAD falls and closes three mf_qualify times after PD has fallen with HEAD high. The mode 01
timer is held until W has closed, because the core holds N1 on its replica until then.} 0 2040 0 0 0.25 0.25 {}
C {ipin.sym} 40 0 0 0 {name=p3 lab=TM1}
C {ipin.sym} 40 400 0 0 {name=p4 lab=TM0}
C {iopin.sym} 40 -160 0 1 {name=p1 lab=VDD}
C {iopin.sym} 40 -120 0 1 {name=p2 lab=VSS}
C {opin.sym} 2500 -60 0 0 {name=p6 lab=EN_REF_B}
C {opin.sym} 2900 -100 0 0 {name=p5 lab=EN_REF}
C {opin.sym} 2500 340 0 0 {name=p8 lab=EN_IN_B}
C {opin.sym} 2900 300 0 0 {name=p7 lab=EN_IN}
C {opin.sym} 2500 740 0 0 {name=p10 lab=EN_OUT_B}
C {opin.sym} 2900 700 0 0 {name=p9 lab=EN_OUT}
C {opin.sym} 1700 1140 0 0 {name=p12 lab=PDB}
C {opin.sym} 2100 1140 0 0 {name=p11 lab=PD}
C {ipin.sym} 40 1600 0 0 {name=p13 lab=HEAD}
C {opin.sym} 2100 1540 0 0 {name=p14 lab=W}
C {opin.sym} 2100 1840 0 0 {name=p15 lab=WB}

C {mf_inv_min.sym} 200 0 0 0 {name=XTM1}
T {complement of TM1} 210 -110 0 0 0.2 0.2 {}
N 40 0 140 0 {lab=TM1}
N 200 -40 200 -70 {lab=VDD}
N 200 40 200 70 {lab=VSS}
N 260 0 320 0 {lab=TM1_B}
C {lab_pin.sym} 200 -70 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 200 70 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 0 0 1 {name=l3 sig_type=std_logic lab=TM1_B}

C {mf_nand2.sym} 600 0 0 0 {name=XSEL10}
T {low in code 10} 610 -110 0 0 0.2 0.2 {}
N 520 -20 540 -20 {lab=TM1}
N 520 20 540 20 {lab=TM0_B}
N 600 -50 600 -70 {lab=VDD}
N 600 50 600 70 {lab=VSS}
N 660 0 720 0 {lab=SEL10_B}
C {lab_pin.sym} 520 -20 0 0 {name=l4 sig_type=std_logic lab=TM1}
C {lab_pin.sym} 520 20 0 0 {name=l5 sig_type=std_logic lab=TM0_B}
C {lab_pin.sym} 600 -70 0 0 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 600 70 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 0 0 1 {name=l8 sig_type=std_logic lab=SEL10_B}

C {mf_hold.sym} 1000 0 0 0 {name=XQ10}
T {10 qualified} 1010 -110 0 0 0.2 0.2 {}
N 920 0 940 0 {lab=SEL10_B}
N 1000 -40 1000 -70 {lab=VDD}
N 1000 40 1000 70 {lab=VSS}
N 1060 0 1120 0 {lab=Q10}
C {lab_pin.sym} 920 0 0 0 {name=l9 sig_type=std_logic lab=SEL10_B}
C {lab_pin.sym} 1000 -70 0 0 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1000 70 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 0 0 1 {name=l12 sig_type=std_logic lab=Q10}

C {mf_inv_min.sym} 1400 0 0 0 {name=XQ10B}
T {complement of Q10} 1410 -110 0 0 0.2 0.2 {}
N 1320 0 1340 0 {lab=Q10}
N 1400 -40 1400 -70 {lab=VDD}
N 1400 40 1400 70 {lab=VSS}
N 1460 0 1520 0 {lab=Q10_B}
C {lab_pin.sym} 1320 0 0 0 {name=l13 sig_type=std_logic lab=Q10}
C {lab_pin.sym} 1400 -70 0 0 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1400 70 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 0 0 1 {name=l16 sig_type=std_logic lab=Q10_B}

C {mf_nand2.sym} 1800 0 0 0 {name=XREFB}
T {opens S_REF once 10 is
qualified, closes it
once S_IN is off} 1810 -140 0 0 0.2 0.2 {}
N 1720 -20 1740 -20 {lab=Q10_B}
N 1720 20 1740 20 {lab=IN_OFF}
N 1800 -50 1800 -70 {lab=VDD}
N 1800 50 1800 70 {lab=VSS}
N 1860 0 2080 0 {lab=EN_REF_B}
N 2080 0 2140 0 {lab=EN_REF_B}
N 2080 0 2080 -60 {lab=EN_REF_B}
N 2080 -60 2500 -60 {lab=EN_REF_B}
C {lab_pin.sym} 1720 -20 0 0 {name=l17 sig_type=std_logic lab=Q10_B}
C {lab_pin.sym} 1720 20 0 0 {name=l18 sig_type=std_logic lab=IN_OFF}
C {lab_pin.sym} 1800 -70 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1800 70 0 0 {name=l20 sig_type=std_logic lab=VSS}

C {mf_inv_drive.sym} 2200 0 0 0 {name=XREF}
T {drives the S_REF
NMOS gate} 2210 -140 0 0 0.2 0.2 {}
N 2200 -40 2200 -70 {lab=VDD}
N 2200 40 2200 70 {lab=VSS}
N 2260 0 2480 0 {lab=EN_REF}
N 2480 0 2540 0 {lab=EN_REF}
N 2480 0 2480 -100 {lab=EN_REF}
N 2480 -100 2900 -100 {lab=EN_REF}
C {lab_pin.sym} 2200 -70 0 0 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2200 70 0 0 {name=l22 sig_type=std_logic lab=VSS}

C {mf_inv_late.sym} 2600 0 0 0 {name=XREFOFF}
T {REF_OFF rises late,
once S_REF is off} 2610 -140 0 0 0.2 0.2 {}
N 2600 -40 2600 -70 {lab=VDD}
N 2600 40 2600 70 {lab=VSS}
N 2660 0 2720 0 {lab=REF_OFF}
C {lab_pin.sym} 2600 -70 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2600 70 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2720 0 0 1 {name=l25 sig_type=std_logic lab=REF_OFF}

C {mf_inv_min.sym} 200 400 0 0 {name=XTM0}
T {complement of TM0} 210 290 0 0 0.2 0.2 {}
N 40 400 140 400 {lab=TM0}
N 200 360 200 330 {lab=VDD}
N 200 440 200 470 {lab=VSS}
N 260 400 320 400 {lab=TM0_B}
C {lab_pin.sym} 200 330 0 0 {name=l26 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 200 470 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 400 0 1 {name=l28 sig_type=std_logic lab=TM0_B}

C {mf_nand3.sym} 1800 400 0 0 {name=XINB}
T {10 qualified, S_OUT
and S_REF off} 1810 260 0 0 0.2 0.2 {}
N 1720 380 1740 380 {lab=Q10}
N 1720 400 1740 400 {lab=OUT_OFF}
N 1720 420 1740 420 {lab=REF_OFF}
N 1800 350 1800 330 {lab=VDD}
N 1800 450 1800 470 {lab=VSS}
N 1860 400 2080 400 {lab=EN_IN_B}
N 2080 400 2140 400 {lab=EN_IN_B}
N 2080 400 2080 340 {lab=EN_IN_B}
N 2080 340 2500 340 {lab=EN_IN_B}
C {lab_pin.sym} 1720 380 0 0 {name=l29 sig_type=std_logic lab=Q10}
C {lab_pin.sym} 1720 400 0 0 {name=l30 sig_type=std_logic lab=OUT_OFF}
C {lab_pin.sym} 1720 420 0 0 {name=l31 sig_type=std_logic lab=REF_OFF}
C {lab_pin.sym} 1800 330 0 0 {name=l32 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1800 470 0 0 {name=l33 sig_type=std_logic lab=VSS}

C {mf_inv_drive.sym} 2200 400 0 0 {name=XIN}
T {drives the S_IN
gates} 2210 260 0 0 0.2 0.2 {}
N 2200 360 2200 330 {lab=VDD}
N 2200 440 2200 470 {lab=VSS}
N 2260 400 2480 400 {lab=EN_IN}
N 2480 400 2540 400 {lab=EN_IN}
N 2480 400 2480 300 {lab=EN_IN}
N 2480 300 2900 300 {lab=EN_IN}
C {lab_pin.sym} 2200 330 0 0 {name=l34 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2200 470 0 0 {name=l35 sig_type=std_logic lab=VSS}

C {mf_inv_late.sym} 2600 400 0 0 {name=XINOFF}
T {IN_OFF rises late,
once S_IN is off} 2610 260 0 0 0.2 0.2 {}
N 2600 360 2600 330 {lab=VDD}
N 2600 440 2600 470 {lab=VSS}
N 2660 400 2720 400 {lab=IN_OFF}
C {lab_pin.sym} 2600 330 0 0 {name=l36 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2600 470 0 0 {name=l37 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2720 400 0 1 {name=l38 sig_type=std_logic lab=IN_OFF}

C {mf_nand3.sym} 600 800 0 0 {name=XSEL01}
T {low in code 01
once W has closed} 610 670 0 0 0.2 0.2 {}
N 520 780 540 780 {lab=TM1_B}
N 520 800 540 800 {lab=TM0}
N 520 820 540 820 {lab=READY}
N 600 750 600 730 {lab=VDD}
N 600 850 600 870 {lab=VSS}
N 660 800 720 800 {lab=SEL01_B}
C {lab_pin.sym} 520 780 0 0 {name=l39 sig_type=std_logic lab=TM1_B}
C {lab_pin.sym} 520 800 0 0 {name=l40 sig_type=std_logic lab=TM0}
C {lab_pin.sym} 520 820 0 0 {name=l41 sig_type=std_logic lab=READY}
C {lab_pin.sym} 600 730 0 0 {name=l42 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 600 870 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 800 0 1 {name=l44 sig_type=std_logic lab=SEL01_B}

C {mf_hold.sym} 1000 800 0 0 {name=XQ01}
T {01 qualified} 1010 690 0 0 0.2 0.2 {}
N 920 800 940 800 {lab=SEL01_B}
N 1000 760 1000 730 {lab=VDD}
N 1000 840 1000 870 {lab=VSS}
N 1060 800 1120 800 {lab=Q01}
C {lab_pin.sym} 920 800 0 0 {name=l45 sig_type=std_logic lab=SEL01_B}
C {lab_pin.sym} 1000 730 0 0 {name=l46 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1000 870 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 800 0 1 {name=l48 sig_type=std_logic lab=Q01}

C {mf_nand2.sym} 1800 800 0 0 {name=XOUTB}
T {01 qualified and
S_IN off} 1810 670 0 0 0.2 0.2 {}
N 1720 780 1740 780 {lab=Q01}
N 1720 820 1740 820 {lab=IN_OFF}
N 1800 750 1800 730 {lab=VDD}
N 1800 850 1800 870 {lab=VSS}
N 1860 800 2080 800 {lab=EN_OUT_B}
N 2080 800 2140 800 {lab=EN_OUT_B}
N 2080 800 2080 740 {lab=EN_OUT_B}
N 2080 740 2500 740 {lab=EN_OUT_B}
C {lab_pin.sym} 1720 780 0 0 {name=l49 sig_type=std_logic lab=Q01}
C {lab_pin.sym} 1720 820 0 0 {name=l50 sig_type=std_logic lab=IN_OFF}
C {lab_pin.sym} 1800 730 0 0 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1800 870 0 0 {name=l52 sig_type=std_logic lab=VSS}

C {mf_inv_drive.sym} 2200 800 0 0 {name=XOUT}
T {drives the S_OUT
gates} 2210 670 0 0 0.2 0.2 {}
N 2200 760 2200 730 {lab=VDD}
N 2200 840 2200 870 {lab=VSS}
N 2260 800 2480 800 {lab=EN_OUT}
N 2480 800 2540 800 {lab=EN_OUT}
N 2480 800 2480 700 {lab=EN_OUT}
N 2480 700 2900 700 {lab=EN_OUT}
C {lab_pin.sym} 2200 730 0 0 {name=l53 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2200 870 0 0 {name=l54 sig_type=std_logic lab=VSS}

C {mf_inv_late.sym} 2600 800 0 0 {name=XOUTOFF}
T {OUT_OFF rises late,
once S_OUT is off} 2610 670 0 0 0.2 0.2 {}
N 2600 760 2600 730 {lab=VDD}
N 2600 840 2600 870 {lab=VSS}
N 2660 800 2720 800 {lab=OUT_OFF}
C {lab_pin.sym} 2600 730 0 0 {name=l55 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2600 870 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2720 800 0 1 {name=l57 sig_type=std_logic lab=OUT_OFF}

C {mf_nand2.sym} 600 1200 0 0 {name=XSEL11}
T {low in code 11} 610 1090 0 0 0.2 0.2 {}
N 520 1180 540 1180 {lab=TM1}
N 520 1220 540 1220 {lab=TM0}
N 600 1150 600 1130 {lab=VDD}
N 600 1250 600 1270 {lab=VSS}
N 660 1200 720 1200 {lab=SEL11_B}
C {lab_pin.sym} 520 1180 0 0 {name=l58 sig_type=std_logic lab=TM1}
C {lab_pin.sym} 520 1220 0 0 {name=l59 sig_type=std_logic lab=TM0}
C {lab_pin.sym} 600 1130 0 0 {name=l60 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 600 1270 0 0 {name=l61 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 1200 0 1 {name=l62 sig_type=std_logic lab=SEL11_B}

C {mf_hold.sym} 1000 1200 0 0 {name=XQ11}
T {11 qualified} 1010 1090 0 0 0.2 0.2 {}
N 920 1200 940 1200 {lab=SEL11_B}
N 1000 1160 1000 1130 {lab=VDD}
N 1000 1240 1000 1270 {lab=VSS}
N 1060 1200 1120 1200 {lab=Q11}
C {lab_pin.sym} 920 1200 0 0 {name=l63 sig_type=std_logic lab=SEL11_B}
C {lab_pin.sym} 1000 1130 0 0 {name=l64 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1000 1270 0 0 {name=l65 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 1200 0 1 {name=l66 sig_type=std_logic lab=Q11}

C {mf_inv_drive.sym} 1400 1200 0 0 {name=XPDB}
T {drives the core's
PDB gates} 1410 1090 0 0 0.2 0.2 {}
N 1320 1200 1340 1200 {lab=Q11}
N 1400 1160 1400 1130 {lab=VDD}
N 1400 1240 1400 1270 {lab=VSS}
N 1460 1200 1680 1200 {lab=PDB}
N 1680 1200 1740 1200 {lab=PDB}
N 1680 1200 1680 1140 {lab=PDB}
N 1680 1140 1700 1140 {lab=PDB}
C {lab_pin.sym} 1320 1200 0 0 {name=l67 sig_type=std_logic lab=Q11}
C {lab_pin.sym} 1400 1130 0 0 {name=l68 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1400 1270 0 0 {name=l69 sig_type=std_logic lab=VSS}

C {mf_inv_drive.sym} 1800 1200 0 0 {name=XPD}
T {drives the core and
bias PD gates} 1810 1090 0 0 0.2 0.2 {}
N 1800 1160 1800 1130 {lab=VDD}
N 1800 1240 1800 1270 {lab=VSS}
N 1860 1200 2080 1200 {lab=PD}
N 2080 1200 2140 1200 {lab=PD}
N 2080 1200 2080 1140 {lab=PD}
N 2080 1140 2100 1140 {lab=PD}
C {lab_pin.sym} 1800 1130 0 0 {name=l70 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1800 1270 0 0 {name=l71 sig_type=std_logic lab=VSS}

C {mf_inv_min.sym} 2200 1200 0 0 {name=XPDOFF}
T {high once PD has
fallen at the pin} 2210 1090 0 0 0.2 0.2 {}
N 2200 1160 2200 1130 {lab=VDD}
N 2200 1240 2200 1270 {lab=VSS}
N 2260 1200 2320 1200 {lab=PD_OFF}
C {lab_pin.sym} 2200 1130 0 0 {name=l72 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2200 1270 0 0 {name=l73 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2320 1200 0 1 {name=l74 sig_type=std_logic lab=PD_OFF}

C {mf_nand2.sym} 600 1600 0 0 {name=XAWAKE}
T {low once PD is off
and the core has
headroom} 610 1460 0 0 0.2 0.2 {}
N 520 1580 540 1580 {lab=PD_OFF}
N 40 1600 140 1600 {lab=HEAD}
N 520 1620 540 1620 {lab=HEAD}
N 600 1550 600 1530 {lab=VDD}
N 600 1650 600 1670 {lab=VSS}
N 660 1600 720 1600 {lab=AWAKE_B}
C {lab_pin.sym} 520 1580 0 0 {name=l75 sig_type=std_logic lab=PD_OFF}
C {lab_pin.sym} 140 1600 0 1 {name=l76 sig_type=std_logic lab=HEAD}
C {lab_pin.sym} 520 1620 0 0 {name=l77 sig_type=std_logic lab=HEAD}
C {lab_pin.sym} 600 1530 0 0 {name=l78 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 600 1670 0 0 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 1600 0 1 {name=l80 sig_type=std_logic lab=AWAKE_B}

C {mf_qualify.sym} 1000 1600 0 0 {name=XWAKE1}
T {first third of t_w,
resets at once} 1010 1490 0 0 0.2 0.2 {}
N 920 1600 940 1600 {lab=AWAKE_B}
N 1000 1560 1000 1530 {lab=VDD}
N 1000 1640 1000 1670 {lab=VSS}
N 1060 1600 1120 1600 {lab=HALF}
C {lab_pin.sym} 920 1600 0 0 {name=l81 sig_type=std_logic lab=AWAKE_B}
C {lab_pin.sym} 1000 1530 0 0 {name=l82 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1000 1670 0 0 {name=l83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 1600 0 1 {name=l84 sig_type=std_logic lab=HALF}

C {mf_inv_min.sym} 1400 1600 0 0 {name=XHALFB}
T {complement of HALF} 1410 1490 0 0 0.2 0.2 {}
N 1320 1600 1340 1600 {lab=HALF}
N 1400 1560 1400 1530 {lab=VDD}
N 1400 1640 1400 1670 {lab=VSS}
N 1460 1600 1520 1600 {lab=HALF_B}
C {lab_pin.sym} 1320 1600 0 0 {name=l85 sig_type=std_logic lab=HALF}
C {lab_pin.sym} 1400 1530 0 0 {name=l86 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1400 1670 0 0 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 1600 0 1 {name=l88 sig_type=std_logic lab=HALF_B}

C {mf_qualify.sym} 1800 1600 0 0 {name=XWAKE2}
T {second third of t_w} 1810 1490 0 0 0.2 0.2 {}
N 1720 1600 1740 1600 {lab=HALF_B}
N 1800 1560 1800 1530 {lab=VDD}
N 1800 1640 1800 1670 {lab=VSS}
N 1860 1600 1920 1600 {lab=TWO}
C {lab_pin.sym} 1720 1600 0 0 {name=l89 sig_type=std_logic lab=HALF_B}
C {lab_pin.sym} 1800 1530 0 0 {name=l90 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1800 1670 0 0 {name=l91 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1920 1600 0 1 {name=l92 sig_type=std_logic lab=TWO}

C {mf_inv_min.sym} 1400 2200 0 0 {name=XTWOB}
T {complement of TWO} 1410 2090 0 0 0.2 0.2 {}
N 1320 2200 1340 2200 {lab=TWO}
N 1400 2160 1400 2130 {lab=VDD}
N 1400 2240 1400 2270 {lab=VSS}
N 1460 2200 1520 2200 {lab=TWO_B}
C {lab_pin.sym} 1320 2200 0 0 {name=l110 sig_type=std_logic lab=TWO}
C {lab_pin.sym} 1400 2130 0 0 {name=l111 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1400 2270 0 0 {name=l112 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 2200 0 1 {name=l113 sig_type=std_logic lab=TWO_B}

C {mf_qualify.sym} 1800 2200 0 0 {name=XWAKE3}
T {last third of t_w} 1810 2090 0 0 0.2 0.2 {}
N 1720 2200 1740 2200 {lab=TWO_B}
N 1800 2160 1800 2130 {lab=VDD}
N 1800 2240 1800 2270 {lab=VSS}
N 1860 2200 1920 2200 {lab=READY}
C {lab_pin.sym} 1720 2200 0 0 {name=l114 sig_type=std_logic lab=TWO_B}
C {lab_pin.sym} 1800 2130 0 0 {name=l115 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1800 2270 0 0 {name=l116 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1920 2200 0 1 {name=l117 sig_type=std_logic lab=READY}

C {mf_inv_drive.sym} 2200 1600 0 0 {name=XW}
T {drives the core's
W gates} 2210 1490 0 0 0.2 0.2 {}
N 2120 1600 2140 1600 {lab=READY}
N 2200 1560 2200 1530 {lab=VDD}
N 2200 1640 2200 1670 {lab=VSS}
N 2260 1600 2280 1600 {lab=W}
N 2280 1600 2280 1540 {lab=W}
N 2100 1540 2280 1540 {lab=W}
C {lab_pin.sym} 2120 1600 0 0 {name=l93 sig_type=std_logic lab=READY}
C {lab_pin.sym} 2200 1530 0 0 {name=l94 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2200 1670 0 0 {name=l95 sig_type=std_logic lab=VSS}

C {mf_inv_min.sym} 1400 1900 0 0 {name=XREADYB}
T {complement of READY} 1410 1790 0 0 0.2 0.2 {}
N 1320 1900 1340 1900 {lab=READY}
N 1400 1860 1400 1830 {lab=VDD}
N 1400 1940 1400 1970 {lab=VSS}
N 1460 1900 1520 1900 {lab=READY_B}
C {lab_pin.sym} 1320 1900 0 0 {name=l96 sig_type=std_logic lab=READY}
C {lab_pin.sym} 1400 1830 0 0 {name=l97 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1400 1970 0 0 {name=l98 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 1900 0 1 {name=l99 sig_type=std_logic lab=READY_B}

C {mf_inv_drive.sym} 1800 1900 0 0 {name=XWB}
T {drives the core's
WB gates} 1810 1790 0 0 0.2 0.2 {}
N 1720 1900 1740 1900 {lab=READY_B}
N 1800 1860 1800 1830 {lab=VDD}
N 1800 1940 1800 1970 {lab=VSS}
N 1860 1900 1880 1900 {lab=WB}
N 1880 1900 1880 1840 {lab=WB}
N 1880 1840 2100 1840 {lab=WB}
C {lab_pin.sym} 1720 1900 0 0 {name=l100 sig_type=std_logic lab=READY_B}
C {lab_pin.sym} 1800 1830 0 0 {name=l101 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1800 1970 0 0 {name=l102 sig_type=std_logic lab=VSS}
