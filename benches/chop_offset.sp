MATIN-FOLLOWER chopped-mode offset at 0.95 V, mode 00

.include ../spice/matin_follower.spice

* The RRL removes only the ripple, so the mean of OUT over whole periods is the chopped
* offset from the first microsecond of chopping, long before the RRL has settled. At tt
* the mean over each period stays within 10 uV of its final value from 1 us after CHOPEN
* rises, where the window starts.
.param vbase=0.95 fch=10meg t_chop=0.3u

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
set wr_singlescale
set wr_vecnames
save v(chopclk) v(chopen) v(source) v(tm1) v(tm0) v(out)
tran 1n 2.3u 0 2n
wrdata chop_offset.txt v(chopclk) v(chopen) v(source) v(tm1) v(tm0) v(out)
.endc

.end
