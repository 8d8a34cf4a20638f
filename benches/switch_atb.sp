MATIN-FOLLOWER switch bank alone in mode 01, ATB reading after 100 mV steps on OUT

.param vbase=0.6

* SUPPLY
vdd vdd 0 {vdd}

* MODE 01 AS THE DECODER DRIVES IT
ren_ref vdd en_ref 1k
ren_ref_b en_ref_b 0 1k
ren_in en_in 0 1k
ren_in_b vdd en_in_b 1k
ren_out vdd en_out 1k
ren_out_b en_out_b 0 1k

* REFERENCE SIDE
* VREF through 1 kOhm, and INP loaded with the input pair's gate, about 0.5 pF.
vref vref_source 0 {vbase}
rref vref_source vref 1k
cinp inp 0 0.5p

* OUTPUT STEPS THROUGH 10 OHM
vout out_source 0 pwl(0 {vbase} 0.1u {vbase} 0.102u {vbase+0.1} 20.05u {vbase+0.1} 20.052u {vbase})
rout out_source out 10

* TESTER LOAD
catb atb 0 100p

xswitch vdd 0 vref atb inp out en_ref en_ref_b en_in en_in_b en_out en_out_b mf_switch

.control
set num_threads=1
save out atb

* Each edge has 19.9 us from its midpoint, as in the atb_drive bench.
tran 10n 40u 0 20n

* LAST EXIT FROM THE BAND
* The sentinels stay negative when a measure finds nothing.
let rise_mid = 0.101u
let fall_mid = 20.051u
let band = abs(v(atb) - v(out))
let rise_exit = -1
let fall_exit = -1
let rise_end = 1
let fall_end = 1
meas tran rise_exit when band=0.5m fall=last from=0.1u to=20u
meas tran fall_exit when band=0.5m fall=last from=20.05u to=39.95u
meas tran rise_end find band at=20u
meas tran fall_end find band at=39.95u

if rise_exit < 0 or fall_exit < 0 or rise_end >= 0.5m or fall_end >= 0.5m
  echo "switch_atb: an edge did not settle within its window"
else
  let rise_time = rise_exit - rise_mid
  let fall_time = fall_exit - fall_mid
  let settle_us = 1e6 * 0.5 * (rise_time + fall_time + abs(rise_time - fall_time))
  echo "settle_us = $&settle_us"
end
.endc

.end
