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

* CHOPPER OFF
vchopen chopen 0 0
rchopclk chopclk 0 1k

xdut vdd 0 vref ibias tm1 tm0 out out atb chopen chopclk matin_follower

* SWITCH TRANSFER PROBES
* S_REF carries no current, and the kit's channel thermal term of such an
* nfet_g5v0d10v5 is NaN, negative or far too small. A 1 Tohm resistor across its
* channel makes 4kT/R of noise through the same transfer as the channel. The post
* script scales it by gds R to 4kT gds at the circuit temperature, uses that in place
* of the kit's terms, and prints the kit's S_REF figure beside its own (sref_kit_nv,
* sref_4ktg_nv at 100 kHz).
.param probe_ohms=1t
rprobe_sref vref xdut.inp {probe_ohms}

* S_REF is drawn, so its devices lose their names in the extraction. Its conductance
* is read between VREF and INP by this source in an ac run of its own, and the post
* script finds its devices in the cell netlist by those two nets.
isref vref xdut.inp dc 0 ac 0

* Cc's switch in mf_core is fully on with no current too, so it gets the same
* treatment between the labelled nets NX and CP.
rprobe_scc xdut.xcore.nx xdut.xcore.cp {probe_ohms}
iscc xdut.xcore.nx xdut.xcore.cp dc 0 ac 0

* With CHOPEN low the input chopper rests with INP on GP and SENSE on GN, through
* two more such switches in the signal path, read between the labelled nets.
rprobe_chp xdut.inp xdut.xcore.gp {probe_ohms}
ichp xdut.inp xdut.xcore.gp dc 0 ac 0
rprobe_chn out xdut.xcore.gn {probe_ohms}
ichn out xdut.xcore.gn dc 0 ac 0

.control
set num_threads=1
set filetype=ascii

* CONDUCTING SWITCHES
* The decoder's NMOS that are on carry no current either and get the same kit term,
* but their noise reaches OUT only through the switch gates, 4.6e-5 nV/rtHz at tt
* when it was counted as 4kT gds, and their names change with each extraction, so
* the post script leaves out the decoder's unusable terms (--quiet). Any other
* device that gives NaN stops it with its name.
op
let ohms = @rprobe_sref[resistance]
echo "probe_ohms $&ohms" > switch_op.txt

* S_REF CONDUCTANCE
* 1 A across the channel at 10 Hz, where INP has no other path worth counting
alter @isref[acmag] = 1
alter @vref[acmag] = 0
ac lin 1 10 10
let sref_gds = 1 / mag(v(xdut.inp) - v(vref))
alter @isref[acmag] = 0
alter @vref[acmag] = 1
echo "channel sref xdut.xswitch mf_switch VREF INP $&sref_gds rprobe_sref" >> switch_op.txt

* CC SWITCH CONDUCTANCE
* At 10 Hz Cc and the idle restore stage leave the switch as CP's only path.
alter @iscc[acmag] = 1
alter @vref[acmag] = 0
ac lin 1 10 10
let scc_gds = 1 / mag(v(xdut.xcore.cp) - v(xdut.xcore.nx))
alter @iscc[acmag] = 0
alter @vref[acmag] = 1
echo "channel scc xdut.xcore mf_core NX CP $&scc_gds rprobe_scc" >> switch_op.txt

* CH_IN CONDUCTANCES
* At 10 Hz the pair gates leave each switch as GP's and GN's only path. The switches sit
* in mf_chop on the schematic and in mf_core's own netlist on the extraction.
alter @ichp[acmag] = 1
alter @vref[acmag] = 0
ac lin 1 10 10
let chp_gds = 1 / mag(v(xdut.xcore.gp) - v(xdut.inp))
echo "channel chinp xdut.xcore.x5 mf_chop INP GP $&chp_gds rprobe_chp" >> switch_op.txt
echo "channel chinp xdut.xcore mf_core INP GP $&chp_gds rprobe_chp" >> switch_op.txt
alter @ichp[acmag] = 0
alter @ichn[acmag] = 1
ac lin 1 10 10
let chn_gds = 1 / mag(v(xdut.xcore.gn) - v(out))
echo "channel chinn xdut.xcore.x5 mf_chop INN GN $&chn_gds rprobe_chn" >> switch_op.txt
echo "channel chinn xdut.xcore mf_core INN GN $&chn_gds rprobe_chn" >> switch_op.txt
alter @ichn[acmag] = 0
alter @vref[acmag] = 1

* The headroom detector's first inverter and its gate capacitor sit fully on with no
* current in mode 00 and get the same unusable kit term. They carry no signal, so the
* post script leaves their terms out by their gate net HD. On the extraction the net
* carries its schematic path, x4_hd.
echo "quiet xdut.xcore.x4 mf_wake HD" >> switch_op.txt
echo "quiet xdut.xcore mf_core X4_HD" >> switch_op.txt

* The output chopper and its dead-time ties sit on P1 and O1, and the resting ripple-
* reduction loop's switches on P1 and MID, fully on with little or no current. The
* loop's output is open and CH_OUT is in series with the pair and mirror currents, so
* their unusable terms are left out by those gate nets too.
echo "quiet xdut.xcore.x5 mf_chop P1" >> switch_op.txt
echo "quiet xdut.xcore.x5 mf_chop O1" >> switch_op.txt
echo "quiet xdut.xcore.x6 mf_rrl P1" >> switch_op.txt
echo "quiet xdut.xcore.x6 mf_rrl MID" >> switch_op.txt
echo "quiet xdut.xcore mf_core P1" >> switch_op.txt
echo "quiet xdut.xcore mf_core O1" >> switch_op.txt
echo "quiet xdut.xcore mf_core MID" >> switch_op.txt

* NOISE BY DEVICE
noise v(out) vref dec 50 10 1meg 1
* The spectrum is the plot before the integrated noise.
setplot previous
write noise_density.raw
.endc

.end
