MATIN-FOLLOWER bump on OUT when S_OUT closes on a wake-up through mode 01, ATB parked at VDD

.include ../spice/matin_follower.spice

.param vref=0.95

* STARTING STATE
* The run starts in mode 00 and enters mode 11 at 1 us, so Cc's top plate keeps its
* operating level. A bench switch holds OUT at VREF in mode 11 and lets go 1 us before
* the wake, so that OUT does not start from its leakage level.
vhold hold_gate 0 pwl(0 0 2.5u 0 2.6u {vdd} 4.9u {vdd} 5u 0)
xhold out hold_gate vref_source 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=10 nf=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
.include bias_source.sp
xbias_source ibias bias_source

* TM PINS
* TM1 falls at 6 us and TM0 6 us later, so mode 01 outlasts the release, the wake
* window and t_q (3.9 us at ss_hot).
vtm1 tm1_source 0 pwl(0 0 1u 0 1.002u {vdd} 6u {vdd} 6.002u 0)
vtm0 tm0_source 0 pwl(0 0 1u 0 1.002u {vdd} 12u {vdd} 12.002u 0)
rtm1 tm1_source tm1 1k
rtm0 tm0_source tm0 1k

* REFERENCE
vref vref_source 0 dc {vref}
rref vref_source vref 1k

* TEST BUS AND LOAD
* The tester parks ATB at VDD through its own 1 kOhm.
vatb atb_level 0 {vdd}
ratb atb_level atb 1k
cload out 0 20p

* CHOPPER OFF
vchopen chopen 0 0
rchopclk chopclk 0 1k

xdut vdd 0 vref ibias tm1 tm0 out out atb chopen chopclk matin_follower

.control
set num_threads=1
save v(out) v(xdut.en_out) v(vdd)
tran 5n 13u

* S_OUT CLOSING
let half = v(vdd)[0] / 2
meas tran connect when v(xdut.en_out)=half rise=1 from=6u to=12u
let connect_us = (connect - 6u) * 1e6
echo "connect_us = $&connect_us"

* BUMP UNTIL MODE 01 ENDS
meas tran level_v find v(out) at=connect
meas tran high_v max v(out) from=connect to=12u
meas tran low_v min v(out) from=connect to=12u
meas tran settled_v avg v(out) from=11.5u to=12u
let bump_up_mv = (high_v - level_v) * 1e3
let bump_down_mv = (level_v - low_v) * 1e3
let bump_mv = bump_up_mv + (bump_down_mv - bump_up_mv) * (bump_down_mv gt bump_up_mv)
let shift_mv = (settled_v - level_v) * 1e3
echo "bump_up_mv = $&bump_up_mv"
echo "bump_down_mv = $&bump_down_mv"
echo "bump_mv = $&bump_mv"
echo "shift_mv = $&shift_mv"
.endc

.end
