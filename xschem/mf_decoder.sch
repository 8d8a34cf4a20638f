v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mf_decoder: TM decode with break-before-make interlock} 0 -280 0 0 0.4 0.4 {}
C {iopin.sym} 0 -120 0 1 {name=p1 lab=VDD}
C {iopin.sym} 0 140 0 1 {name=p2 lab=VSS}
C {ipin.sym} 40 0 0 0 {name=p3 lab=TM1}
C {ipin.sym} 40 400 0 0 {name=p4 lab=TM0}
C {opin.sym} 1540 80 0 0 {name=p5 lab=EN_REF}
C {opin.sym} 1140 80 0 0 {name=p6 lab=EN_REF_B}
C {opin.sym} 1540 480 0 0 {name=p7 lab=EN_IN}
C {opin.sym} 1140 480 0 0 {name=p8 lab=EN_IN_B}
C {opin.sym} 1540 880 0 0 {name=p9 lab=EN_OUT}
C {opin.sym} 1140 880 0 0 {name=p10 lab=EN_OUT_B}
C {opin.sym} 1560 1200 0 0 {name=p11 lab=PD}
C {opin.sym} 1140 1280 0 0 {name=p12 lab=PDB}
N 0 -120 2060 -120 {lab=VDD}
N 0 140 2060 140 {lab=VSS}
N 60 280 2060 280 {lab=VDD}
N 60 540 2060 540 {lab=VSS}
N 60 680 2060 680 {lab=VDD}
N 60 940 2060 940 {lab=VSS}
N 60 1080 1500 1080 {lab=VDD}
N 60 1340 1500 1340 {lab=VSS}
C {lab_pin.sym} 60 280 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 60 540 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 60 680 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 60 940 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 60 1080 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 60 1340 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {mf_inv_min.sym} 200 0 0 0 {name=XTM1}
T {complement of TM1,
TM is static} 210 -110 0 0 0.2 0.2 {}
N 40 0 140 0 {lab=TM1}
N 200 -40 200 -120 {lab=VDD}
N 200 40 200 140 {lab=VSS}
N 260 0 320 0 {lab=TM1_B}
N 320 0 400 0 {lab=TM1_B}
C {lab_pin.sym} 400 0 0 1 {name=l7 sig_type=std_logic lab=TM1_B}
N 320 0 320 30 {lab=TM1_B}
C {capa.sym} 320 60 0 0 {name=CW1
m=1
value=5f
footprint=1206
device="wire load"}
T {5 fF
estimated wire load} 335 80 0 0 0.2 0.2 {}
N 320 90 320 140 {lab=VSS}
C {mf_nand2.sym} 600 0 0 0 {name=XSEL}
T {low in mode 10} 610 -110 0 0 0.2 0.2 {}
N 520 -20 540 -20 {lab=TM1}
N 520 20 540 20 {lab=TM0_B}
C {lab_pin.sym} 520 -20 0 0 {name=l8 sig_type=std_logic lab=TM1}
C {lab_pin.sym} 520 20 0 0 {name=l9 sig_type=std_logic lab=TM0_B}
N 600 -50 600 -120 {lab=VDD}
N 600 50 600 140 {lab=VSS}
N 660 0 740 0 {lab=SEL_IN_B}
N 740 0 800 0 {lab=SEL_IN_B}
N 800 0 800 -20 {lab=SEL_IN_B}
N 800 -20 940 -20 {lab=SEL_IN_B}
C {lab_pin.sym} 800 -20 0 1 {name=l10 sig_type=std_logic lab=SEL_IN_B}
N 740 0 740 30 {lab=SEL_IN_B}
C {capa.sym} 740 60 0 0 {name=CW3
m=1
value=3f
footprint=1206
device="wire load"}
T {3 fF
estimated wire load} 755 80 0 0 0.2 0.2 {}
N 740 90 740 140 {lab=VSS}
C {mf_nand2.sym} 1000 0 0 0 {name=XREFB}
T {holds S_REF off
until S_IN is off} 1010 -110 0 0 0.2 0.2 {}
N 920 20 940 20 {lab=IN_OFF}
C {lab_pin.sym} 920 20 0 0 {name=l11 sig_type=std_logic lab=IN_OFF}
N 1000 -50 1000 -120 {lab=VDD}
N 1000 50 1000 140 {lab=VSS}
N 1060 0 1100 0 {lab=EN_REF_B}
N 1100 0 1340 0 {lab=EN_REF_B}
N 1100 0 1100 80 {lab=EN_REF_B}
N 1100 80 1140 80 {lab=EN_REF_B}
C {mf_inv_drive.sym} 1400 0 0 0 {name=XREF}
T {drives the S_REF
NMOS gate} 1410 -110 0 0 0.2 0.2 {}
N 1400 -40 1400 -120 {lab=VDD}
N 1400 40 1400 140 {lab=VSS}
N 1460 0 1500 0 {lab=EN_REF}
N 1500 0 1740 0 {lab=EN_REF}
N 1500 0 1500 80 {lab=EN_REF}
N 1500 80 1540 80 {lab=EN_REF}
C {mf_inv_late.sym} 1800 0 0 0 {name=XREFOFF}
T {REF_OFF rises late,
once S_REF is off} 1810 -110 0 0 0.2 0.2 {}
N 1800 -40 1800 -120 {lab=VDD}
N 1800 40 1800 140 {lab=VSS}
N 1860 0 1920 0 {lab=REF_OFF}
N 1920 0 1980 0 {lab=REF_OFF}
C {lab_pin.sym} 1980 0 0 1 {name=l12 sig_type=std_logic lab=REF_OFF}
N 1920 0 1920 30 {lab=REF_OFF}
C {capa.sym} 1920 60 0 0 {name=CW4
m=1
value=3f
footprint=1206
device="wire load"}
T {3 fF
estimated wire load} 1935 80 0 0 0.2 0.2 {}
N 1920 90 1920 140 {lab=VSS}
C {mf_inv_min.sym} 200 400 0 0 {name=XTM0}
T {complement of TM0,
TM is static} 210 290 0 0 0.2 0.2 {}
N 40 400 140 400 {lab=TM0}
N 200 360 200 280 {lab=VDD}
N 200 440 200 540 {lab=VSS}
N 260 400 320 400 {lab=TM0_B}
N 320 400 400 400 {lab=TM0_B}
C {lab_pin.sym} 400 400 0 1 {name=l13 sig_type=std_logic lab=TM0_B}
N 320 400 320 430 {lab=TM0_B}
C {capa.sym} 320 460 0 0 {name=CW2
m=1
value=5f
footprint=1206
device="wire load"}
T {5 fF
estimated wire load} 335 480 0 0 0.2 0.2 {}
N 320 490 320 540 {lab=VSS}
C {mf_nand4.sym} 1000 400 0 0 {name=XINB}
T {waits for S_OUT and
S_REF to be off} 1010 290 0 0 0.2 0.2 {}
N 920 370 940 370 {lab=TM1}
N 920 390 940 390 {lab=TM0_B}
N 920 410 940 410 {lab=OUT_OFF}
N 920 430 940 430 {lab=REF_OFF}
C {lab_pin.sym} 920 370 0 0 {name=l14 sig_type=std_logic lab=TM1}
C {lab_pin.sym} 920 390 0 0 {name=l15 sig_type=std_logic lab=TM0_B}
C {lab_pin.sym} 920 410 0 0 {name=l16 sig_type=std_logic lab=OUT_OFF}
C {lab_pin.sym} 920 430 0 0 {name=l17 sig_type=std_logic lab=REF_OFF}
N 1000 340 1000 280 {lab=VDD}
N 1000 460 1000 540 {lab=VSS}
N 1080 400 1120 400 {lab=EN_IN_B}
N 1120 400 1340 400 {lab=EN_IN_B}
N 1120 400 1120 480 {lab=EN_IN_B}
N 1120 480 1140 480 {lab=EN_IN_B}
C {mf_inv_drive.sym} 1400 400 0 0 {name=XIN}
T {drives the S_IN
NMOS gate} 1410 290 0 0 0.2 0.2 {}
N 1400 360 1400 280 {lab=VDD}
N 1400 440 1400 540 {lab=VSS}
N 1460 400 1500 400 {lab=EN_IN}
N 1500 400 1740 400 {lab=EN_IN}
N 1500 400 1500 480 {lab=EN_IN}
N 1500 480 1540 480 {lab=EN_IN}
C {mf_inv_late.sym} 1800 400 0 0 {name=XINOFF}
T {IN_OFF rises late,
once S_IN is off} 1810 290 0 0 0.2 0.2 {}
N 1800 360 1800 280 {lab=VDD}
N 1800 440 1800 540 {lab=VSS}
N 1860 400 1920 400 {lab=IN_OFF}
N 1920 400 1980 400 {lab=IN_OFF}
C {lab_pin.sym} 1980 400 0 1 {name=l18 sig_type=std_logic lab=IN_OFF}
N 1920 400 1920 430 {lab=IN_OFF}
C {capa.sym} 1920 460 0 0 {name=CW5
m=1
value=5f
footprint=1206
device="wire load"}
T {5 fF
estimated wire load} 1935 480 0 0 0.2 0.2 {}
N 1920 490 1920 540 {lab=VSS}
C {mf_nand3.sym} 1000 800 0 0 {name=XOUTB}
T {waits for S_IN
to be off} 1010 690 0 0 0.2 0.2 {}
N 920 780 940 780 {lab=TM1_B}
N 920 800 940 800 {lab=TM0}
N 920 820 940 820 {lab=IN_OFF}
C {lab_pin.sym} 920 780 0 0 {name=l19 sig_type=std_logic lab=TM1_B}
C {lab_pin.sym} 920 800 0 0 {name=l20 sig_type=std_logic lab=TM0}
C {lab_pin.sym} 920 820 0 0 {name=l21 sig_type=std_logic lab=IN_OFF}
N 1000 750 1000 680 {lab=VDD}
N 1000 850 1000 940 {lab=VSS}
N 1060 800 1100 800 {lab=EN_OUT_B}
N 1100 800 1340 800 {lab=EN_OUT_B}
N 1100 800 1100 880 {lab=EN_OUT_B}
N 1100 880 1140 880 {lab=EN_OUT_B}
C {mf_inv_drive.sym} 1400 800 0 0 {name=XOUT}
T {drives the S_OUT
NMOS gate} 1410 690 0 0 0.2 0.2 {}
N 1400 760 1400 680 {lab=VDD}
N 1400 840 1400 940 {lab=VSS}
N 1460 800 1500 800 {lab=EN_OUT}
N 1500 800 1740 800 {lab=EN_OUT}
N 1500 800 1500 880 {lab=EN_OUT}
N 1500 880 1540 880 {lab=EN_OUT}
C {mf_inv_late.sym} 1800 800 0 0 {name=XOUTOFF}
T {OUT_OFF rises late,
once S_OUT is off} 1810 690 0 0 0.2 0.2 {}
N 1800 760 1800 680 {lab=VDD}
N 1800 840 1800 940 {lab=VSS}
N 1860 800 1920 800 {lab=OUT_OFF}
N 1920 800 1980 800 {lab=OUT_OFF}
C {lab_pin.sym} 1980 800 0 1 {name=l22 sig_type=std_logic lab=OUT_OFF}
N 1920 800 1920 830 {lab=OUT_OFF}
C {capa.sym} 1920 860 0 0 {name=CW6
m=1
value=5f
footprint=1206
device="wire load"}
T {5 fF
estimated wire load} 1935 880 0 0 0.2 0.2 {}
N 1920 890 1920 940 {lab=VSS}
C {mf_nand2.sym} 1000 1200 0 0 {name=XPDB}
T {low in mode 11} 1010 1090 0 0 0.2 0.2 {}
N 920 1180 940 1180 {lab=TM1}
N 920 1220 940 1220 {lab=TM0}
C {lab_pin.sym} 920 1180 0 0 {name=l23 sig_type=std_logic lab=TM1}
C {lab_pin.sym} 920 1220 0 0 {name=l24 sig_type=std_logic lab=TM0}
N 1000 1150 1000 1080 {lab=VDD}
N 1000 1250 1000 1340 {lab=VSS}
N 1060 1200 1100 1200 {lab=PDB}
N 1100 1200 1340 1200 {lab=PDB}
N 1100 1200 1100 1280 {lab=PDB}
N 1100 1280 1140 1280 {lab=PDB}
C {mf_inv_drive.sym} 1400 1200 0 0 {name=XPD}
T {drives the core and
bias shunt gates} 1410 1090 0 0 0.2 0.2 {}
N 1400 1160 1400 1080 {lab=VDD}
N 1400 1240 1400 1340 {lab=VSS}
N 1460 1200 1560 1200 {lab=PD}
