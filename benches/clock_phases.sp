* clock_phases: mf_clock alone, chopper phases from a 10 MHz pin clock, and its static states

.param fclk=10e6
.csparam fclk={fclk}
.csparam supply={vdd}

* SUPPLY
vdd VDD 0 {vdd}

* PINS
* CHOPCLK runs from the start with 2 ns edges through 1 kOhm, rising at 0.25/fclk and
* every period after. CHOPEN rises at 1 us, and PD rises at 3.5 us, each through 1 kOhm.
vclk CLK_SRC 0 PULSE(0 {vdd} {0.25/fclk - 1n} 2n 2n {0.5/fclk - 2n} {1/fclk})
rclk CLK_SRC CHOPCLK 1k
vchopen CHOPEN_SRC 0 PWL(0 0 1u 0 1.002u {vdd})
rchopen CHOPEN_SRC CHOPEN 1k
vpd PD_SRC 0 PWL(0 0 3.5u 0 3.502u {vdd})
rpd PD_SRC PD 1k

xdut VDD 0 CHOPCLK CHOPEN PD P1 P2 O1 O2 RUN RUNB MID mf_clock

* LOADS
* The input chopper's gates on P1 and P2, the output chopper's on O1 and O2, and the
* ripple loop's control lines.
cp1 P1 0 40f
cp2 P2 0 40f
co1 O1 0 60f
co2 O2 0 60f
crun RUN 0 10f
crunb RUNB 0 10f
cmid MID 0 10f

.control
set num_threads=1
save P1 P2 O1 O2 RUN RUNB MID i(vdd)
tran 0.05n 4.5u 0 0.1n

let half = supply / 2
let period = 1 / fclk

* DEAD TIME AND OVERLAP
* Every clock cycle that starts between 1.5 and 3.5 us, both transitions. Each window
* opens 0.2 periods before its clock edge and spans half a period.
let cycles = floor(2u / period)
let first = (floor(1.5u / period) + 0.25) * period
let dead_min = 1
let dead_max = 0
let overlap_min = 1
let k = 0
while k < cycles
  let edge = first + k * period
  let open = edge - 0.2 * period
  let close = open + 0.5 * period
  meas tran p1_fall when v(p1)=$&half fall=1 from=$&open to=$&close
  meas tran p2_rise when v(p2)=$&half rise=1 from=$&open to=$&close
  meas tran o2_rise when v(o2)=$&half rise=1 from=$&open to=$&close
  meas tran o1_fall when v(o1)=$&half fall=1 from=$&open to=$&close
  let open = close
  let close = open + 0.5 * period
  meas tran p2_fall when v(p2)=$&half fall=1 from=$&open to=$&close
  meas tran p1_rise when v(p1)=$&half rise=1 from=$&open to=$&close
  meas tran o1_rise when v(o1)=$&half rise=1 from=$&open to=$&close
  meas tran o2_fall when v(o2)=$&half fall=1 from=$&open to=$&close
  let dead_up = p2_rise - p1_fall
  let dead_down = p1_rise - p2_fall
  let overlap_up = o1_fall - o2_rise
  let overlap_down = o2_fall - o1_rise
  let dead_min = min(dead_min, min(dead_up, dead_down))
  let dead_max = max(dead_max, max(dead_up, dead_down))
  let overlap_min = min(overlap_min, min(overlap_up, overlap_down))
  let k = k + 1
end
let dead_min_ns = 1e9 * dead_min
let dead_max_ns = 1e9 * dead_max
let overlap_min_ns = 1e9 * overlap_min
echo "dead_ns = $&dead_min_ns"
echo "dead_ns = $&dead_max_ns"
echo "dead_min_ns = $&dead_min_ns"
echo "dead_max_ns = $&dead_max_ns"
echo "overlap_min_ns = $&overlap_min_ns"

* SUPPLY CURRENT
* 1 us holds a whole number of periods at 8, 10 and 12 MHz.
meas tran supply_avg avg i(vdd) from=2u to=3u
let idd_ua = -1e6 * supply_avg
echo "idd_ua = $&idd_ua"

* STATIC STATES
* Chopper state 1 with CHOPEN low (at 0.9 us) and with PD high (at 4.4 us): P1 and O1
* high, P2 and O2 low. Each output more than 10% of VDD from its level counts.
let margin = 0.1 * supply
let stage = 0
foreach moment 0.9u 4.4u
  let wrong = 0
  foreach node p1 o1 runb
    meas tran level find v($node) at=$moment
    if level < supply - margin
      let wrong = wrong + 1
    end
  end
  foreach node p2 o2 run
    meas tran level find v($node) at=$moment
    if level > margin
      let wrong = wrong + 1
    end
  end
  meas tran level find v(mid) at=$moment
  if stage = 0
    if level < supply - margin
      let wrong = wrong + 1
    end
    echo "wrong_chopen_low = $&wrong"
  else
    if level > margin
      let wrong = wrong + 1
    end
    echo "wrong_pd_high = $&wrong"
  end
  let stage = stage + 1
end
.endc

.end
