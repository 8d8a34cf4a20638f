MATIN-FOLLOWER stability into a distributed RC line, SENSE at the near and at the far end

.include ../spice/matin_follower.spice

.param cload=20p

* LOAD LINE
* 4 mm of 1 um metal at 0.125 ohm/sq (500 ohm) carrying the whole load, as ten
* pi sections.
.subckt rc_line near far total_cap=20p
r1 near n1 50
r2 n1 n2 50
r3 n2 n3 50
r4 n3 n4 50
r5 n4 n5 50
r6 n5 n6 50
r7 n6 n7 50
r8 n7 n8 50
r9 n8 n9 50
r10 n9 far 50
c0 near 0 {total_cap/20}
c1 n1 0 {total_cap/10}
c2 n2 0 {total_cap/10}
c3 n3 0 {total_cap/10}
c4 n4 0 {total_cap/10}
c5 n5 0 {total_cap/10}
c6 n6 0 {total_cap/10}
c7 n7 0 {total_cap/10}
c8 n8 0 {total_cap/10}
c9 n9 0 {total_cap/10}
c10 far 0 {total_cap/20}
.ends rc_line

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
.include bias_source.sp
xbias_source ibias bias_source
xbias_source_far ibias_far bias_source

* MODE 00
rtm1 tm1 0 1k
rtm0 tm0 0 1k
rtm1_far tm1_far 0 1k
rtm0_far tm0_far 0 1k

* REFERENCE
vref vref_source 0 dc 0.95
rref vref_source vref 1k
rref_far vref_source vref_far 1k

* SENSE AT THE NEAR END
* CHOPPER OFF
vchopen chopen 0 0
rchopclk chopclk 0 1k

xdut vdd 0 vref ibias tm1 tm0 out sense atb chopen chopclk matin_follower
xline out line_end rc_line total_cap={cload}
vatb atb_level 0 0.95
ratb atb_level atb 1k
vprobe sense out dc 0 ac 1
iprobe 0 out dc 0 ac 0

* SENSE AT THE FAR END
* A second, independent buffer, so one pair of AC runs serves both probes.
xdut_far vdd 0 vref_far ibias_far tm1_far tm0_far out_far sense_far atb_far chopen chopclk matin_follower
xline_far out_far line_end_far rc_line total_cap={cload}
ratb_far atb_level atb_far 1k
vprobe_far sense_far line_end_far dc 0 ac 1
iprobe_far 0 line_end_far dc 0 ac 0

.control
set num_threads=1
save out sense i(vprobe) line_end_far sense_far i(vprobe_far)

* VOLTAGE AND CURRENT INJECTION
ac dec 40 10 1g
alter @vprobe[acmag] = 0
alter @vprobe_far[acmag] = 0
alter @iprobe[acmag] = 1
alter @iprobe_far[acmag] = 1
ac dec 40 10 1g

set wr_singlescale
set wr_vecnames
let vout_re = real(ac1.v(out))
let vout_im = imag(ac1.v(out))
let vsense_re = real(ac1.v(sense))
let vsense_im = imag(ac1.v(sense))
let iprobe_re = real(ac2.i(vprobe))
let iprobe_im = imag(ac2.i(vprobe))
wrdata tian_near.txt vout_re vout_im vsense_re vsense_im iprobe_re iprobe_im

* The far probe's driving side is the end of the line.
let vout_re = real(ac1.v(line_end_far))
let vout_im = imag(ac1.v(line_end_far))
let vsense_re = real(ac1.v(sense_far))
let vsense_im = imag(ac1.v(sense_far))
let iprobe_re = real(ac2.i(vprobe_far))
let iprobe_im = imag(ac2.i(vprobe_far))
wrdata tian_far.txt vout_re vout_im vsense_re vsense_im iprobe_re iprobe_im
.endc

.end
