* matin_follower settling after 100 mV reference steps, mode 00

.include ../spice/matin_follower.spice

.param vbase=0.6

* SUPPLIES
vdd vdd 0 {vdd}
.include bias_source.sp
xbias_source ibias bias_source

* MODE 00
rtm1 tm1 0 1k
rtm0 tm0 0 1k

* REFERENCE STEPS
vsource source 0 pwl(0 {vbase} 2u {vbase} 2.002u {vbase+0.1} 5u {vbase+0.1} 5.002u {vbase} 8u {vbase})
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
set wr_singlescale
set wr_vecnames
save v(source) v(out)

* The 1 ns step limit resolves the 0.5 mV band crossing to about a nanosecond.
tran 1n 8u 0 1n
wrdata settle_20p.txt v(source) v(out)

* Old plots are dropped so that a failed run leaves no waveform to write.
destroy all
alter cload = 5p
tran 1n 8u 0 1n
wrdata settle_5p.txt v(source) v(out)
.endc

.end
