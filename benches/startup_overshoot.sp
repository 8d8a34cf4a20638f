MATIN-FOLLOWER output above the reference while VDD ramps from 0 V in mode 00

.include ../spice/matin_follower.spice

* VDD ramps to the corner's supply in 10 us. The bench bias reaches IBIAS through
* an NMOS pass device that closes bias_delay after the ramp starts, so a late bias
* is a real source switched on late.
.param vref=0.95 bias_delay=0

* SUPPLIES AND BIAS
vdd vdd 0 pwl(0 0 10u {vdd})
.include bias_source.sp
xbias_source bias_early bias_source
vgate bias_gate 0 pwl(0 0 {bias_delay + 1n} 0 {bias_delay + 11n} 3.3)
xpass ibias bias_gate bias_early 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0

* MODE 00
rtm1 tm1 0 1k
rtm0 tm0 0 1k

* REFERENCE
vref vref_source 0 dc {vref}
rref vref_source vref 1k

* TEST BUS AND LOAD
* The tester parks ATB at 0 V, so nothing but the buffer lifts OUT while VDD is low.
vatb atb_level 0 0
ratb atb_level atb 1k
cload out 0 20p

* CHOPPER OFF
vchopen chopen 0 0
rchopclk chopclk 0 1k

xdut vdd 0 vref ibias tm1 tm0 out out atb chopen chopclk matin_follower

.control
set num_threads=1
save v(out) v(vref)
tran 5n 20u

* A run where OUT never passes VREF gives zero.
meas tran peak_v max v(out)
meas tran vref_v avg v(vref) from=19u to=20u
let above_mv = (peak_v - vref_v) * 1e3
let overshoot_mv = above_mv * (above_mv gt 0)
echo "overshoot_mv = $&overshoot_mv"
.endc

.end
