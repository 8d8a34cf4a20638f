* decoder_block: mf_decoder alone, loaded by the gates it drives, against the modes table

* SUPPLY
vdd VDD 0 {vdd}

* TM PINS
* One bit at a time through 00, 5 us per code, longer than the release, t_w and t_q in
* a row at the slowest corner, then 00 with HEAD low and 01 as HEAD returns:
* 00 01 00 10 11 10 00 01 11 01 00 00 01
vtm1 TM1_SRC 0 PWL(0 0 15u 0 15.002u {vdd} 30u {vdd} 30.002u 0 40u 0 40.002u {vdd} 45u {vdd} 45.002u 0)
vtm0 TM0_SRC 0 PWL(0 0 5u 0 5.002u {vdd} 10u {vdd} 10.002u 0 20u 0 20.002u {vdd} 25u {vdd} 25.002u 0
+ 35u 0 35.002u {vdd} 50u {vdd} 50.002u 0 60u 0 60.002u {vdd})
rtm1 TM1_SRC TM1 1k
rtm0 TM0_SRC TM0 1k

* HEADROOM FLAG
* High through 1 kOhm, as from the core's detector, and low for the twelfth code.
vhead HEAD_SRC 0 PWL(0 {vdd} 55u {vdd} 55.002u 0 60u 0 60.002u {vdd})
rhead HEAD_SRC HEAD 1k

xdut VDD 0 TM1 TM0 HEAD EN_REF EN_REF_B EN_IN EN_IN_B EN_OUT EN_OUT_B PD PDB W WB mf_decoder

* LOADS
* The gates that each output drives: the switch bank with its channels at the 0.95 V
* signal level (S_REF's charge-cancelling dummy on EN_REF_B), the wake circuit's
* pull-downs, its branch switch and the bias mirror's gate clamp on PD, the VBP and M7
* pull-ups, the tail keeper's four 0.42/20 um gates and the bias input switch on PDB, and
* for W and WB a 20/0.5 NMOS and a 10/0.5 PMOS of the core's wake switches. Each line
* also carries the top level's 10 fF estimate of its wiring.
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
xload_pd_core 0 PD 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=3 nf=1
+ ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.097 nrs=0.097 sa=0 sb=0 sd=0
xload_pd_core_p VDD PD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xload_pd_bias 0 PD 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xload_pdb VDD PDB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xload_pdb_keeper VDD PDB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=20 W=1.68 nf=1
+ ad=0.49 as=0.49 pd=3.94 ps=3.94 nrd=0.17 nrs=0.17 sa=0 sb=0 sd=0
xload_pdb_bias SIGNAL PDB SIGNAL 0 sky130_fd_pr__nfet_g5v0d10v5 L=1 W=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xload_w_n SIGNAL W SIGNAL 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=20 nf=2
+ ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0
xload_w_p SIGNAL W SIGNAL VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=10 nf=2
+ ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0
xload_wb_n SIGNAL WB SIGNAL 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=20 nf=2
+ ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0
xload_wb_p SIGNAL WB SIGNAL VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=10 nf=2
+ ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0
cw_en_ref EN_REF 0 10f
cw_en_ref_b EN_REF_B 0 10f
cw_en_in EN_IN 0 10f
cw_en_in_b EN_IN_B 0 10f
cw_en_out EN_OUT 0 10f
cw_en_out_b EN_OUT_B 0 10f
cw_pd PD 0 10f
cw_pdb PDB 0 10f
cw_w W 0 10f
cw_wb WB 0 10f

.save v(vdd) v(tm1) v(tm0) v(head) v(en_ref) v(en_ref_b) v(en_in) v(en_in_b) v(en_out) v(en_out_b)
+ v(pd) v(pdb) v(w) v(wb)

.control
set num_threads=1
tran 2n 65u
linearize v(vdd) v(tm1) v(tm0) v(head) v(en_ref) v(en_ref_b) v(en_in) v(en_in_b) v(en_out) v(en_out_b)
+ v(pd) v(pdb) v(w) v(wb)

* MODES TABLE
* Each output's level in codes 00, 01, 10 and 11, the sequence above as TM1 TM0, and
* HEAD for each code. W is open (high) in code 11 and wherever HEAD is low.
compose want_en_ref values 1 1 0 1
compose want_en_ref_b values 0 0 1 0
compose want_en_in values 0 0 1 0
compose want_en_in_b values 1 1 0 1
compose want_en_out values 0 1 0 0
compose want_en_out_b values 1 0 1 1
compose want_pd values 0 0 0 1
compose want_pdb values 1 1 1 0
compose want_w values 0 0 0 1
compose codes values 0 1 0 2 3 2 0 1 3 1 0 0 1
compose heads values 1 1 1 1 1 1 1 1 1 1 1 0 1

* COUNT
* Each code is read 250 ns before the next TM edge, and an output more than 10% of VDD
* away from its level is an error. A value that can't be read keeps its preset, which
* fails, so a short or broken run counts as errors.
let errors = 0
let k = 0
while k < length(codes)
  let index = floor(((k + 0.95) * 5u) / 2n + 0.5)
  let code = codes[k]
  let expected_head = heads[k]
  let rail = -1
  let pins = -1
  let flag = -1
  if index < length(time)
    let rail = v(vdd)[index]
    let pins = 2 * (v(tm1)[index] gt rail / 2) + (v(tm0)[index] gt rail / 2)
    let flag = v(head)[index] gt rail / 2
  end
  if pins ne code
    let errors = errors + 1
    echo "wrong: TM pins read $&pins in code $&code"
  end
  if flag ne expected_head
    let errors = errors + 1
    echo "wrong: HEAD reads $&flag in code $&code"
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
  let open = want_w[code] + (1 - expected_head) - want_w[code] * (1 - expected_head)
  let level = 1e9
  let level = v(w)[index]
  if abs(level - open * rail) > 0.1 * rail
    let errors = errors + 1
    echo "wrong: w in code $&code with HEAD $&expected_head at $&level V, W should be $&open"
  end
  let level = 1e9
  let level = v(wb)[index]
  if abs(level - (1 - open) * rail) > 0.1 * rail
    let errors = errors + 1
    echo "wrong: wb in code $&code with HEAD $&expected_head at $&level V, W should be $&open"
  end
  let k = k + 1
end

* OPERATING POINT
* The run starts from the operating point of code 00 with HEAD high, where W must
* already be closed.
let rail = v(vdd)[0]
let level = v(w)[0]
if level > 0.1 * rail
  let errors = errors + 1
  echo "wrong: W at $&level V at the operating point of code 00"
end

echo "errors = $&errors"

* TIMES
* From the pin edge (1 ns into its 2 ns ramp) to an output crossing VDD/2, on the 2 ns
* grid, within the code's own 5 us. A crossing that is never found gives 1 s.
* t_q: entries to 01, 10 and 11 (EN_OUT, EN_IN, PD) from 00 or 10 and 01.
* Release: the same outputs on leaving their code.
* t_w: from PD falling to W falling, with HEAD high.
let half = v(vdd)[0] / 2
let tq_min = 1
let tq_max = 0
foreach k 1 3 4 5 7 8
  let start = $k * 5u + 1n
  let window = (time gt start) * (time lt start + 5u)
  let code = codes[$k]
  let level = v(pd)
  if code eq 1
    let level = v(en_out)
  end
  if code eq 2
    let level = v(en_in)
  end
  let found = window * (level gt half)
  let tq = vecmin(time * found + 2 * (1 - found)) - start
  echo "entry to code $&code at slot $k: t_q $&tq s"
  let tq_min = (tq_min + tq - abs(tq_min - tq)) / 2
  let tq_max = (tq_max + tq + abs(tq_max - tq)) / 2
end
let tq_min_us = tq_min * 1e6
let tq_max_us = tq_max * 1e6
echo "tq_min_us = $&tq_min_us"
echo "tq_max_us = $&tq_max_us"

let release_min = 1
let release_max = 0
foreach k 2 4 5 6 8 9 10
  let start = $k * 5u + 1n
  let window = (time gt start) * (time lt start + 5u)
  let code = codes[$k - 1]
  let level = v(pd)
  if code eq 1
    let level = v(en_out)
  end
  if code eq 2
    let level = v(en_in)
  end
  let found = window * (level lt half)
  let release = vecmin(time * found + 2 * (1 - found)) - start
  echo "leaving code $&code at slot $k: release $&release s"
  let release_min = (release_min + release - abs(release_min - release)) / 2
  let release_max = (release_max + release + abs(release_max - release)) / 2
end
let release_min_us = release_min * 1e6
let release_max_us = release_max * 1e6
echo "release_min_us = $&release_min_us"
echo "release_max_us = $&release_max_us"

let tw_min = 1
let tw_max = 0
foreach k 5 9
  let start = $k * 5u + 1n
  let window = (time gt start) * (time lt start + 5u)
  let pd_low = window * (v(pd) lt half)
  let w_low = window * (v(w) lt half)
  let tw = vecmin(time * w_low + 2 * (1 - w_low)) - vecmin(time * pd_low + 2 * (1 - pd_low))
  let tw_min = (tw_min + tw - abs(tw_min - tw)) / 2
  let tw_max = (tw_max + tw + abs(tw_max - tw)) / 2
end
let tw_min_us = tw_min * 1e6
let tw_max_us = tw_max * 1e6
echo "tw_min_us = $&tw_min_us"
echo "tw_max_us = $&tw_max_us"

* 11 to 01: PD's release, t_w and t_q of 01 in a row
let start = 9 * 5u + 1n
let window = (time gt start) * (time lt start + 5u)
let out_high = window * (v(en_out) gt half)
let en_out_after_wake_us = (vecmin(time * out_high + 2 * (1 - out_high)) - start) * 1e6
echo "en_out_after_wake_us = $&en_out_after_wake_us"
.endc

.end
