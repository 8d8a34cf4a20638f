* mf_core: two-stage Miller amplifier with its VBP diode, wake circuit and chopper

.subckt mf_core VDD VSS INP INN OUT ICORE PD PDB HEAD W WB P1 P2 O1 O2 RUN RUNB MID

* VBP DIODE
* One unit of M5; ICORE from mf_bias sets every PMOS current source but M7,
* which mf_wake feeds from its own diode.
xmd ICORE ICORE VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=2 W=5 nf=1
+ ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0

* POWER-DOWN
xmpu ICORE PDB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0

* STAGES AND COMPENSATION
x1 VDD VSS ICORE GP GN DP DN TAIL DA DB MIR mf_stage1
x2 VDD VSS G7 N1 OUT mf_stage2
x3 N1 NX CP OUT VSS mf_comp

* CC SWITCH
* Opens Cc's path before N1 is pulled down, so Cc keeps its charge through mode 11. It
* sits in series with Rz, whose length allows for its 200 ohm.
xmsc NX WB CP VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=20 nf=2
+ ad=2.9 as=5.8 pd=21.16 ps=42.32 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0

* CHOPPER AND RIPPLE-REDUCTION LOOP
x5 VSS INP INN GP GN DP DN DA DB MIR N1 P1 P2 O1 O2 mf_chop
x6 VDD VSS ICORE N1 MIR DP DN P1 P2 RUN RUNB MID mf_rrl

* WAKE WINDOW
x4 VDD VSS ICORE G7 INP N1 CP OUT TAIL PD PDB HEAD W WB mf_wake

.ends mf_core
