MATIN-FOLLOWER current drawn from VREF with VDD at 0 V

.include ../spice/matin_follower.spice

* UNPOWERED SUPPLY AND BIAS
* The bench source is built as in every bench and switched off in the control block.
vdd vdd 0 0
.include bias_source.sp
xbias_source ibias bias_source

* TM PINS LOW
rtm1 tm1 0 1k
rtm0 tm0 0 1k

* REFERENCE AT THE TOP OF ITS RANGE
vref vref_source 0 1.3
rref vref_source vref 1k

* TEST BUS AND LOAD
ratb atb 0 1k
cload out 0 20p

* CHOPPER OFF
vchopen chopen 0 0
rchopclk chopclk 0 1k

xdut vdd 0 vref ibias tm1 tm0 out out atb chopen chopclk matin_follower

.control
set num_threads=1
alter @v.xbias_source.vsupply[dc] = 0
alter @i.xbias_source.iref[dc] = 0
save i(vref) v(vref) v(ibias)
tran 10n 20u

meas tran drawn avg i(vref) from=18u to=20u
meas tran vref_pin_v avg v(vref) from=18u to=20u
meas tran ibias_pin_v avg v(ibias) from=18u to=20u
let ivref_na = -drawn*1e9
echo "ivref_na = $&ivref_na"
echo "vref_pin_v = $&vref_pin_v"
echo "ibias_pin_v = $&ibias_pin_v"
.endc

.end
