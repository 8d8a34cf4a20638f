MATIN-FOLLOWER overshoot on leaving mode 11 for mode 00 from starting states set by the bench

.include ../spice/matin_follower.spice

.param vref=0.95 tm0_delay=100n atb_high=0
.param out_start=1 ; OUT before each wake, as a fraction of VREF

* STARTING STATES
* Each run holds two wakes. The first starts at 2 us from mode 11 with Cc's top plate at
* VSS, as after a long sleep. The buffer then settles in mode 00 and enters mode 11 at
* 9 us, so the plate keeps its operating level for the second wake at 14 us. The .ic
* reaches the extracted plate only because the run does not use uic.
.ic v(xdut.xcore.cp)=0

* Leakage parks a floating OUT at a different level at each corner, so a bench switch
* holds OUT at its starting level in mode 11 and lets go 1 us before each wake.
vstart start_level 0 {out_start*vref}
vhold hold_gate 0 pwl(0 {vdd} 0.9u {vdd} 1u 0 10.5u 0 10.6u {vdd} 12.9u {vdd} 13u 0)
xhold out hold_gate start_level 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=10 nf=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
.include bias_source.sp
xbias_source ibias bias_source

* TM PINS
* At each wake the second pin falls tm0_delay after the first, so a negative delay takes
* TM0 first and a delay of 1 us holds mode 01 on the way.
vtm1 tm1_source 0 pwl(0 {vdd} {2u + max(-tm0_delay, 0)} {vdd} {2.002u + max(-tm0_delay, 0)} 0
+ 9u 0 9.002u {vdd} {14u + max(-tm0_delay, 0)} {vdd} {14.002u + max(-tm0_delay, 0)} 0)
vtm0 tm0_source 0 pwl(0 {vdd} {2u + max(tm0_delay, 0)} {vdd} {2.002u + max(tm0_delay, 0)} 0
+ 9u 0 9.002u {vdd} {14u + max(tm0_delay, 0)} {vdd} {14.002u + max(tm0_delay, 0)} 0)
rtm1 tm1_source tm1 1k
rtm0 tm0_source tm0 1k

* REFERENCE
vref vref_source 0 dc {vref}
rref vref_source vref 1k

* TEST BUS AND LOAD
* The tester parks ATB at 0 V or at VDD through its own 1 kOhm.
vatb atb_level 0 {atb_high*vdd}
ratb atb_level atb 1k
cload out 0 20p

* CHOPPER OFF
vchopen chopen 0 0
rchopclk chopclk 0 1k

xdut vdd 0 vref ibias tm1 tm0 out out atb chopen chopclk matin_follower

.control
set num_threads=1
save v(out) v(xdut.xcore.cp)
tran 5n 21u

* The final level of each wake is OUT's mean over the microsecond that ends 7 us after
* it, long after the wake window has closed. The count starts from the higher of that
* level and the one OUT was left at.

* PLATE AT VSS
meas tran plate_vss_v avg v(xdut.xcore.cp) from=1.5u to=2u
meas tran start_vss_v avg v(out) from=1.5u to=2u
meas tran final_vss_v avg v(out) from=8u to=9u
meas tran peak_vss_v max v(out) from=2u to=9u
let base_vss_v = final_vss_v + (start_vss_v - final_vss_v) * (start_vss_v gt final_vss_v)
let above_vss_mv = (peak_vss_v - base_vss_v) * 1e3
let overshoot_vss_mv = above_vss_mv * (above_vss_mv gt 0)
echo "overshoot_vss_mv = $&overshoot_vss_mv"

* PLATE AT ITS OPERATING LEVEL
meas tran plate_operating_v avg v(xdut.xcore.cp) from=13.5u to=14u
meas tran start_operating_v avg v(out) from=13.5u to=14u
meas tran final_operating_v avg v(out) from=20u to=21u
meas tran peak_operating_v max v(out) from=14u to=21u
let base_operating_v = final_operating_v + (start_operating_v - final_operating_v) * (start_operating_v gt final_operating_v)
let above_operating_mv = (peak_operating_v - base_operating_v) * 1e3
let overshoot_operating_mv = above_operating_mv * (above_operating_mv gt 0)
echo "overshoot_operating_mv = $&overshoot_operating_mv"

* WORSE OF THE TWO
let overshoot_mv = overshoot_vss_mv + (overshoot_operating_mv - overshoot_vss_mv) * (overshoot_operating_mv gt overshoot_vss_mv)
echo "overshoot_mv = $&overshoot_mv"
.endc

.end
