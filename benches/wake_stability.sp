MATIN-FOLLOWER core alone in its wake window, W held open, Tian probe between OUT and INN

.param cload=50p

* SUPPLY AND BIAS
* The 5 uA is sunk from ICORE into its own 3.3 V node, so I(VDD) carries only the core.
vdd vdd 0 {vdd}
vbias_supply vbias 0 3.3
ibias icore vbias dc 5u

* POWER-DOWN AND WAKE PINS
* The wake window is held open, so the follower holds N1 and the loop is the low-gain
* one that runs during W, with its pole at OUT. HEAD is an output.
rpd pd 0 1k
rpdb vdd pdb 1k
rw vdd w 1k
rwb wb 0 1k
chead head 0 20f

* INPUT
vinp inp_source 0 dc 0.95
rinp inp_source inp 1k

* DEVICE UNDER TEST
* Chopper at rest in P1, ripple-reduction loop off
xcore vdd 0 inp inn out icore pd pdb head w wb vdd 0 vdd 0 0 vdd vdd mf_core
cload out 0 {cload}

* LOOP BREAK
* The voltage probe sits between OUT (driving side) and INN (a gate), and the
* current probe injects into OUT. Both are zero at DC, so the loop stays closed.
vprobe inn out dc 0 ac 1
iprobe 0 out dc 0 ac 0

.control
set num_threads=1
save out inn i(vprobe)

* VOLTAGE AND CURRENT INJECTION
ac dec 40 10 1g
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 10 1g

let vout_re = real(ac1.v(out))
let vout_im = imag(ac1.v(out))
let vsense_re = real(ac1.v(inn))
let vsense_im = imag(ac1.v(inn))
let iprobe_re = real(ac2.i(vprobe))
let iprobe_im = imag(ac2.i(vprobe))
set wr_singlescale
set wr_vecnames
wrdata tian.txt vout_re vout_im vsense_re vsense_im iprobe_re iprobe_im
.endc

.end
