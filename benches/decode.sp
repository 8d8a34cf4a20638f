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
* One bit at a time through 00, 1 us per code:
* 00 01 00 10 11 10 00 01 11 01 00
vtm1 TM1_SRC 0 PWL(0 0 3u 0 3.002u {vdd} 6u {vdd} 6.002u 0 8u 0 8.002u {vdd} 9u {vdd} 9.002u 0)
vtm0 TM0_SRC 0 PWL(0 0 1u 0 1.002u {vdd} 2u {vdd} 2.002u 0 4u 0 4.002u {vdd} 5u {vdd} 5.002u 0
+ 7u 0 7.002u {vdd} 10u {vdd} 10.002u 0)
rtm1 TM1_SRC TM1 1k
rtm0 TM0_SRC TM0 1k

xdut VDD 0 VREF IBIAS TM1 TM0 OUT OUT ATB matin_follower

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
tran 2n 11u
linearize v(vdd) v(tm1) v(tm0) v(xdut.en_ref) v(xdut.en_ref_b) v(xdut.en_in) v(xdut.en_in_b)
+ v(xdut.en_out) v(xdut.en_out_b) v(xdut.pd) v(xdut.pdb)
+ v(want_en_ref) v(want_en_ref_b) v(want_en_in) v(want_en_in_b)
+ v(want_en_out) v(want_en_out_b) v(want_pd) v(want_pdb)

* The TM sequence above, with each code read as TM1 TM0.
compose codes values 0 1 0 2 3 2 0 1 3 1 0

* COUNT
* Each code is read 50 ns before the next TM edge. A value that can't be read keeps
* its preset, which fails the comparison, so a short or broken run counts as errors.
* The RTL's own bit must be exactly 0 or 1, so an unknown from Icarus is an error too.
let errors = 0
let k = 0
while k < length(codes)
  let index = floor(((k + 0.95) * 1u) / 2n + 0.5)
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
.endc

.end
