MATIN-FOLLOWER wake-up from mode 11 to mode 00, TM pins 10 ns apart

.include ../spice/matin_follower.spice

* The run starts from the operating point of mode 11, where OUT rests at the level
* its leakage sets, as after a long power-down. The first pin falls at 2 us.
.param tm1_fall=2u tm0_fall=2.01u

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
.include bias_source.sp
xbias_source ibias bias_source

* TM PINS
vtm1 tm1_source 0 pwl(0 {vdd} {tm1_fall} {vdd} {tm1_fall+2n} 0)
vtm0 tm0_source 0 pwl(0 {vdd} {tm0_fall} {vdd} {tm0_fall+2n} 0)
rtm1 tm1_source tm1 1k
rtm0 tm0_source tm0 1k

* REFERENCE
vref vref_source 0 dc 0.95
rref vref_source vref 1k

* TEST BUS AND LOAD
vatb atb_level 0 0.95
ratb atb_level atb 1k
cload out 0 20p

* CHOPPER OFF
vchopen chopen 0 0
rchopclk chopclk 0 1k

xdut vdd 0 vref ibias tm1 tm0 out out atb chopen chopclk matin_follower

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out)

* TM1 FIRST
tran 5n 20u
wrdata wake_tm1_first.txt v(out)
meas tran wakeup_peak_tm1_first_v max v(out) from=2u to=20u

* TM0 FIRST
destroy all
alterparam tm1_fall=2.01u
alterparam tm0_fall=2u
reset
tran 5n 20u
wrdata wake_tm0_first.txt v(out)
meas tran wakeup_peak_tm0_first_v max v(out) from=2u to=20u
.endc

.end
