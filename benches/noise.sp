MATIN-FOLLOWER output noise in unity gain into 20 pF, mode 00

.include ../spice/matin_follower.spice

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
.include bias_source.sp
xbias_source ibias bias_source

* MODE 00
rtm1 tm1 0 1k
rtm0 tm0 0 1k

* REFERENCE
* The integrated-noise row runs at mid-range, the density row at each vbase.
.param vbase=0.95
vref vref_source 0 dc {vbase} ac 1
rref vref_source vref 1k

* TEST BUS AND LOAD
vatb atb_level 0 0.95
ratb atb_level atb 1k
cload out 0 20p

xdut vdd 0 vref ibias tm1 tm0 out out atb matin_follower

* SWITCH TRANSFER PROBES
* S_REF and the decoder NMOS that are on carry no current, and the kit's channel
* thermal term of such an nfet_g5v0d10v5 is NaN, negative or far too small. A
* 1 Tohm resistor across each channel makes 4kT/R of noise through the same
* transfer as the channel. The post script scales it by gds R to 4kT gds at the
* circuit temperature, uses that in place of the kit's terms, and prints the
* kit's S_REF figure beside its own (sref_kit_nv, sref_4ktg_nv at 100 kHz).
.param probe_ohms=1t
rprobe_sref vref xdut.inp {probe_ohms}

* S_REF is drawn, so its devices lose their names in the extraction. Its conductance
* is read between VREF and INP by this source in an ac run of its own, and the post
* script finds its devices in the cell netlist by those two nets.
isref vref xdut.inp dc 0 ac 0
rprobe_sel10_2 xdut.xdecoder.xsel10.s1 0 {probe_ohms}
rprobe_q10_reset xdut.xdecoder.xq10.x 0 {probe_ohms}
rprobe_q10_out xdut.xdecoder.q10 0 {probe_ohms}
rprobe_refb1 xdut.en_ref_b xdut.xdecoder.xrefb.s1 {probe_ohms}
rprobe_refb2 xdut.xdecoder.xrefb.s1 0 {probe_ohms}
rprobe_refoff xdut.xdecoder.ref_off 0 {probe_ohms}
rprobe_inb2 xdut.xdecoder.xinb.s2 xdut.xdecoder.xinb.s1 {probe_ohms}
rprobe_in xdut.en_in 0 {probe_ohms}
rprobe_sel01_1 xdut.xdecoder.sel01_b xdut.xdecoder.xsel01.s2 {probe_ohms}
rprobe_sel01_3 xdut.xdecoder.xsel01.s1 0 {probe_ohms}
rprobe_q01_reset xdut.xdecoder.xq01.x 0 {probe_ohms}
rprobe_q01_out xdut.xdecoder.q01 0 {probe_ohms}
rprobe_outb2 xdut.xdecoder.xoutb.s1 0 {probe_ohms}
rprobe_out xdut.en_out 0 {probe_ohms}
rprobe_q11_reset xdut.xdecoder.xq11.x 0 {probe_ohms}
rprobe_q11_out xdut.xdecoder.q11 0 {probe_ohms}
rprobe_pd xdut.pd 0 {probe_ohms}

.control
set num_threads=1
set filetype=ascii

* CONDUCTING SWITCHES
* S_REF and every decoder NMOS whose gate is high in mode 00. A device left off
* this list that gives NaN stops the post script with its name.
op
let ohms = @rprobe_sref[resistance]
echo "probe_ohms $&ohms" > switch_op.txt
let gds = @m.xdut.xdecoder.xsel10.xmn2.msky130_fd_pr__nfet_g5v0d10v5[gds]
echo "switch decoder m.xdut.xdecoder.xsel10.xmn2.msky130_fd_pr__nfet_g5v0d10v5 $&gds rprobe_sel10_2" >> switch_op.txt
let gds = @m.xdut.xdecoder.xq10.xmnr.msky130_fd_pr__nfet_g5v0d10v5[gds]
echo "switch decoder m.xdut.xdecoder.xq10.xmnr.msky130_fd_pr__nfet_g5v0d10v5 $&gds rprobe_q10_reset" >> switch_op.txt
let gds = @m.xdut.xdecoder.xq10.xmn2.msky130_fd_pr__nfet_g5v0d10v5[gds]
echo "switch decoder m.xdut.xdecoder.xq10.xmn2.msky130_fd_pr__nfet_g5v0d10v5 $&gds rprobe_q10_out" >> switch_op.txt
let gds = @m.xdut.xdecoder.xrefb.xmn1.msky130_fd_pr__nfet_g5v0d10v5[gds]
echo "switch decoder m.xdut.xdecoder.xrefb.xmn1.msky130_fd_pr__nfet_g5v0d10v5 $&gds rprobe_refb1" >> switch_op.txt
let gds = @m.xdut.xdecoder.xrefb.xmn2.msky130_fd_pr__nfet_g5v0d10v5[gds]
echo "switch decoder m.xdut.xdecoder.xrefb.xmn2.msky130_fd_pr__nfet_g5v0d10v5 $&gds rprobe_refb2" >> switch_op.txt
let gds = @m.xdut.xdecoder.xrefoff.xmn.msky130_fd_pr__nfet_g5v0d10v5[gds]
echo "switch decoder m.xdut.xdecoder.xrefoff.xmn.msky130_fd_pr__nfet_g5v0d10v5 $&gds rprobe_refoff" >> switch_op.txt
let gds = @m.xdut.xdecoder.xinb.xmn2.msky130_fd_pr__nfet_g5v0d10v5[gds]
echo "switch decoder m.xdut.xdecoder.xinb.xmn2.msky130_fd_pr__nfet_g5v0d10v5 $&gds rprobe_inb2" >> switch_op.txt
let gds = @m.xdut.xdecoder.xin.xmn.msky130_fd_pr__nfet_g5v0d10v5[gds]
echo "switch decoder m.xdut.xdecoder.xin.xmn.msky130_fd_pr__nfet_g5v0d10v5 $&gds rprobe_in" >> switch_op.txt
let gds = @m.xdut.xdecoder.xsel01.xmn1.msky130_fd_pr__nfet_g5v0d10v5[gds]
echo "switch decoder m.xdut.xdecoder.xsel01.xmn1.msky130_fd_pr__nfet_g5v0d10v5 $&gds rprobe_sel01_1" >> switch_op.txt
let gds = @m.xdut.xdecoder.xsel01.xmn3.msky130_fd_pr__nfet_g5v0d10v5[gds]
echo "switch decoder m.xdut.xdecoder.xsel01.xmn3.msky130_fd_pr__nfet_g5v0d10v5 $&gds rprobe_sel01_3" >> switch_op.txt
let gds = @m.xdut.xdecoder.xq01.xmnr.msky130_fd_pr__nfet_g5v0d10v5[gds]
echo "switch decoder m.xdut.xdecoder.xq01.xmnr.msky130_fd_pr__nfet_g5v0d10v5 $&gds rprobe_q01_reset" >> switch_op.txt
let gds = @m.xdut.xdecoder.xq01.xmn2.msky130_fd_pr__nfet_g5v0d10v5[gds]
echo "switch decoder m.xdut.xdecoder.xq01.xmn2.msky130_fd_pr__nfet_g5v0d10v5 $&gds rprobe_q01_out" >> switch_op.txt
let gds = @m.xdut.xdecoder.xoutb.xmn2.msky130_fd_pr__nfet_g5v0d10v5[gds]
echo "switch decoder m.xdut.xdecoder.xoutb.xmn2.msky130_fd_pr__nfet_g5v0d10v5 $&gds rprobe_outb2" >> switch_op.txt
let gds = @m.xdut.xdecoder.xout.xmn.msky130_fd_pr__nfet_g5v0d10v5[gds]
echo "switch decoder m.xdut.xdecoder.xout.xmn.msky130_fd_pr__nfet_g5v0d10v5 $&gds rprobe_out" >> switch_op.txt
let gds = @m.xdut.xdecoder.xq11.xmnr.msky130_fd_pr__nfet_g5v0d10v5[gds]
echo "switch decoder m.xdut.xdecoder.xq11.xmnr.msky130_fd_pr__nfet_g5v0d10v5 $&gds rprobe_q11_reset" >> switch_op.txt
let gds = @m.xdut.xdecoder.xq11.xmn2.msky130_fd_pr__nfet_g5v0d10v5[gds]
echo "switch decoder m.xdut.xdecoder.xq11.xmn2.msky130_fd_pr__nfet_g5v0d10v5 $&gds rprobe_q11_out" >> switch_op.txt
let gds = @m.xdut.xdecoder.xpd.xmn.msky130_fd_pr__nfet_g5v0d10v5[gds]
echo "switch decoder m.xdut.xdecoder.xpd.xmn.msky130_fd_pr__nfet_g5v0d10v5 $&gds rprobe_pd" >> switch_op.txt

* S_REF CONDUCTANCE
* 1 A across the channel at 10 Hz, where INP has no other path worth counting
alter @isref[acmag] = 1
alter @vref[acmag] = 0
ac lin 1 10 10
let sref_gds = 1 / mag(v(xdut.inp) - v(vref))
alter @isref[acmag] = 0
alter @vref[acmag] = 1
echo "channel sref xdut.xswitch mf_switch VREF INP $&sref_gds rprobe_sref" >> switch_op.txt

* NOISE BY DEVICE
noise v(out) vref dec 50 10 1meg 1
setplot noise1
write noise_density.raw
.endc

.end
