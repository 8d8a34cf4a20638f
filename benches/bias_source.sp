* Bench bias: 5 uA into IBIAS from a cascoded PMOS mirror on its own 3.3 V node
* The output is a real transistor, so IBIAS rises toward the 3.3 V node when the
* buffer opens its bias path. The cascode gives the mirror's top pair equal drain
* voltages, so the 5 uA arrives within a fraction of a percent at any pin level
* below about 2 V.

.subckt bias_source out
vsupply supply 0 3.3
iref cascode_ref 0 5u
xref mirror_gate mirror_gate supply supply sky130_fd_pr__pfet_g5v0d10v5 L=4 W=20 nf=2
+ ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0
xref_cascode cascode_ref cascode_ref mirror_gate supply sky130_fd_pr__pfet_g5v0d10v5 L=1 W=20 nf=2
+ ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0
xout mirror_out mirror_gate supply supply sky130_fd_pr__pfet_g5v0d10v5 L=4 W=20 nf=2
+ ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0
xout_cascode out cascode_ref mirror_out supply sky130_fd_pr__pfet_g5v0d10v5 L=1 W=20 nf=2
+ ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0
.ends bias_source
