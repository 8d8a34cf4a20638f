* matin_follower tracking of 0.6 V to 1.3 V reference steps, mode 00

.include ../spice/matin_follower.spice

* SUPPLIES
vdd vdd 0 {vdd}
.include bias_source.sp
xbias_source ibias bias_source

* MODE 00
rtm1 tm1 0 1k
rtm0 tm0 0 1k

* REFERENCE STEPS
vsource source 0 pwl(0 0.6 5u 0.6 5.002u 1.3 10u 1.3 10.002u 0.6 15u 0.6)
rsource source vref 1k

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
save v(vref) v(out)
tran 10n 15u

let error = v(out)-v(vref)
meas tran low_start find error at=4.99u
meas tran high find error at=9.99u
meas tran low_end find error at=14.99u

let worst = max(abs(low_start), max(abs(high), abs(low_end)))
let error_uv = worst*1e6
echo "error_uv = $&error_uv"
.endc

.end
