* decode: decoder outputs against the truth table for every TM code

.include ../spice/matin_follower.spice

* SUPPLIES AND BIAS
vdd VDD 0 {vdd}
vbias_supply BIAS_SUPPLY 0 3.3
ibias BIAS_SUPPLY IBIAS 5u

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

.save v(vdd) v(xdut.en_ref) v(xdut.en_ref_b) v(xdut.en_in) v(xdut.en_in_b)
+ v(xdut.en_out) v(xdut.en_out_b) v(xdut.pd) v(xdut.pdb)

.control
set num_threads=1
tran 2n 11u
linearize v(vdd) v(xdut.en_ref) v(xdut.en_ref_b) v(xdut.en_in) v(xdut.en_in_b) v(xdut.en_out) v(xdut.en_out_b) v(xdut.pd) v(xdut.pdb)

* TRUTH TABLE
* Index is the code TM1 TM0 read as a number.
compose want_en_ref values 1 1 0 1
compose want_en_in values 0 0 1 0
compose want_en_out values 0 1 0 0
compose want_pd values 0 0 0 1
let want_en_ref_b = 1 - want_en_ref
let want_en_in_b = 1 - want_en_in
let want_en_out_b = 1 - want_en_out
let want_pdb = 1 - want_pd

compose codes values 0 1 0 2 3 2 0 1 3 1 0

* COUNT
* Each code is read 50 ns before the next TM edge. A value that can't be read keeps
* its preset, which fails the comparison, so a short or broken run counts as errors.
let errors = 0
let k = 0
while k < length(codes)
  let index = floor(((k + 0.95) * 1u) / 2n + 0.5)
  let code = codes[k]
  let rail = -1
  if index < length(time)
    let rail = v(vdd)[index]
  end
  foreach signal en_ref en_ref_b en_in en_in_b en_out en_out_b pd pdb
    let table = want_$signal
    let level = 1e9
    let level = v(xdut.$signal)[index]
    if abs(level - table[code] * rail) > 0.1 * rail
      let errors = errors + 1
      echo "wrong: $signal in code $&code at $&level V"
    end
  end
  let k = k + 1
end

echo "errors = $&errors"
.endc

.end
