MATIN-FOLLOWER mode 01, ATB reading after 100 mV reference steps into a 100 pF tester load

.include ../spice/matin_follower.spice

.param vbase=0.6 cload=20p

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
.include bias_source.sp
xbias_source ibias bias_source

* MODE 01
rtm1 tm1 0 1k
rtm0 tm0 vdd 1k

* REFERENCE STEPS
vref vref_source 0 pwl(0 {vbase} 0.1u {vbase} 0.102u {vbase+0.1} 20.05u {vbase+0.1} 20.052u {vbase})
rref vref_source vref 1k

* TESTER PIN AND LOAD
catb atb 0 100p
cload out 0 {cload}

* CHOPPER OFF
vchopen chopen 0 0
rchopclk chopclk 0 1k

xdut vdd 0 vref ibias tm1 tm0 out out atb chopen chopclk matin_follower

.control
set num_threads=1
save out atb

* Each edge has 19.9 us from its midpoint, just inside the row's limit. An edge
* that has not settled by then is reported as a failure, never as a figure.
tran 10n 40u 0 20n
set wr_singlescale
set wr_vecnames
wrdata atb_drive.txt v(out) v(atb)

* SETTLING BAND
* OUT is judged against its value at the end of each window and ATB against OUT.
let rise_mid = 0.101u
let fall_mid = 20.051u
meas tran out_high find v(out) at=20u
meas tran out_low find v(out) at=39.95u
let rising = time lt 20.05u
let final = out_high * rising + out_low * (1 - rising)
let track = abs(v(atb) - v(out))
let drift = abs(v(out) - final)
let band = 0.5 * (track + drift + abs(track - drift))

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
  echo "atb_drive: an edge did not settle within its window"
else
  let rise_time = rise_exit - rise_mid
  let fall_time = fall_exit - fall_mid
  let settle_us = 1e6 * 0.5 * (rise_time + fall_time + abs(rise_time - fall_time))
  echo "settle_us = $&settle_us"
end
.endc

.end
