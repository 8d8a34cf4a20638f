MATIN-FOLLOWER stability, Tian probe between OUT and SENSE in mode 00

.include ../spice/matin_follower.spice

.param cload=20p

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
.include bias_source.sp
xbias_source ibias bias_source

* MODE 00
rtm1 tm1 0 1k
rtm0 tm0 0 1k

* REFERENCE
vref vref_source 0 dc 0.95
rref vref_source vref 1k

* DEVICE UNDER TEST
* CHOPPER OFF
vchopen chopen 0 0
rchopclk chopclk 0 1k

xdut vdd 0 vref ibias tm1 tm0 out sense atb chopen chopclk matin_follower
cload out 0 {cload}

* TEST BUS
vatb atb_level 0 0.95
ratb atb_level atb 1k

* LOOP BREAK
* The voltage probe sits between OUT (driving side) and SENSE (a gate), and the
* current probe injects into OUT. Both are zero at DC, so the loop stays closed.
vprobe sense out dc 0 ac 1
iprobe 0 out dc 0 ac 0

.control
set num_threads=1
save out sense i(vprobe)

* VOLTAGE AND CURRENT INJECTION
ac dec 40 10 1g
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 10 1g

let vout_re = real(ac1.v(out))
let vout_im = imag(ac1.v(out))
let vsense_re = real(ac1.v(sense))
let vsense_im = imag(ac1.v(sense))
let iprobe_re = real(ac2.i(vprobe))
let iprobe_im = imag(ac2.i(vprobe))
set wr_singlescale
set wr_vecnames
wrdata tian.txt vout_re vout_im vsense_re vsense_im iprobe_re iprobe_im
.endc

.end
