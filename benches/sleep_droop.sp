MATIN-FOLLOWER output drift on entering mode 11 from mode 00, unheld line, TM pins 100 ns apart

.include ../spice/matin_follower.spice

* The first pin rises at 2 us and the other tm0_delay later, so a negative delay
* takes TM0 first. Nothing holds OUT once the buffer is off.
.param vref=0.95 atb_high=0 tm0_delay=100n

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
.include bias_source.sp
xbias_source ibias bias_source

* TM PINS
vtm1 tm1_source 0 pwl(0 0 {2u + max(-tm0_delay, 0)} 0 {2.002u + max(-tm0_delay, 0)} {vdd})
vtm0 tm0_source 0 pwl(0 0 {2u + max(tm0_delay, 0)} 0 {2.002u + max(tm0_delay, 0)} {vdd})
rtm1 tm1_source tm1 1k
rtm0 tm0_source tm0 1k

* REFERENCE
vref vref_source 0 dc {vref}
rref vref_source vref 1k

* TEST BUS AND LOAD
vatb atb_level 0 {atb_high*vdd}
ratb atb_level atb 1k
cload out 0 20p

xdut vdd 0 vref ibias tm1 tm0 out out atb matin_follower

.control
set num_threads=1
save v(out)
tran 5n 7u

* DRIFT OVER THE FIRST 5 US OF MODE 11
meas tran level_v avg v(out) from=1.5u to=2u
meas tran high_v max v(out) from=2u to=7u
meas tran low_v min v(out) from=2u to=7u
let rise_mv = (high_v - level_v) * 1e3
let fall_mv = (level_v - low_v) * 1e3
let droop_mv = rise_mv + (fall_mv - rise_mv) * (fall_mv gt rise_mv)
echo "rise_mv = $&rise_mv"
echo "fall_mv = $&fall_mv"
echo "droop_mv = $&droop_mv"
.endc

.end
