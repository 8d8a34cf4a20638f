* matin_follower recovery from a 2 pC charge kick on 20 pF, mode 00

.include ../spice/matin_follower.spice

* A SAR's capacitor array takes its charge from the reference line in a few
* nanoseconds. The kick is 1 mA for an effective 2 ns, drawn from OUT and then pushed into it.
.param kick=1m

* SUPPLIES
vdd vdd 0 {vdd}
.include bias_source.sp
xbias_source ibias bias_source

* MODE 00
rtm1 tm1 0 1k
rtm0 tm0 0 1k

* REFERENCE
vsource source 0 dc 0.95
rsource source vref 1k

* TEST BUS, LOAD AND KICK
vatb atb_level 0 0.95
ratb atb_level atb 1k
cload out 0 20p
ikick out 0 pwl(0 0 2u 0 2.0005u {kick} 2.002u {kick} 2.0025u 0)

* CHOPPER OFF
vchopen chopen 0 0
rchopclk chopclk 0 1k

xdut vdd 0 vref ibias tm1 tm0 out out atb chopen chopclk matin_follower

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out)

* DRAWN
tran 1n 5u 0 1n
wrdata kick_draw.txt v(out)
meas tran kick_draw_dip_v min v(out) from=2u to=5u

* PUSHED
destroy all
alterparam kick=-1m
reset
tran 1n 5u 0 1n
wrdata kick_push.txt v(out)
meas tran kick_push_peak_v max v(out) from=2u to=5u
.endc

.end
