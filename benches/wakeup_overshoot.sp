MATIN-FOLLOWER overshoot on leaving mode 11 for mode 00, TM pins 100 ns apart

.include ../spice/matin_follower.spice

* The run starts from the operating point of mode 11, with OUT resting where its
* leakage puts it. The first pin falls at 2 us and the other tm0_delay later, so a
* negative delay takes TM0 first.
.param vref=0.95 atb_high=0 tm0_delay=100n

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
.include bias_source.sp
xbias_source ibias bias_source

* TM PINS
vtm1 tm1_source 0 pwl(0 {vdd} {2u + max(-tm0_delay, 0)} {vdd} {2.002u + max(-tm0_delay, 0)} 0)
vtm0 tm0_source 0 pwl(0 {vdd} {2u + max(tm0_delay, 0)} {vdd} {2.002u + max(tm0_delay, 0)} 0)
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

xdut vdd 0 vref ibias tm1 tm0 out out atb matin_follower

.control
set num_threads=1
save v(out)
tran 5n 12u

* The final value is OUT's mean over the last microsecond. OUT may rest above it in
* mode 11, so the overshoot is counted from the higher of that level and the final one.
meas tran rest_v avg v(out) from=1.9u to=2u
meas tran final_v avg v(out) from=11u to=12u
meas tran peak_v max v(out) from=2u to=12u
let start_v = final_v + (rest_v - final_v) * (rest_v gt final_v)
let above_mv = (peak_v - start_v) * 1e3
let overshoot_mv = above_mv * (above_mv gt 0)
echo "overshoot_mv = $&overshoot_mv"
.endc

.end
