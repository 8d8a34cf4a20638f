* transit: OUT moved by a change between modes 01 and 10 with 100 ns between the TM pins

.include ../spice/matin_follower.spice
.param start_code=1 tm1_first=1

* SUPPLIES AND BIAS
vdd VDD 0 {vdd}
.include bias_source.sp
xbias_source IBIAS bias_source

* REFERENCE, TEST BUS AND LOAD
* The tester holds the ATB at the reference level, so any move of OUT is the change itself.
vref REF_SRC 0 0.95
rref REF_SRC VREF 1k
vatb ATB_SRC 0 0.95
ratb ATB_SRC ATB 1k
cload OUT 0 20p

* TM PINS
* From 01 (start_code 1) or 10 (start_code 2) to the other, both pins flipping 5 us in.
* The leading pin flips at 5 us, the other 100 ns later.
vtm1 TM1_SRC 0 PWL(0 {vdd * (start_code - 1)} {5u + 100n * (1 - tm1_first)} {vdd * (start_code - 1)}
+ {5.002u + 100n * (1 - tm1_first)} {vdd * (2 - start_code)})
vtm0 TM0_SRC 0 PWL(0 {vdd * (2 - start_code)} {5u + 100n * tm1_first} {vdd * (2 - start_code)}
+ {5.002u + 100n * tm1_first} {vdd * (start_code - 1)})
rtm1 TM1_SRC TM1 1k
rtm0 TM0_SRC TM0 1k

* CHOPPER OFF
vchopen CHOPEN 0 0
rchopclk CHOPCLK 0 1k

xdut VDD 0 VREF IBIAS TM1 TM0 OUT OUT ATB CHOPEN CHOPCLK matin_follower

.save v(out)

.control
set num_threads=1
tran 1n 9u

* DISTURBANCE
* OUT against its own mean over the 200 ns before the first pin edge, up to 4 us after
* it, which covers t_q at the slowest corner and the settling that follows.
let final_index = length(time) - 1
let t = time[1,final_index]
let dt = t - time[0,final_index - 1]
let output = v(out)[1,final_index]
let ahead = (t gt 4.8u) * (t le 5u)
let inside = (t gt 5u) * (t le 9u)
let before = mean(output * ahead * dt) / mean(ahead * dt)
let disturbance_mv = vecmax(abs(output - before) * inside) * 1e3
echo "out_before_v = $&before"
echo "disturbance_mv = $&disturbance_mv"
.endc

.end
