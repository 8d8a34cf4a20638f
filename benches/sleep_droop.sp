MATIN-FOLLOWER output drift on entering mode 11 from mode 00, unheld line, TM pins 100 ns apart

.include ../spice/matin_follower.spice

* The first pin rises at 2 us and the other tm0_delay later, so a negative delay
* takes TM0 first. Nothing holds OUT once the buffer is off.
.param vref=0.95 tm0_delay=100n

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
* The tester parks ATB at 0 V through its own 1 kOhm.
vatb atb_level 0 0
ratb atb_level atb 1k
cload out 0 20p

* CHOPPER OFF
vchopen chopen 0 0
rchopclk chopclk 0 1k

xdut vdd 0 vref ibias tm1 tm0 out out atb chopen chopclk matin_follower

.control
set num_threads=1
save v(out) v(xdut.pd) v(vdd)
tran 5n 9u

* PD ASSERTION
* PD lags the pins by t_q, so the window is counted from PD crossing VDD/2. A run
* that ends before the window closes prints no droop.
let half = v(vdd)[0] / 2
meas tran pd_on when v(xdut.pd)=half rise=1 from=2u
let window_end = pd_on + 5u
let pd_on_us = (pd_on - 2u) * 1e6
echo "pd_on_us = $&pd_on_us"

* DRIFT UP TO 5 US INTO MODE 11
* The window opens at the first pin edge, so a move during t_q is counted too.
meas tran level_v avg v(out) from=1.5u to=2u
meas tran high_v max v(out) from=2u to=window_end
meas tran low_v min v(out) from=2u to=window_end
let rise_mv = (high_v - level_v) * 1e3
let fall_mv = (level_v - low_v) * 1e3
echo "rise_mv = $&rise_mv"
echo "fall_mv = $&fall_mv"
if window_end le time[length(time) - 1]
  let droop_mv = rise_mv + (fall_mv - rise_mv) * (fall_mv gt rise_mv)
  echo "droop_mv = $&droop_mv"
else
  echo "sleep_droop: PD asserted too late for a 5 us window in the run"
end
.endc

.end
