* matin_follower supply current in power-down, mode 11

.include ../spice/matin_follower.spice

* SUPPLIES
* Zero-volt meters split the VDD current between the supply pin and the TM pins.
vdd vdd 0 {vdd}
vmeter_vdd vdd vdd_pin 0
.include bias_source.sp
xbias_source ibias bias_source

* MODE 11
vmeter_tm1 vdd tm1_drive 0
rtm1 tm1_drive tm1 1k
vmeter_tm0 vdd tm0_drive 0
rtm0 tm0_drive tm0 1k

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

xdut vdd_pin 0 vref ibias tm1 tm0 out out atb chopen chopclk matin_follower

.control
set num_threads=1
save i(vdd) i(vmeter_vdd) i(vmeter_tm1) i(vmeter_tm0)
tran 10n 20u

meas tran total avg i(vdd) from=18u to=20u
meas tran supply_pin avg i(vmeter_vdd) from=18u to=20u
meas tran tm1_pin avg i(vmeter_tm1) from=18u to=20u
meas tran tm0_pin avg i(vmeter_tm0) from=18u to=20u
let ipd_na = -total*1e9
let ivdd_na = supply_pin*1e9
let itm1_na = tm1_pin*1e9
let itm0_na = tm0_pin*1e9
echo "ipd_na = $&ipd_na"
echo "ivdd_na = $&ivdd_na"
echo "itm1_na = $&itm1_na"
echo "itm0_na = $&itm0_na"
.endc

.end
