MATIN-FOLLOWER current into IBIAS in power-down, mode 11

.include ../spice/matin_follower.spice

* SUPPLIES AND BIAS
* The meter sits between the bench source and the pin, so the source's rise toward
* its own 3.3 V node is seen as it happens.
vdd vdd 0 {vdd}
.include bias_source.sp
xbias_source source_out bias_source
vmeter_ibias source_out ibias 0

* MODE 11
rtm1 vdd tm1 1k
rtm0 vdd tm0 1k

* REFERENCE
vsource source 0 0.95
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
save i(vmeter_ibias) v(ibias)
tran 10n 20u

meas tran into_pin avg i(vmeter_ibias) from=18u to=20u
meas tran ibias_pin_v avg v(ibias) from=18u to=20u
let ibias_na = into_pin*1e9
echo "ibias_na = $&ibias_na"
echo "ibias_pin_v = $&ibias_pin_v"
.endc

.end
