MATIN-FOLLOWER start-up, VDD ramped from 0 V in mode 00

.include ../spice/matin_follower.spice

* SUPPLIES AND BIAS
* VDD ramps to the corner's supply in 10 us. The bench bias, VREF and the
* tester's ATB level are there from the start.
vdd vdd 0 pwl(0 0 10u {vdd})
.include bias_source.sp
xbias_source ibias bias_source

* MODE 00
rtm1 tm1 0 1k
rtm0 tm0 0 1k

* REFERENCE
vref vref_source 0 dc 0.95
rref vref_source vref 1k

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
set wr_singlescale
set wr_vecnames
save v(out)

* The post script times OUT from the end of the ramp at 10 us.
tran 5n 30u
wrdata startup.txt v(out)

* OUT rises toward VDD through M7 until the pair has headroom.
meas tran startup_peak_v max v(out)
.endc

.end
