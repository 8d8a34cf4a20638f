* decode: transistor decoder outputs against the decoder RTL for every TM code

.include ../spice/matin_follower.spice

* SUPPLIES AND BIAS
vdd VDD 0 {vdd}
.include bias_source.sp
xbias_source IBIAS bias_source

* REFERENCE, TEST BUS AND LOAD
vref REF_SRC 0 0.95
rref REF_SRC VREF 1k
vatb ATB_SRC 0 0.95
ratb ATB_SRC ATB 1k
cload OUT 0 20p

* TM PINS
* One bit at a time through 00, 5 us per code. The longest wait is 11 to 01, where EN_OUT
* follows PD's release, t_w and t_q of 01 in a row (about 3.9 us at ss_hot):
* 00 01 00 10 11 10 00 01 11 01 00
vtm1 TM1_SRC 0 PWL(0 0 15u 0 15.002u {vdd} 30u {vdd} 30.002u 0 40u 0 40.002u {vdd} 45u {vdd} 45.002u 0)
vtm0 TM0_SRC 0 PWL(0 0 5u 0 5.002u {vdd} 10u {vdd} 10.002u 0 20u 0 20.002u {vdd} 25u {vdd} 25.002u 0
+ 35u 0 35.002u {vdd} 50u {vdd} 50.002u 0)
rtm1 TM1_SRC TM1 1k
rtm0 TM0_SRC TM0 1k

* CHOPPER OFF
vchopen CHOPEN 0 0
rchopclk CHOPCLK 0 1k

xdut VDD 0 VREF IBIAS TM1 TM0 OUT OUT ATB CHOPEN CHOPCLK matin_follower

* EXPECTED OUTPUTS
* The decoder RTL runs in Icarus beside the transistors and reads the same TM pins. It
* drives bench nodes only, through its own bridges, so nothing ideal touches the IP. Its
* ports are one vector each way, because d_cosim may reorder scalar ports.
.model tm_reader adc_bridge(in_low={0.3 * vdd} in_high={0.7 * vdd})
.model rtl_writer dac_bridge(out_low=0 out_high=1 out_undef=0.5)
.model mf_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/mf_decoder_cosim.vvp"]
atm_reader [TM1 TM0] [tm1_bit tm0_bit] tm_reader
artl [tm1_bit tm0_bit] [en_ref_bit en_ref_b_bit en_in_bit en_in_b_bit
+ en_out_bit en_out_b_bit pd_bit pdb_bit] mf_rtl
artl_writer [en_ref_bit en_ref_b_bit en_in_bit en_in_b_bit en_out_bit en_out_b_bit pd_bit pdb_bit]
+ [want_en_ref want_en_ref_b want_en_in want_en_in_b want_en_out want_en_out_b want_pd want_pdb] rtl_writer

.save v(vdd) v(tm1) v(tm0) v(xdut.en_ref) v(xdut.en_ref_b) v(xdut.en_in) v(xdut.en_in_b)
+ v(xdut.en_out) v(xdut.en_out_b) v(xdut.pd) v(xdut.pdb)
+ v(want_en_ref) v(want_en_ref_b) v(want_en_in) v(want_en_in_b)
+ v(want_en_out) v(want_en_out_b) v(want_pd) v(want_pdb)

.control
set num_threads=1
tran 2n 55u
linearize v(vdd) v(tm1) v(tm0) v(xdut.en_ref) v(xdut.en_ref_b) v(xdut.en_in) v(xdut.en_in_b)
+ v(xdut.en_out) v(xdut.en_out_b) v(xdut.pd) v(xdut.pdb)
+ v(want_en_ref) v(want_en_ref_b) v(want_en_in) v(want_en_in_b)
+ v(want_en_out) v(want_en_out_b) v(want_pd) v(want_pdb)

* The TM sequence above, with each code read as TM1 TM0.
compose codes values 0 1 0 2 3 2 0 1 3 1 0

* COUNT
* Each code is read 250 ns before the next TM edge. A value that can't be read keeps
* its preset, which fails the comparison, so a short or broken run counts as errors.
* The RTL's own bit must be exactly 0 or 1, so an unknown from Icarus is an error too.
let errors = 0
let k = 0
while k < length(codes)
  let index = floor(((k + 0.95) * 5u) / 2n + 0.5)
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
    let want = 0.5
    let level = v(xdut.$signal)[index]
    let want = v(want_$signal)[index]
    if abs(want) > 1e-6 and abs(want - 1) > 1e-6
      let errors = errors + 1
      echo "wrong: the RTL gives $signal as $&want in code $&code"
    else
      if abs(level - want * rail) > 0.1 * rail
        let errors = errors + 1
        echo "wrong: $signal in code $&code at $&level V, the RTL gives $&want"
      end
    end
  end
  let k = k + 1
end

echo "errors = $&errors"

* QUALIFICATION TIME
* From the pin edge (1 ns into its 2 ns ramp) to the qualified output crossing VDD/2, for
* each entry to 01 (EN_OUT), 10 (EN_IN) and 11 (PD) that is one change of code, read on
* the 2 ns grid. 11 to 01 also waits for W and is timed apart below. A crossing that is
* never found gives 1 s, which fails the rows.
let half = v(vdd)[0] / 2
let tq_min = 1
let tq_max = 0
foreach k 1 3 4 5 7 8
  let start = $k * 5u + 1n
  let stop = start + 5u
  let code = codes[$k]
  let level = v(xdut.pd)
  if code eq 1
    let level = v(xdut.en_out)
  end
  if code eq 2
    let level = v(xdut.en_in)
  end
  let found = (time gt start) * (time lt stop) * (level gt half)
  let tq = vecmin(time * found + 2 * (1 - found)) - start
  echo "entry to code $&code: t_q $&tq s"
  let tq_min = (tq_min + tq - abs(tq_min - tq)) / 2
  let tq_max = (tq_max + tq + abs(tq_max - tq)) / 2
end
let tq_min_us = tq_min * 1e6
let tq_max_us = tq_max * 1e6
echo "tq_min_us = $&tq_min_us"
echo "tq_max_us = $&tq_max_us"

* RELEASE OF PD
* From the pin edge to PD falling, for 11 to 10 and 11 to 01, the longer of the two.
let pd_release = 0
foreach k 5 9
  let start = $k * 5u + 1n
  let found = (time gt start) * (time lt start + 5u) * (v(xdut.pd) lt half)
  let release = vecmin(time * found + 2 * (1 - found)) - start
  let pd_release = (pd_release + release + abs(pd_release - release)) / 2
end
let pd_release_us = pd_release * 1e6
echo "pd_release_us = $&pd_release_us"

* WAKE THROUGH 01
* On 11 to 01, EN_OUT waits for PD's release, then for W to close, then for t_q of 01.
let start = 9 * 5u + 1n
let found = (time gt start) * (time lt start + 5u) * (v(xdut.en_out) gt half)
let en_out_after_wake_us = (vecmin(time * found + 2 * (1 - found)) - start) * 1e6
echo "en_out_after_wake_us = $&en_out_after_wake_us"
.endc

.end
