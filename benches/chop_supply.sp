MATIN-FOLLOWER chopped-mode supply current, mode 00, clock at fch

.include ../spice/matin_follower.spice

.param vbase=0.95 fch=10meg t_chop=0.5u

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
.include bias_source.sp
xbias_source ibias bias_source

* MODE 00
rtm1 tm1 0 1k
rtm0 tm0 0 1k

* CHOPPER CONTROL
vchopen chopen_source 0 pwl(0 0 {t_chop} 0 {t_chop+2n} {vdd})
rchopen chopen_source chopen 1k
vclock clock_source 0 pulse(0 {vdd} 0 2n 2n {0.5/fch-2n} {1/fch})
rclock clock_source chopclk 1k

* REFERENCE
vsource source 0 {vbase}
rsource source vref 1k

* TEST BUS AND LOAD
vatb atb_level 0 0.95
ratb atb_level atb 1k
cload out 0 20p

xdut vdd 0 vref ibias tm1 tm0 out out atb chopen chopclk matin_follower

.control
set num_threads=1
save i(vdd) v(out)
tran 1n 4u 0 2n

* The microsecond from 3 us holds whole clock periods at 8, 10 and 12 MHz, starting on a
* clock edge, so the edge currents of the clock generator and the switches are counted in
* full.
meas tran supply avg i(vdd) from=3u to=4u
meas tran output avg v(out) from=3u to=4u
let idd_ua = -supply*1e6
echo "idd_ua = $&idd_ua"
echo "out_v = $&output"
.endc

.end
