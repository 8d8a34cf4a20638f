* Bench bias: 5 uA into IBIAS from a PMOS mirror on its own 3.3 V node
* The output is a real transistor, so IBIAS rises toward the 3.3 V node when the
* buffer opens its bias path.

.subckt bias_source out
vsupply supply 0 3.3
iref ref 0 5u
xref ref ref supply supply sky130_fd_pr__pfet_g5v0d10v5 L=4 W=20 nf=2
+ ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0
xout out ref supply supply sky130_fd_pr__pfet_g5v0d10v5 L=4 W=20 nf=2
+ ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0
.ends bias_source
