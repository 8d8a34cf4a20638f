* matin_follower supply rejection, mode 00

.include ../spice/matin_follower.spice

* SUPPLIES
vdd vdd 0 dc {vdd} ac 1
.include bias_source.sp
xbias_source ibias bias_source

* MODE 00
rtm1 tm1 0 1k
rtm0 tm0 0 1k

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
save v(out) v(vdd)
ac dec 20 1k 10meg

let rejection = -db(v(out)/v(vdd))
set wr_singlescale
set wr_vecnames
wrdata psrr.txt rejection
meas ac psrr_db find rejection at=100k
meas ac psrr_1k_db find rejection at=1k
meas ac psrr_1meg_db find rejection at=1meg
.endc

.end
