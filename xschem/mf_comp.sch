v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mf_comp: nulling resistor and Miller capacitor} -160 -200 0 0 0.4 0.4 {}
C {iopin.sym} -160 -80 0 1 {name=p1 lab=N1}
C {iopin.sym} 160 240 0 0 {name=p2 lab=OUT}
C {iopin.sym} -160 0 0 1 {name=p3 lab=VSS}
N -160 -80 0 -80 {lab=N1}
N 0 -80 0 -30 {lab=N1}
N -160 0 -20 0 {lab=VSS}
N 0 30 0 80 {lab=NX}
N 0 80 0 130 {lab=NX}
N 0 80 40 80 {lab=NX}
C {lab_pin.sym} 40 80 0 1 {name=l1 sig_type=std_logic lab=NX}
N 0 190 0 240 {lab=OUT}
N 0 240 160 240 {lab=OUT}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 0 0 0 {name=RZ
L=5.38
model=res_high_po_1p41
spiceprefix=X
mult=1
}
T {1.41/5.38
1.5 kOhm, 1/gm6 + 1/(3 gm1)
at ss_cold, where gm1 peaks,
puts the zero at 3 GBW or more} 140 -25 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 160 0 0 {name=CC model=cap_mim_m3_1 W=21 L=21 MF=9 spiceprefix=X
}
T {21/21 MF=9
nine units, 8 pF for a
4 MHz GBW, bottom plate
on OUT} 140 135 0 0 0.2 0.2 {}
