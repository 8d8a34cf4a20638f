* decode_skew: direct changes between modes 01 and 10 with 100 ns of TM pin skew

.include ../spice/matin_follower.spice

* SUPPLIES AND BIAS
vdd VDD 0 {vdd}
.include bias_source.sp
xbias_source IBIAS bias_source

* REFERENCE, TEST BUS AND LOAD
* The tester holds the ATB at the reference voltage, so OUT should not move.
vref REF_SRC 0 0.95
rref REF_SRC VREF 1k
vatb ATB_SRC 0 0.95
ratb ATB_SRC ATB 1k
catb ATB 0 100p
cload OUT 0 20p

* TM PINS
* 01, then a change every 20 us with the other pin 100 ns behind:
* 10 us 01 to 10 TM1 first, 30 us 10 to 01 TM1 first,
* 50 us 01 to 10 TM0 first, 70 us 10 to 01 TM0 first.
* Both pins move together at 90 us (01 to 10) and 110 us (10 to 01), which leaves
* the interlock alone to keep S_IN and S_OUT apart.
vtm1 TM1_SRC 0 PWL(0 0 10u 0 10.002u {vdd} 30u {vdd} 30.002u 0 50.1u 0 50.102u {vdd} 70.1u {vdd} 70.102u 0
+ 90u 0 90.002u {vdd} 110u {vdd} 110.002u 0)
vtm0 TM0_SRC 0 PWL(0 {vdd} 10.1u {vdd} 10.102u 0 30.1u 0 30.102u {vdd} 50u {vdd} 50.002u 0 70u 0 70.002u {vdd}
+ 90u {vdd} 90.002u 0 110u 0 110.002u {vdd})
rtm1 TM1_SRC TM1 1k
rtm0 TM0_SRC TM0 1k

* CHOPPER OFF
vchopen CHOPEN 0 0
rchopclk CHOPCLK 0 1k

xdut VDD 0 VREF IBIAS TM1 TM0 OUT OUT ATB CHOPEN CHOPCLK matin_follower

.save v(out) v(atb) v(vref) v(xdut.inp) v(xdut.xswitch.xo) v(xdut.en_ref)
+ v(xdut.en_in) v(xdut.en_in_b) v(xdut.en_out) v(xdut.en_out_b)

.control
set num_threads=1
tran 1n 130u

* SWITCH GATE DRIVE
* Drive of a transmission gate is the larger of its NMOS gate over the lower
* terminal and the higher terminal over its PMOS gate.
let in_low = (v(atb) + v(xdut.inp) - abs(v(atb) - v(xdut.inp))) / 2
let in_high = (v(atb) + v(xdut.inp) + abs(v(atb) - v(xdut.inp))) / 2
let in_n = v(xdut.en_in) - in_low
let in_p = in_high - v(xdut.en_in_b)
let drive_in = (in_n + in_p + abs(in_n - in_p)) / 2
let out_low = (v(atb) + v(xdut.xswitch.xo) - abs(v(atb) - v(xdut.xswitch.xo))) / 2
let out_high = (v(atb) + v(xdut.xswitch.xo) + abs(v(atb) - v(xdut.xswitch.xo))) / 2
let out_n = v(xdut.en_out) - out_low
let out_p = out_high - v(xdut.en_out_b)
let drive_out = (out_n + out_p + abs(out_n - out_p)) / 2
let drive_both = (drive_in + drive_out - abs(drive_in - drive_out)) / 2

* S_REF is an NMOS switch, so its drive is its gate over the lower terminal.
let ref_low = (v(vref) + v(xdut.inp) - abs(v(vref) - v(xdut.inp))) / 2
let drive_ref = v(xdut.en_ref) - ref_low

* TIME STEPS
* Sums are taken over the simulator's own steps, which are finest at the gate edges.
let final_index = length(time) - 1
let t = time[1,final_index]
let dt = t - time[0,final_index - 1]
let on_in = drive_in[1,final_index] gt 0.5
let on_out = drive_out[1,final_index] gt 0.5
let on_ref = drive_ref[1,final_index] gt 0.5
let both = drive_both[1,final_index]
let output = v(out)[1,final_index]

* EACH CHANGE
* Overlap is the time with both drives above 0.5 V, below any threshold in the kit,
* and dead time the time with neither; ref_overlap is the same for S_REF and S_IN. The
* VREF pin itself kicks when S_REF switches, so OUT is compared with its own value just
* before the change.
let complete = 0
foreach change to10_tm1_first to01_tm1_first to10_tm0_first to01_tm0_first to10_together to01_together
  let start = 10u + complete * 20u
  let stop = start + 19.9u
  if stop < time[final_index]
    let inside = (t gt start) * (t le stop)
    let ahead = (t gt start - 100n) * (t le start)
    let tail = (t gt stop - 100n) * (t le stop)
    let overlap_ns = mean(on_in * on_out * inside * dt) * length(t) * 1e9
    let dead_ns = mean((1 - on_in) * (1 - on_out) * inside * dt) * length(t) * 1e9
    let ref_overlap_ns = mean(on_in * on_ref * inside * dt) * length(t) * 1e9
    let drive_v = vecmax(both * inside - 10 * (1 - inside))
    let before = mean(output * ahead * dt) / mean(ahead * dt)
    let final = mean(output * tail * dt) / mean(tail * dt)
    let disturbance_mv = vecmax(abs(output - before) * inside) * 1e3
    let settle_us = abs(vecmax((abs(output - final) gt 0.5m) * inside * (t - start))) * 1e6
    echo "{$change}_overlap_ns = $&overlap_ns"
    echo "{$change}_both_drive_v = $&drive_v"
    echo "{$change}_dead_ns = $&dead_ns"
    echo "{$change}_ref_overlap_ns = $&ref_overlap_ns"
    echo "{$change}_disturbance_mv = $&disturbance_mv"
    echo "{$change}_settle_us = $&settle_us"
  else
    echo "decode_skew: run ended early, no figures for $change"
  end
  let complete = complete + 1
end
.endc

.end
