* matin_follower output leakage in power-down, mode 11

.include ../spice/matin_follower.spice

* SUPPLIES
vdd vdd 0 {vdd}
.include bias_source.sp
xbias_source ibias bias_source

* MODE 11
rtm1 vdd tm1 1k
rtm0 vdd tm0 1k

* REFERENCE
vsource source 0 0.95
rsource source vref 1k

* TEST BUS
* The tester parks ATB at mid-range through its own 1 kOhm.
vatb atb_level 0 0.95
ratb atb_level atb 1k

* FORCED OUTPUT
vforce out 0 pwl(0 0.6 10u 0.6 10.002u 1.3 20u 1.3)

* CHOPPER OFF
vchopen chopen 0 0
rchopclk chopclk 0 1k

xdut vdd 0 vref ibias tm1 tm0 out out atb chopen chopclk matin_follower

.control
set num_threads=1
save i(vforce)
tran 10n 20u

meas tran low avg i(vforce) from=9u to=10u
meas tran high avg i(vforce) from=19u to=20u
let leak_0v6_na = -low*1e9
let leak_1v3_na = -high*1e9
let leak_na = max(abs(leak_0v6_na), abs(leak_1v3_na))
echo "leak_na = $&leak_na"
echo "leak_0v6_na = $&leak_0v6_na"
echo "leak_1v3_na = $&leak_1v3_na"
.endc

.end
