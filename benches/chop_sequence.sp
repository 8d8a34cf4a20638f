MATIN-FOLLOWER chopped mode: start, ripple, reference steps and a wake from mode 11

.include ../spice/matin_follower.spice

* CHOPEN rises at t_chop, and the reference steps 11 us later, once the loop has settled
* (about 8 us at every corner on the schematic), so the quiet window before the first
* step also times the start. A start later than that window gets no figure. With full=0
* the run ends at that step, for the mismatch samples of ripple.
.param full=1
.param vbase=1.2 fch=10meg
.param t_chop=1u t_step=12u plateau=3u
.param t_sleep={t_step+2*plateau} t_wake={t_sleep+20.1u}
.csparam stop={full > 0.5 ? t_wake+12u : t_step}

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
.include bias_source.sp
xbias_source ibias bias_source

* CHOPPER CONTROL
vchopen chopen_source 0 pwl(0 0 {t_chop} 0 {t_chop+2n} {vdd})
rchopen chopen_source chopen 1k
vclock clock_source 0 pulse(0 {vdd} 0 2n 2n {0.5/fch-2n} {1/fch})
rclock clock_source chopclk 1k

* TM PINS
* Mode 11 for 20 us, TM1 leading by 100 ns both ways
vtm1 tm1_source 0 pwl(0 0 {t_sleep} 0 {t_sleep+2n} {vdd} {t_wake} {vdd} {t_wake+2n} 0)
vtm0 tm0_source 0 pwl(0 0 {t_sleep+100n} 0 {t_sleep+102n} {vdd} {t_wake+100n} {vdd} {t_wake+102n} 0)
rtm1 tm1_source tm1 1k
rtm0 tm0_source tm0 1k

* REFERENCE STEPS
vsource source 0 pwl(0 {vbase} {t_step} {vbase} {t_step+2n} {vbase+0.1} {t_step+plateau} {vbase+0.1}
+ {t_step+plateau+2n} {vbase})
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
save v(chopclk) v(chopen) v(source) v(tm1) v(tm0) v(out) v(xdut.xcore.n1) v(xdut.xcore.mir)

* The 2 ns step limit keeps about 50 points in each chopping period, enough for the
* 2 f_ch part of the ripple.
tran 1n $&stop 0 2n
wrdata chop_sequence.txt v(chopclk) v(chopen) v(source) v(tm1) v(tm0) v(out) v(xdut.xcore.n1) v(xdut.xcore.mir)
.endc

.end
