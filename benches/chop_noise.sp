MATIN-FOLLOWER chopped-mode output noise estimate, each static chopper state, 20 pF

* ESTIMATE
* ngspice has no periodic noise analysis, so the chopped noise is estimated from .noise
* with the chopper held in each of its two states. The post script leaves out the
* flicker terms of the chopped devices (the pair and the mirror), which chopping moves
* to f_ch and out of the band, keeps every other term, and reports the worse state.
* A static state with CHOPEN high is not a state the circuit can rest in (the RRL's
* integrator would wind up on its own offset), so the buffer is built here from its
* cells with the clock generator's outputs driven by static sources: RUN high so the
* RRL is biased and its correction connected, and MID high so VI is held at MIR and
* the RRL's loop is open while its noise is counted.

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
.include bias_source.sp
xbias_source ibias bias_source
.csparam supply={vdd}

* BUFFER FROM ITS CELLS
* As the top level, with the decoder's mode 00 outputs from ideal sources
.subckt chop_static VDD VSS VREF IBIAS OUT SENSE ATB P1 P2 O1 O2 RUN RUNB MID
xswitch VDD VSS VREF ATB INP OUT EN_REF EN_REF_B EN_IN EN_IN_B EN_OUT EN_OUT_B mf_switch
xbias IBIAS PD PDB ICORE VSS mf_bias
xcore VDD VSS INP SENSE OUT ICORE PD PDB HEAD W WB P1 P2 O1 O2 RUN RUNB MID mf_core
eref EN_REF VSS VDD VSS 1
vref_b EN_REF_B VSS 0
vin EN_IN VSS 0
ein_b EN_IN_B VSS VDD VSS 1
vout EN_OUT VSS 0
eout_b EN_OUT_B VSS VDD VSS 1
vpd PD VSS 0
epdb PDB VSS VDD VSS 1
vw W VSS 0
ewb WB VSS VDD VSS 1
cw_inp INP VSS 20f
cw_icore ICORE VSS 15f
cw_head HEAD VSS 10f
cw_p1 P1 VSS 10f
cw_p2 P2 VSS 10f
cw_o1 O1 VSS 10f
cw_o2 O2 VSS 10f
.ends chop_static

* CHOPPER STATE 1
vp1 p1 0 {vdd}
vp2 p2 0 0
vo1 o1 0 {vdd}
vo2 o2 0 0
vrun run 0 {vdd}
vrunb runb 0 0
vmid mid 0 {vdd}

* REFERENCE
vref vref_source 0 dc 1.2 ac 1
rref vref_source vref 1k

* TEST BUS AND LOAD
vatb atb_level 0 0.95
ratb atb_level atb 1k
cload out 0 20p

xdut vdd 0 vref ibias out out atb p1 p2 o1 o2 run runb mid chop_static

* SWITCH TRANSFER PROBES
* Every conducting switch in the signal path gets a 1 Tohm resistor across its channel
* and an ac current source to read its conductance, as in the unchopped noise bench. The
* post script takes each channel's noise as 4kT gds through its probe's transfer.
.param probe_ohms=1t
rprobe_sref vref xdut.inp {probe_ohms}
isref vref xdut.inp dc 0 ac 0
rprobe_scc xdut.xcore.nx xdut.xcore.cp {probe_ohms}
iscc xdut.xcore.nx xdut.xcore.cp dc 0 ac 0

* CHOPPER SWITCHES
* CH_IN joins INP and INN (OUT here) to GP and GN, crossed in state 2. CH_OUT joins the
* pair drains DP and DN and the mirror drains DA and DB to N1 and MIR, each pair of nets
* crossed in state 2. A probe sits on every one of these paths in both states.
rprobe_inp_gp xdut.inp xdut.xcore.gp {probe_ohms}
iinp_gp xdut.inp xdut.xcore.gp dc 0 ac 0
rprobe_inn_gn out xdut.xcore.gn {probe_ohms}
iinn_gn out xdut.xcore.gn dc 0 ac 0
rprobe_inp_gn xdut.inp xdut.xcore.gn {probe_ohms}
iinp_gn xdut.inp xdut.xcore.gn dc 0 ac 0
rprobe_inn_gp out xdut.xcore.gp {probe_ohms}
iinn_gp out xdut.xcore.gp dc 0 ac 0
rprobe_dp_n1 xdut.xcore.dp xdut.xcore.n1 {probe_ohms}
idp_n1 xdut.xcore.dp xdut.xcore.n1 dc 0 ac 0
rprobe_dn_mir xdut.xcore.dn xdut.xcore.mir {probe_ohms}
idn_mir xdut.xcore.dn xdut.xcore.mir dc 0 ac 0
rprobe_da_mir xdut.xcore.da xdut.xcore.mir {probe_ohms}
ida_mir xdut.xcore.da xdut.xcore.mir dc 0 ac 0
rprobe_db_n1 xdut.xcore.db xdut.xcore.n1 {probe_ohms}
idb_n1 xdut.xcore.db xdut.xcore.n1 dc 0 ac 0
rprobe_dp_mir xdut.xcore.dp xdut.xcore.mir {probe_ohms}
idp_mir xdut.xcore.dp xdut.xcore.mir dc 0 ac 0
rprobe_dn_n1 xdut.xcore.dn xdut.xcore.n1 {probe_ohms}
idn_n1 xdut.xcore.dn xdut.xcore.n1 dc 0 ac 0
rprobe_da_n1 xdut.xcore.da xdut.xcore.n1 {probe_ohms}
ida_n1 xdut.xcore.da xdut.xcore.n1 dc 0 ac 0
rprobe_db_mir xdut.xcore.db xdut.xcore.mir {probe_ohms}
idb_mir xdut.xcore.db xdut.xcore.mir dc 0 ac 0

.control
set num_threads=1
set filetype=ascii

* CHOPPED DEVICES
* The pair and the mirror, by gate and drain nets, in mf_stage1 on the schematic and in
* mf_core once extracted
echo "chopped xdut.xcore.x1 mf_stage1 GP,GN,MIR DP,DN,DA,DB" > chopped.txt
echo "chopped xdut.xcore mf_core GP,GN,MIR DP,DN,DA,DB" >> chopped.txt

* QUIET SWITCHES
* CH_OUT's tie switches and dummies (O1, O2) and the RRL's demodulator (P1, P2), output
* (RUN) and hold (MID) switches are on with little or no current, where the kit's thermal
* term can be NaN or negative. Each carries no signal in a static state or sits in series
* with a current-source drain, so the post script leaves out those of their terms that are
* not usable numbers and keeps the rest.

* STATE 1
op
let ohms = @rprobe_sref[resistance]
echo "probe_ohms $&ohms" > switch_state1.txt
alter @vref[acmag] = 0
alter @isref[acmag] = 1
ac lin 1 10 10
let sref_gds = 1 / mag(v(xdut.inp) - v(vref))
alter @isref[acmag] = 0
echo "channel sref xdut.xswitch mf_switch VREF INP $&sref_gds rprobe_sref" >> switch_state1.txt
alter @iscc[acmag] = 1
ac lin 1 10 10
let scc_gds = 1 / mag(v(xdut.xcore.cp) - v(xdut.xcore.nx))
alter @iscc[acmag] = 0
echo "channel scc xdut.xcore mf_core NX CP $&scc_gds rprobe_scc" >> switch_state1.txt
alter @iinp_gp[acmag] = 1
ac lin 1 10 10
let gds = 1 / mag(v(xdut.inp) - v(xdut.xcore.gp))
alter @iinp_gp[acmag] = 0
echo "channel inp_gp xdut.xcore.x5 mf_chop INP GP $&gds rprobe_inp_gp" >> switch_state1.txt
echo "channel inp_gp xdut.xcore mf_core INP GP $&gds rprobe_inp_gp" >> switch_state1.txt
alter @iinn_gn[acmag] = 1
ac lin 1 10 10
let gds = 1 / mag(v(out) - v(xdut.xcore.gn))
alter @iinn_gn[acmag] = 0
echo "channel inn_gn xdut.xcore.x5 mf_chop INN GN $&gds rprobe_inn_gn" >> switch_state1.txt
echo "channel inn_gn xdut.xcore mf_core INN GN $&gds rprobe_inn_gn" >> switch_state1.txt
alter @idp_n1[acmag] = 1
ac lin 1 10 10
let gds = 1 / mag(v(xdut.xcore.dp) - v(xdut.xcore.n1))
alter @idp_n1[acmag] = 0
echo "channel dp_n1 xdut.xcore.x5 mf_chop DP N1 $&gds rprobe_dp_n1" >> switch_state1.txt
echo "channel dp_n1 xdut.xcore mf_core DP N1 $&gds rprobe_dp_n1" >> switch_state1.txt
alter @idn_mir[acmag] = 1
ac lin 1 10 10
let gds = 1 / mag(v(xdut.xcore.dn) - v(xdut.xcore.mir))
alter @idn_mir[acmag] = 0
echo "channel dn_mir xdut.xcore.x5 mf_chop DN MIR $&gds rprobe_dn_mir" >> switch_state1.txt
echo "channel dn_mir xdut.xcore mf_core DN MIR $&gds rprobe_dn_mir" >> switch_state1.txt
alter @ida_mir[acmag] = 1
ac lin 1 10 10
let gds = 1 / mag(v(xdut.xcore.da) - v(xdut.xcore.mir))
alter @ida_mir[acmag] = 0
echo "channel da_mir xdut.xcore.x5 mf_chop DA MIR $&gds rprobe_da_mir" >> switch_state1.txt
echo "channel da_mir xdut.xcore mf_core DA MIR $&gds rprobe_da_mir" >> switch_state1.txt
alter @idb_n1[acmag] = 1
ac lin 1 10 10
let gds = 1 / mag(v(xdut.xcore.db) - v(xdut.xcore.n1))
alter @idb_n1[acmag] = 0
echo "channel db_n1 xdut.xcore.x5 mf_chop DB N1 $&gds rprobe_db_n1" >> switch_state1.txt
echo "channel db_n1 xdut.xcore mf_core DB N1 $&gds rprobe_db_n1" >> switch_state1.txt
alter @vref[acmag] = 1
echo "quiet xdut.xcore.x4 mf_wake HD" >> switch_state1.txt
echo "quiet xdut.xcore mf_core X4_HD" >> switch_state1.txt
echo "quiet xdut.xcore.x5 mf_chop O1" >> switch_state1.txt
echo "quiet xdut.xcore.x5 mf_chop O2" >> switch_state1.txt
echo "quiet xdut.xcore mf_core O1" >> switch_state1.txt
echo "quiet xdut.xcore mf_core O2" >> switch_state1.txt
echo "quiet xdut.xcore.x6 mf_rrl P1" >> switch_state1.txt
echo "quiet xdut.xcore.x6 mf_rrl P2" >> switch_state1.txt
echo "quiet xdut.xcore.x6 mf_rrl RUN" >> switch_state1.txt
echo "quiet xdut.xcore.x6 mf_rrl MID" >> switch_state1.txt
echo "quiet xdut.xcore mf_core P1" >> switch_state1.txt
echo "quiet xdut.xcore mf_core P2" >> switch_state1.txt
echo "quiet xdut.xcore mf_core RUN" >> switch_state1.txt
echo "quiet xdut.xcore mf_core MID" >> switch_state1.txt
noise v(out) vref dec 50 10 1meg 1
setplot previous
write noise_state1.raw

alter vp1 dc = 0
alter vo1 dc = 0
alter vp2 dc = $&supply
alter vo2 dc = $&supply

* STATE 2
op
let ohms = @rprobe_sref[resistance]
echo "probe_ohms $&ohms" > switch_state2.txt
alter @vref[acmag] = 0
alter @isref[acmag] = 1
ac lin 1 10 10
let sref_gds = 1 / mag(v(xdut.inp) - v(vref))
alter @isref[acmag] = 0
echo "channel sref xdut.xswitch mf_switch VREF INP $&sref_gds rprobe_sref" >> switch_state2.txt
alter @iscc[acmag] = 1
ac lin 1 10 10
let scc_gds = 1 / mag(v(xdut.xcore.cp) - v(xdut.xcore.nx))
alter @iscc[acmag] = 0
echo "channel scc xdut.xcore mf_core NX CP $&scc_gds rprobe_scc" >> switch_state2.txt
alter @iinp_gn[acmag] = 1
ac lin 1 10 10
let gds = 1 / mag(v(xdut.inp) - v(xdut.xcore.gn))
alter @iinp_gn[acmag] = 0
echo "channel inp_gn xdut.xcore.x5 mf_chop INP GN $&gds rprobe_inp_gn" >> switch_state2.txt
echo "channel inp_gn xdut.xcore mf_core INP GN $&gds rprobe_inp_gn" >> switch_state2.txt
alter @iinn_gp[acmag] = 1
ac lin 1 10 10
let gds = 1 / mag(v(out) - v(xdut.xcore.gp))
alter @iinn_gp[acmag] = 0
echo "channel inn_gp xdut.xcore.x5 mf_chop INN GP $&gds rprobe_inn_gp" >> switch_state2.txt
echo "channel inn_gp xdut.xcore mf_core INN GP $&gds rprobe_inn_gp" >> switch_state2.txt
alter @idp_mir[acmag] = 1
ac lin 1 10 10
let gds = 1 / mag(v(xdut.xcore.dp) - v(xdut.xcore.mir))
alter @idp_mir[acmag] = 0
echo "channel dp_mir xdut.xcore.x5 mf_chop DP MIR $&gds rprobe_dp_mir" >> switch_state2.txt
echo "channel dp_mir xdut.xcore mf_core DP MIR $&gds rprobe_dp_mir" >> switch_state2.txt
alter @idn_n1[acmag] = 1
ac lin 1 10 10
let gds = 1 / mag(v(xdut.xcore.dn) - v(xdut.xcore.n1))
alter @idn_n1[acmag] = 0
echo "channel dn_n1 xdut.xcore.x5 mf_chop DN N1 $&gds rprobe_dn_n1" >> switch_state2.txt
echo "channel dn_n1 xdut.xcore mf_core DN N1 $&gds rprobe_dn_n1" >> switch_state2.txt
alter @ida_n1[acmag] = 1
ac lin 1 10 10
let gds = 1 / mag(v(xdut.xcore.da) - v(xdut.xcore.n1))
alter @ida_n1[acmag] = 0
echo "channel da_n1 xdut.xcore.x5 mf_chop DA N1 $&gds rprobe_da_n1" >> switch_state2.txt
echo "channel da_n1 xdut.xcore mf_core DA N1 $&gds rprobe_da_n1" >> switch_state2.txt
alter @idb_mir[acmag] = 1
ac lin 1 10 10
let gds = 1 / mag(v(xdut.xcore.db) - v(xdut.xcore.mir))
alter @idb_mir[acmag] = 0
echo "channel db_mir xdut.xcore.x5 mf_chop DB MIR $&gds rprobe_db_mir" >> switch_state2.txt
echo "channel db_mir xdut.xcore mf_core DB MIR $&gds rprobe_db_mir" >> switch_state2.txt
alter @vref[acmag] = 1
echo "quiet xdut.xcore.x4 mf_wake HD" >> switch_state2.txt
echo "quiet xdut.xcore mf_core X4_HD" >> switch_state2.txt
echo "quiet xdut.xcore.x5 mf_chop O1" >> switch_state2.txt
echo "quiet xdut.xcore.x5 mf_chop O2" >> switch_state2.txt
echo "quiet xdut.xcore mf_core O1" >> switch_state2.txt
echo "quiet xdut.xcore mf_core O2" >> switch_state2.txt
echo "quiet xdut.xcore.x6 mf_rrl P1" >> switch_state2.txt
echo "quiet xdut.xcore.x6 mf_rrl P2" >> switch_state2.txt
echo "quiet xdut.xcore.x6 mf_rrl RUN" >> switch_state2.txt
echo "quiet xdut.xcore.x6 mf_rrl MID" >> switch_state2.txt
echo "quiet xdut.xcore mf_core P1" >> switch_state2.txt
echo "quiet xdut.xcore mf_core P2" >> switch_state2.txt
echo "quiet xdut.xcore mf_core RUN" >> switch_state2.txt
echo "quiet xdut.xcore mf_core MID" >> switch_state2.txt
noise v(out) vref dec 50 10 1meg 1
setplot previous
write noise_state2.raw
.endc

.end
