* decoder_block: mf_decoder alone, loaded by the gates it drives, against the modes table

* SUPPLY
vdd VDD 0 {vdd}

* TM PINS
* One bit at a time through 00, 2.5 us per code, longer than t_q at the slowest corner:
* 00 01 00 10 11 10 00 01 11 01 00
vtm1 TM1_SRC 0 PWL(0 0 7.5u 0 7.502u {vdd} 15u {vdd} 15.002u 0 20u 0 20.002u {vdd} 22.5u {vdd} 22.502u 0)
vtm0 TM0_SRC 0 PWL(0 0 2.5u 0 2.502u {vdd} 5u {vdd} 5.002u 0 10u 0 10.002u {vdd} 12.5u {vdd} 12.502u 0
+ 17.5u 0 17.502u {vdd} 25u {vdd} 25.002u 0)
rtm1 TM1_SRC TM1 1k
rtm0 TM0_SRC TM0 1k

xdut VDD 0 TM1 TM0 EN_REF EN_REF_B EN_IN EN_IN_B EN_OUT EN_OUT_B PD PDB mf_decoder

* LOADS
* The gates that each output drives: the switch bank with its channels at the 0.95 V
* signal level (S_REF's charge-cancelling dummy on EN_REF_B), M8 and the bias mirror's
* gate clamp on PD, and the VBP pull-up and the bias input switch on PDB. Each line also
* carries the top level's 10 fF estimate of its wiring.
vsignal SIGNAL 0 0.95
xload_ref SIGNAL EN_REF SIGNAL 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=10 nf=2
+ ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0
xload_ref_b SIGNAL EN_REF_B SIGNAL 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=5 nf=1
+ ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0
xload_in SIGNAL EN_IN SIGNAL 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=5 nf=1
+ ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0
xload_in_b SIGNAL EN_IN_B SIGNAL VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=10 nf=2
+ ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0
xload_out SIGNAL EN_OUT SIGNAL 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=4 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
xload_out_b SIGNAL EN_OUT_B SIGNAL VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=8 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0
xload_pd_core 0 PD 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=3 W=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
xload_pd_bias 0 PD 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xload_pdb VDD PDB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
xload_pdb_bias SIGNAL PDB SIGNAL 0 sky130_fd_pr__nfet_g5v0d10v5 L=1 W=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
cw_en_ref EN_REF 0 10f
cw_en_ref_b EN_REF_B 0 10f
cw_en_in EN_IN 0 10f
cw_en_in_b EN_IN_B 0 10f
cw_en_out EN_OUT 0 10f
cw_en_out_b EN_OUT_B 0 10f
cw_pd PD 0 10f
cw_pdb PDB 0 10f

.save v(vdd) v(tm1) v(tm0) v(en_ref) v(en_ref_b) v(en_in) v(en_in_b) v(en_out) v(en_out_b)
+ v(pd) v(pdb)

.control
set num_threads=1
tran 2n 27.5u
linearize v(vdd) v(tm1) v(tm0) v(en_ref) v(en_ref_b) v(en_in) v(en_in_b) v(en_out) v(en_out_b)
+ v(pd) v(pdb)

* MODES TABLE
* Each output's level in codes 00, 01, 10 and 11, and the sequence above as TM1 TM0.
compose want_en_ref values 1 1 0 1
compose want_en_ref_b values 0 0 1 0
compose want_en_in values 0 0 1 0
compose want_en_in_b values 1 1 0 1
compose want_en_out values 0 1 0 0
compose want_en_out_b values 1 0 1 1
compose want_pd values 0 0 0 1
compose want_pdb values 1 1 1 0
compose codes values 0 1 0 2 3 2 0 1 3 1 0

* COUNT
* Each code is read 125 ns before the next TM edge, and an output more than 10% of VDD
* away from its level is an error. A value that can't be read keeps its preset, which
* fails, so a short or broken run counts as errors.
let errors = 0
let k = 0
while k < length(codes)
  let index = floor(((k + 0.95) * 2.5u) / 2n + 0.5)
  let code = codes[k]
  let rail = -1
  let pins = -1
  if index < length(time)
    let rail = v(vdd)[index]
    let pins = 2 * (v(tm1)[index] gt rail / 2) + (v(tm0)[index] gt rail / 2)
  end
  if pins ne code
    let errors = errors + 1
    echo "wrong: TM pins read $&pins in code $&code"
  end
  foreach signal en_ref en_ref_b en_in en_in_b en_out en_out_b pd pdb
    let level = 1e9
    let level = v($signal)[index]
    let table = want_$signal
    let want = table[code]
    if abs(level - want * rail) > 0.1 * rail
      let errors = errors + 1
      echo "wrong: $signal in code $&code at $&level V, the table gives $&want"
    end
  end
  let k = k + 1
end

echo "errors = $&errors"
.endc

.end
