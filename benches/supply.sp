* matin_follower supply current in mode 00 at a DC reference

.include ../spice/matin_follower.spice

.param vbase=0.95

* SUPPLIES
vdd vdd 0 {vdd}
.include bias_source.sp
xbias_source ibias bias_source

* MODE 00
rtm1 tm1 0 1k
rtm0 tm0 0 1k

* REFERENCE
vsource source 0 {vbase}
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
save i(vdd) v(out)
tran 10n 15u

meas tran supply avg i(vdd) from=14u to=15u
meas tran output avg v(out) from=14u to=15u
let idd_ua = -supply*1e6
echo "idd_ua = $&idd_ua"
echo "out_v = $&output"
.endc

.end
