MATIN-FOLLOWER mode 10, output after 100 mV steps driven onto the ATB

.include ../spice/matin_follower.spice

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
.include bias_source.sp
xbias_source ibias bias_source

* MODE 10
rtm1 tm1 vdd 1k
rtm0 tm0 0 1k

* REFERENCE HELD AWAY FROM THE ATB LEVEL
vref vref_source 0 dc 0.6
rref vref_source vref 1k

* TESTER STEPS ON THE ATB
vtester tester 0 pwl(0 0.9 0.1u 0.9 0.102u 1.0 20.05u 1.0 20.052u 0.9)
rtester tester atb 1k
catb atb 0 100p

* LOAD
cload out 0 20p

* CHOPPER OFF
vchopen chopen 0 0
rchopclk chopclk 0 1k

xdut vdd 0 vref ibias tm1 tm0 out out atb chopen chopclk matin_follower

.control
set num_threads=1
save out atb

* Each edge has 19.9 us from its midpoint, as in the atb_drive bench.
tran 10n 40u 0 20n

* STEP SIZES
meas tran out_start find v(out) at=0.09u
meas tran out_high find v(out) at=20u
meas tran out_low find v(out) at=39.95u
meas tran atb_start find v(atb) at=0.09u
meas tran atb_high find v(atb) at=20u
meas tran atb_low find v(atb) at=39.95u
let rise_error = abs((out_high - out_start) - (atb_high - atb_start))
let fall_error = abs((out_high - out_low) - (atb_high - atb_low))

* SETTLING BAND
let rise_mid = 0.101u
let fall_mid = 20.051u
let rising = time lt 20.05u
let final = out_high * rising + out_low * (1 - rising)
let band = abs(v(out) - final)

* LAST EXIT FROM THE BAND
* The sentinels stay negative when a measure finds nothing.
let rise_exit = -1
let fall_exit = -1
let rise_end = 1
let fall_end = 1
meas tran rise_exit when band=0.5m fall=last from=0.1u to=20u
meas tran fall_exit when band=0.5m fall=last from=20.05u to=39.95u
meas tran rise_end find band at=20u
meas tran fall_end find band at=39.95u

if rise_exit < 0 or fall_exit < 0 or rise_end >= 0.5m or fall_end >= 0.5m
  echo "atb_input: an edge did not settle within its window"
else
  let rise_time = rise_exit - rise_mid
  let fall_time = fall_exit - fall_mid
  let settle_us = 1e6 * 0.5 * (rise_time + fall_time + abs(rise_time - fall_time))
  let step_error_uv = 1e6 * 0.5 * (rise_error + fall_error + abs(rise_error - fall_error))
  echo "settle_us = $&settle_us"
  echo "step_error_uv = $&step_error_uv"
end
.endc

.end
