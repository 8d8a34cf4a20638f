v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {matin_follower.sym} 0 0 0 0 {name=xbuffer}
N -160 -100 -120 -100 {lab=AVDD}
N -160 100 -120 100 {lab=AVSS}
N -160 -60 -120 -60 {lab=REF_IN}
N -160 -20 -120 -20 {lab=BIAS_5U}
N -160 20 -120 20 {lab=TEST1}
N -160 60 -120 60 {lab=TEST0}
N 120 -60 180 -60 {lab=REF_OUT}
N 140 -60 140 -20 {lab=REF_OUT}
N 120 -20 140 -20 {lab=REF_OUT}
N 120 60 180 60 {lab=ATB_BUS}
N 120 20 180 20 {lab=CHOP_EN}
N 120 100 180 100 {lab=CHOP_CLK}
C {iopin.sym} -160 -100 0 1 {name=p1 lab=AVDD}
C {iopin.sym} -160 100 0 1 {name=p2 lab=AVSS}
C {ipin.sym} -160 -60 0 0 {name=p3 lab=REF_IN}
C {ipin.sym} -160 -20 0 0 {name=p4 lab=BIAS_5U}
C {ipin.sym} -160 20 0 0 {name=p5 lab=TEST1}
C {ipin.sym} -160 60 0 0 {name=p6 lab=TEST0}
C {opin.sym} 180 -60 0 0 {name=p7 lab=REF_OUT}
C {iopin.sym} 180 60 0 0 {name=p8 lab=ATB_BUS}
C {ipin.sym} 180 20 0 1 {name=p9 lab=CHOP_EN}
C {ipin.sym} 180 100 0 1 {name=p10 lab=CHOP_CLK}
