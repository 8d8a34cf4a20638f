MATIN-FOLLOWER loop operating point, compensation zero and mirror pole, mode 00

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

* LOOP BREAK AND MIRROR NODE
* Both probes as in the stability bench. imir injects into the mirror node for its
* admittance, with every other AC source at zero.
vprobe sense out dc 0 ac 1
iprobe 0 out dc 0 ac 0
imir 0 xdut.xcore.mir dc 0 ac 0

.control
set num_threads=1
save out sense i(vprobe) xdut.xcore.n1 xdut.xcore.mir

* SECOND STAGE AND COMPENSATION
* Rz is the kit's head and body resistors and Cc the whole MIM array, as the
* corner sets them. The post script gives z = 1/(2 pi Cc (Rz - 1/gm6)) and its
* ratio to the loop's unity-gain frequency.
op
let gm6 = @m.xdut.xcore.x2.xm6.msky130_fd_pr__nfet_g5v0d10v5[gm]
let rz = @r.xdut.xcore.x3.xrz.x0.rhead[resistance] + @r.xdut.xcore.x3.xrz.x0.rbody[resistance]
let cc = @c.xdut.xcore.x3.xcc.c1[capacitance]

* PAIR AND MIRROR
let gm1 = 0
let id1 = 0
let gm3 = 0
foreach unit a b c d
  let gm1 = gm1 + @m.xdut.xcore.x1.xm1{$unit}.msky130_fd_pr__pfet_g5v0d10v5[gm]
  let id1 = id1 + abs(@m.xdut.xcore.x1.xm1{$unit}.msky130_fd_pr__pfet_g5v0d10v5[id])
  let gm3 = gm3 + @m.xdut.xcore.x1.xm3{$unit}.msky130_fd_pr__nfet_g5v0d10v5[gm]
end
let n1_v = v(xdut.xcore.n1)
let mirror_v = v(xdut.xcore.mir)

let gm6_ms = gm6 * 1e3
let gm1_us = gm1 * 1e6
let pair_gm_id = gm1 / id1
let gm3_us = gm3 * 1e6
let rz_ohm = rz
let cc_pf = cc * 1e12
echo "gm6_ms = $&gm6_ms"
echo "gm1_us = $&gm1_us"
echo "pair_gm_id = $&pair_gm_id"
echo "gm3_us = $&gm3_us"
echo "rz_ohm = $&rz_ohm"
echo "cc_pf = $&cc_pf"
echo "n1_v = $&n1_v"
echo "mirror_v = $&mirror_v"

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

* MIRROR POLE
* The node capacitance is taken whole from the mirror node's admittance at 300 MHz,
* where the loop gain is small. It holds 2 Cgs3 + Cgd1 + Cdb1 + Cdb3 with the
* overlap capacitances, which the operating point leaves out, and M4's Cgd.
alter @iprobe[acmag] = 0
alter @imir[acmag] = 1
ac lin 1 300meg 300meg
let admittance = 1 / v(xdut.xcore.mir)
let mirror_cap = imag(admittance) / (2 * pi * 300e6)
let mirror_pole = op1.gm3 / (2 * pi * mirror_cap)
let mirror_cap_ff = mirror_cap * 1e15
let mirror_pole_mhz = mirror_pole / 1e6
echo "mirror_cap_ff = $&mirror_cap_ff"
echo "mirror_pole_mhz = $&mirror_pole_mhz"

* ZERO
let gm6 = op1.gm6
let rz = op1.rz
let cc = op1.cc
print gm6 rz cc mirror_pole > tian_op.txt

.endc

.end
