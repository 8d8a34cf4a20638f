* glitch: decoder outputs moved by 100 ns TM glitches from and to every code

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
* Each code in turn for 11 us, from 0, 11, 22 and 33 us: 00, 01, 10, 11. Once it has
* settled for 5 us, longer than t_q + t_w + t_q at ss_hot, the pins go to each of the
* other three codes for 100 ns and back, 2 us apart, in the order of the table below.
* Both pins move together where the two codes differ in both bits.
vtm1 TM1_SRC 0 PWL(0 0 7u 0 7.002u {vdd} 7.1u {vdd} 7.102u 0 9u 0 9.002u {vdd} 9.1u {vdd} 9.102u 0
+ 18u 0 18.002u {vdd} 18.1u {vdd} 18.102u 0 20u 0 20.002u {vdd} 20.1u {vdd} 20.102u 0
+ 22u 0 22.002u {vdd} 27u {vdd} 27.002u 0 27.1u 0 27.102u {vdd} 29u {vdd} 29.002u 0 29.1u 0 29.102u {vdd}
+ 38u {vdd} 38.002u 0 38.1u 0 38.102u {vdd} 40u {vdd} 40.002u 0 40.1u 0 40.102u {vdd})
vtm0 TM0_SRC 0 PWL(0 0 5u 0 5.002u {vdd} 5.1u {vdd} 5.102u 0 9u 0 9.002u {vdd} 9.1u {vdd} 9.102u 0
+ 11u 0 11.002u {vdd} 16u {vdd} 16.002u 0 16.1u 0 16.102u {vdd} 18u {vdd} 18.002u 0 18.1u 0 18.102u {vdd}
+ 22u {vdd} 22.002u 0 29u 0 29.002u {vdd} 29.1u {vdd} 29.102u 0 31u 0 31.002u {vdd} 31.1u {vdd} 31.102u 0
+ 33u 0 33.002u {vdd} 38u {vdd} 38.002u 0 38.1u 0 38.102u {vdd} 42u {vdd} 42.002u 0 42.1u 0 42.102u {vdd})
rtm1 TM1_SRC TM1 1k
rtm0 TM0_SRC TM0 1k

* CHOPPER OFF
vchopen CHOPEN 0 0
rchopclk CHOPCLK 0 1k

xdut VDD 0 VREF IBIAS TM1 TM0 OUT OUT ATB CHOPEN CHOPCLK matin_follower

.save v(vdd) v(tm1) v(tm0) v(xdut.en_ref) v(xdut.en_ref_b) v(xdut.en_in) v(xdut.en_in_b)
+ v(xdut.en_out) v(xdut.en_out_b) v(xdut.pd) v(xdut.pdb) v(xdut.w) v(xdut.wb)

.control
set num_threads=1
tran 2n 44u
linearize v(vdd) v(tm1) v(tm0) v(xdut.en_ref) v(xdut.en_ref_b) v(xdut.en_in) v(xdut.en_in_b)
+ v(xdut.en_out) v(xdut.en_out_b) v(xdut.pd) v(xdut.pdb) v(xdut.w) v(xdut.wb)

* GLITCHES
* Start time, the code before and the code of each glitch, as TM1 TM0.
compose starts values 5u 7u 9u 16u 18u 20u 27u 29u 31u 38u 40u 42u
compose settled values 0 0 0 1 1 1 2 2 2 3 3 3
compose glitches values 1 2 3 0 2 3 0 1 3 0 1 2

* COUNT
* An output moves when it is on both sides of VDD/2 between the glitch's first edge and
* 1.5 us later. Every output counts as moved until its window has been read, and so
* does every output of a glitch whose pins do not read the intended codes before and
* during it, so a short or broken run can't give zero.
let half = v(vdd)[0] / 2
let moves = 0
let k = 0
while k < length(starts)
  let start = starts[k]
  let before = floor((start - 10n) / 2n + 0.5)
  let during = floor((start + 50n) / 2n + 0.5)
  let window = (time ge start) * (time le start + 1.5u)
  let read = 0
  let pins_before = -1
  let pins_during = -1
  if start + 1.5u le time[length(time) - 1]
    let read = 1
    let pins_before = 2 * (v(tm1)[before] gt half) + (v(tm0)[before] gt half)
    let pins_during = 2 * (v(tm1)[during] gt half) + (v(tm0)[during] gt half)
  end
  let code = settled[k]
  let glitch = glitches[k]
  if read eq 0 or pins_before ne code or pins_during ne glitch
    let moves = moves + 10
    echo "wrong: glitch $&k from $&code to $&glitch not read (pins $&pins_before then $&pins_during)"
  else
    foreach signal en_ref en_ref_b en_in en_in_b en_out en_out_b pd pdb w wb
      let moved = 1
      let above = window * (v(xdut.$signal) gt half)
      let below = window * (v(xdut.$signal) le half)
      if mean(window) gt 0 and mean(above + below) eq mean(window)
        let moved = (vecmax(above) gt 0) * (vecmax(below) gt 0)
      end
      if moved ne 0
        let moves = moves + 1
        echo "moved: $signal for the glitch from $&code to $&glitch at $&start s"
      end
    end
  end
  let k = k + 1
end

echo "moves = $&moves"
.endc

.end
