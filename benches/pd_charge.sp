MATIN-FOLLOWER charge into OUT on entry to and exit from mode 11, OUT held at 0.95 V

.include ../spice/matin_follower.spice

.param plate=1 ; Cc's top plate at the exit, 1 at its operating level, 0 at VSS

* STARTING STATE
* Every run starts in mode 11 with Cc's top plate at VSS, since ngspice cannot make an
* .ic depend on a parameter. With plate=1 the buffer wakes at 0.1 us and settles in
* mode 00 before the entry at 5 us. The .ic reaches the extracted plate only because
* the run does not use uic.
.ic v(xdut.xcore.cp)=0

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
.include bias_source.sp
xbias_source ibias bias_source

* TM PINS
* Both pins rise at 5 us (00 to 11) and fall at 15 us (11 to 00). With plate=0 they
* stay high until 15 us.
vtm tm_source 0 pwl(0 {vdd} 0.1u {vdd} 0.102u {(1-plate)*vdd} 5u {(1-plate)*vdd} 5.002u {vdd}
+ 15u {vdd} 15.002u 0)
rtm1 tm_source tm1 1k
rtm0 tm_source tm0 1k

* REFERENCE
vref vref_source 0 dc 0.95
rref vref_source vref 1k

* TEST BUS
vatb atb_level 0 0.95
ratb atb_level atb 1k

* HELD OUTPUT
* Another driver holds the line at 0.95 V through 1 kOhm while the buffer is off.
* The 20 pF of line load stays on OUT.
vhold hold 0 dc 0.95
rhold hold out 1k
cload out 0 20p

* CHOPPER OFF
vchopen chopen 0 0
rchopclk chopclk 0 1k

xdut vdd 0 vref ibias tm1 tm0 out out atb chopen chopclk matin_follower

.control
set num_threads=1
save v(out) i(vhold) v(xdut.xcore.n1) v(xdut.xcore.cp) v(tm_source)
tran 2n 25u
set wr_singlescale
set wr_vecnames
wrdata pd_charge.txt v(out) i(vhold) v(xdut.xcore.n1)

* RESTING LEVELS
* The buffer's offset against the holding source draws a steady current in mode 00,
* so each change is counted against the current and level where it ends up.
meas tran rest_off avg i(vhold) from=14u to=15u
meas tran rest_on avg i(vhold) from=24u to=25u
meas tran level_off avg v(out) from=14u to=15u
meas tran level_on avg v(out) from=24u to=25u
meas tran plate_v avg v(xdut.xcore.cp) from=14.5u to=15u

* CHARGE FROM THE BUFFER INTO THE LINE
* i(vhold) is positive when current leaves OUT for the holding source, so a positive
* charge is one that the buffer pushes onto the line.
let entry_window = (time ge 5u) * (time lt 15u)
let exit_window = time ge 15u
let exit_charge = integ((i(vhold) - rest_on) * exit_window)
let q_exit_pc = exit_charge[length(time) - 1] * 1e12
echo "q_exit_pc = $&q_exit_pc"

* The row takes the magnitude of the net exit charge, integrated from the exit edge
* to the end of the run 10 us later, when the line has long settled.
let exit_charge_pc = abs(q_exit_pc)
echo "exit_charge_pc = $&exit_charge_pc"

* PEAK DEVIATION
* Signed, against the level that OUT settles to after each change.
let exit_deviation = (v(out) - level_on) * exit_window
let exit_peak_mv = vecmax(exit_deviation) * 1e3
let exit_dip_mv = vecmin(exit_deviation) * 1e3
echo "exit_peak_mv = $&exit_peak_mv"
echo "exit_dip_mv = $&exit_dip_mv"

* N1 CLAMP
meas tran n1_on avg v(xdut.xcore.n1) from=24u to=25u
meas tran n1_back when v(xdut.xcore.n1)='0.9*n1_on' rise=1 from=15u to=25u
let n1_rise_us = (n1_back - 15u) * 1e6
echo "n1_rise_us = $&n1_rise_us"

* ENTRY
* Only a run with plate=1 enters mode 11 from mode 00, with the pins low at 1 us.
meas tran pins_early find v(tm_source) at=1u
if pins_early lt 1
  let entry_charge = integ((i(vhold) - rest_off) * entry_window)
  let q_entry_pc = entry_charge[length(time) - 1] * 1e12
  echo "q_entry_pc = $&q_entry_pc"
  let entry_deviation = (v(out) - level_off) * entry_window
  let entry_peak_mv = vecmax(entry_deviation) * 1e3
  let entry_dip_mv = vecmin(entry_deviation) * 1e3
  echo "entry_peak_mv = $&entry_peak_mv"
  echo "entry_dip_mv = $&entry_dip_mv"
  meas tran n1_low when v(xdut.xcore.n1)=0.1 fall=1 from=5u to=15u
  let n1_fall_us = (n1_low - 5u) * 1e6
  echo "n1_fall_us = $&n1_fall_us"
end
.endc

.end
