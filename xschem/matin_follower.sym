v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="tcleval(.include [file normalize [file dirname [abs_sym_path matin_follower.sym]]/../build/netlist/matin_follower.spice])"
}
V {}
S {}
E {}
P 4 5 -100 -120 100 -120 100 120 -100 120 -100 -120 {}
B 5 -122.5 -102.5 -117.5 -97.5 {name=VDD dir=inout}
L 4 -120 -100 -100 -100 {}
T {VDD} -95 -106 0 0 0.2 0.2 {}
B 5 -122.5 97.5 -117.5 102.5 {name=VSS dir=inout}
L 4 -120 100 -100 100 {}
T {VSS} -95 94 0 0 0.2 0.2 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=VREF dir=in}
L 4 -120 -60 -100 -60 {}
T {VREF} -95 -66 0 0 0.2 0.2 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=IBIAS dir=in}
L 4 -120 -20 -100 -20 {}
T {IBIAS} -95 -26 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=TM1 dir=in}
L 4 -120 20 -100 20 {}
T {TM1} -95 14 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=TM0 dir=in}
L 4 -120 60 -100 60 {}
T {TM0} -95 54 0 0 0.2 0.2 {}
B 5 117.5 -62.5 122.5 -57.5 {name=OUT dir=out}
L 4 100 -60 120 -60 {}
T {OUT} 95 -66 0 1 0.2 0.2 {}
B 5 117.5 -22.5 122.5 -17.5 {name=SENSE dir=in}
L 4 100 -20 120 -20 {}
T {SENSE} 95 -26 0 1 0.2 0.2 {}
B 5 117.5 57.5 122.5 62.5 {name=ATB dir=inout}
L 4 100 60 120 60 {}
T {ATB} 95 54 0 1 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=CHOPEN dir=in}
L 4 100 20 120 20 {}
T {CHOPEN} 95 14 0 1 0.2 0.2 {}
B 5 117.5 97.5 122.5 102.5 {name=CHOPCLK dir=in}
L 4 100 100 120 100 {}
T {CHOPCLK} 95 94 0 1 0.2 0.2 {}
T {@symname} 0 125 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 -145 0 0 0.25 0.25 {hcenter=true}
