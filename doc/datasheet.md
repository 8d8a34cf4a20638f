# MATIN-FOLLOWER datasheet

_This page is written by doc/datasheet.py from the hand-written template doc/datasheet.md.in (`make datasheet`). The corner table, the electrical characteristics and the tables of mode 11, wake-up and model figures are generated from the runs named above each of them. Edit the template, not this page._

MATIN-FOLLOWER is a low-noise unity-gain reference buffer for SKY130. It copies an on-chip reference of 0.6 to 1.3 V onto a distributed load of 5 to 50 pF, for the SAR ADC and comparator bank of a mixed-signal microcontroller. It runs from 3.15 to 3.45 V over -40 to 85 C, and every transistor is a 5 V device (g5v0d10v5). A switch bank with its own 3.3 V decoder connects the buffer to the analog test bus (ATB) for the production tester.

## Features

- Low output noise, thermal-limited at 100 kHz.
- Stable over the whole 10:1 load range with one compensation network, because the nulling resistor puts the compensation zero in the left half-plane at about three times the GBW.
- Sub-microsecond settling to 0.5 mV after a 100 mV reference step.
- A separate SENSE input, so the loop regulates at the buffer's pins while the load is spread along its wire.
- Test modes on the ATB: the output drives the bus, the input is taken from the bus, or the buffer powers down with its output high-impedance and leakage only from the supply.
- Qualified test-mode decode, so the TM pins may change in either order with up to 100 ns between them.
- A bias input that draws no current in power-down, and a reference input that draws none while VDD is off.
- No trim.

## Block diagram

```
                 IBIAS (5 uA in)
                      |
                 +---------+  ICORE 5 uA   +--------------------------------------+
                 | mf_bias |<--------------| mf_core                              |
                 +---------+               |  mf_stage1  PMOS pair, NMOS mirror   |
                    ^ PD                   |  mf_stage2  NMOS CS, PMOS load       |
  VREF --[S_REF]--+----------- INP ------->|  mf_comp    Rz + Cc, N1 to OUT       |--+-- OUT
  ATB  --[S_IN ]--+                        |  INN <------------------------ SENSE |  |
  ATB  <---------[S_OUT]--[R_ISO]---------------------------------------------------+
  TM1, TM0 --> mf_decoder --> EN_REF, EN_IN, EN_OUT, PD (and complements)
```

The amplifier is a two-stage Miller design. A PMOS pair in its own n-well, with an NMOS current-mirror load, drives an NMOS common-source stage with a PMOS current-source load. Rz (res_high_po) and Cc (cap_mim_m3_1, 8 pF as nine units) sit between the first-stage output N1 and OUT. The bias mirror takes the 5 uA bench current on IBIAS through a switch that opens in power-down, and sinks ICORE from the core, which turns it into the PMOS bias with its own diode. The tail carries 4 times ICORE and the second stage 36 times.

## Pins

| Pin | Direction | Level | Description |
|---|---|---|---|
| VDD | supply | 3.15 to 3.45 V | Analog supply |
| VSS | ground | 0 V | Ground and substrate |
| VREF | input | 0.6 to 1.3 V | Reference to be buffered, through the NMOS switch S_REF. It draws no current with VDD at 0 V |
| IBIAS | input | 5 uA into the pin | Bias current, sunk by an NMOS diode. The path is open in mode 11 |
| TM1, TM0 | input | 0 or VDD | Static test-mode pins. They have no pull-downs and must always be driven |
| OUT | output | 0.6 to 1.3 V | Buffered reference, force side |
| SENSE | input | 0.6 to 1.3 V | Feedback input, joined to OUT at the buffer's pins |
| ATB | inout | 0 to VDD | Analog test bus |
| CHOPEN, CHOPCLK | input | 0 or VDD | Chopped mode's enable and clock (Chopped mode below). Held low, the IP is the unchopped buffer of every table |

## Modes

| TM1 TM0 | Mode | S_REF | S_IN | S_OUT | Core |
|---|---|---|---|---|---|
| 00 | Normal | on | off | off | on |
| 01 | OUT drives the ATB through R_ISO | on | off | on | on |
| 10 | Input taken from the ATB | off | on | off | on |
| 11 | Power-down, OUT high-impedance | on | off | off | off |

In mode 01 the ATB reading follows OUT through R_ISO and S_OUT (10 to 20 kOhm), so a 100 pF tester load sits behind a pole far below the loop's crossover. S_REF stays on in mode 11 so that the amplifier input never floats. In power-down Cc's path is opened, N1 is pulled to VSS, the PMOS bias and M7's gate are pulled to VDD and the IBIAS path is opened, so a source that feeds IBIAS delivers no current and rises toward its own supply. It returns on wake-up within the wake-up time.

### Changing modes

- PD, EN_IN and EN_OUT assert only after their code has been present on the TM pins for t_q, and deassert only after another code has been present for the release time. t_q is 0.73 to 1.06 us and the release time 0.29 to 0.50 us over the corners (rows `qualify_min` and `qualify_max`, 0.3 to 1.5 us). A code held for less than either time does not act, so the TM pins may change in either order with up to 100 ns between them, a change between 01 and 10 may pass through 00 or 11 (row `transit_disturbance`), and a 100 ns glitch in any mode moves no decoder output (row `glitch_ignored`).
- The decoder breaks S_IN before it makes S_OUT, and S_REF before S_IN, in both directions. S_OUT closes only after the core's wake window has closed, so on leaving mode 11 for 01, EN_OUT asserts after PD's release, the wake window (1.59 to 2.28 us) and t_q, 2.9 to 4.1 us after the pin edge.
- SENSE must be joined to OUT at the buffer's own pins. Tying it at the far end of the load wire puts the wire's resistance inside the loop, which is not a supported connection. The project row `phase_margin_line` below holds the margin with the load spread along 500 ohm of line and SENSE at the pins.
- Mode changes stay inside the loop's linear range. On entry Cc's path opens before N1 is pulled down, so a floating line moves by at most 20 mV (row `sleep_droop`). On exit, during the wake window, the core holds M6's gate at its level for M7's ramping current and brings Cc's plate back to N1 with a bounded current, so a second driver that holds the line while this buffer sleeps takes at most 5 pC of either sign (row `pd_exit_charge`, first table below, where a positive charge is pushed onto the line by the buffer).
- After exit from mode 11 the output is valid once the wake-up time in the project rows has passed. With OUT left floating in mode 11 it rests where leakage puts it. From OUT at VREF or at 0 V it rises at most 20 mV above the higher of its final and starting levels with 20 pF (rows `wakeup_overshoot` and `wakeup_overshoot_01`). With only 5 pF on the line the peak is 29 to 35 mV, which this release does not meet.

### Power sequencing

VDD may ramp in 10 us or more with VREF present, and the bias may arrive up to 5 us after VDD. OUT is valid once VDD has reached its final value and the start-up time has passed (row `startup`). During a 10 us ramp OUT stays below VREF plus 100 mV (row `startup_overshoot`). Slower ramps fail that limit: with ramps of 100 us to 1 ms OUT rises more than 100 mV above VREF while VDD is below its range, and returns to VREF before VDD reaches its final value. With VDD at 0 V, VREF may be driven by another supply domain, because S_REF is an NMOS switch and the VREF pin draws no current (row `vref_unpowered`).

Mode 11 entry and exit with OUT held at 0.95 V through 1 kOhm and 20 pF on the line (pd_charge bench). From `signoff sim signoff/matin_follower.toml pd_charge --corner ss_cold,ff_hot --at plate=1.0` (build/records/pd_charge), which `make records` runs, every block extracted.

| Figure | Unit | ss_cold_plate_1.0 | ff_hot_plate_1.0 |
|---|---|---|---|
| `q_entry_pc` | pC | 0.01681 | -0.3119 |
| `entry_dip_mv` | mV | -2.129 | -4.264 |
| `q_exit_pc` | pC | 1.291 | -4.097 |
| `exit_peak_mv` | mV | 5.44 | 3.988 |
| `n1_fall_us` | us | 0.7896 | 0.8032 |
| `n1_rise_us` | us | 0.7977 | 0.86 |

Peak of OUT after TM goes from 11 to 00 with the pins 10 ns apart, each pin first, OUT floating in mode 11 with 20 pF (wakeup bench). From `signoff run signoff/matin_follower.toml` (build/signoff/matin_follower), every block extracted.

| Figure | Unit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| `wakeup_peak_tm1_first_v` | V | 1.271 | 1.964 | 0.9556 | 0.9535 |
| `wakeup_peak_tm0_first_v` | V | 1.271 | 1.964 | 0.9556 | 0.9535 |

## Load range

The loop is specified for 5 to 50 pF. Above that the second pole gm6/C_L moves toward the crossover and the margin falls, so a larger capacitor on OUT is not a remedy for a SAR's charge kicks. Phase margin at 100 and 200 pF from the stability bench. From `signoff sim signoff/matin_follower.toml load_range --corner tt,ss_cold,ss_hot,ff_hot --at cload=100p,200p` (build/records/load_range), which `make records` runs, every block extracted.

| Figure | Unit | tt_cload_100p | tt_cload_200p | ss_cold_cload_100p | ss_cold_cload_200p | ss_hot_cload_100p | ss_hot_cload_200p | ff_hot_cload_100p | ff_hot_cload_200p |
|---|---|---|---|---|---|---|---|---|---|
| `pm_deg` | deg | 55.67 | 42.07 | 63.6 | 48.87 | 59.57 | 45.6 | 50.18 | 37.55 |
| `gm_db` |  | 32.32 | 35.11 | 31.61 | 35.93 | 32.9 | 36.17 | 27.8 | 27.02 |
| `ugf_mhz` | MHz | 2.87 | 2.308 | 3.274 | 2.67 | 2.253 | 1.845 | 2.677 | 2.13 |

Recovery to 0.5 mV after a 2 pC charge kick on 20 pF (1 mA for an effective 2 ns, drawn from OUT and then pushed into it, VREF 0.95 V through 1 kOhm). The dip and the peak are OUT's extreme values. From `signoff sim signoff/matin_follower.toml kick --corner tt,ss_cold,ss_hot,ff_hot` (build/records/kick), which `make records` runs, every block extracted.

| Figure | Unit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| `kick_draw_dip_v` | V | 0.8605 | 0.8615 | 0.8597 | 0.8601 |
| `kick_draw_us` | us | 0.1737 | 0.1676 | 0.2207 | 0.1693 |
| `kick_push_peak_v` | V | 1.037 | 1.036 | 1.039 | 1.038 |
| `kick_push_us` | us | 0.1453 | 0.1293 | 0.1886 | 0.1494 |

## Electrical characteristics

Generated by doc/datasheet.py from build/signoff/matin_follower/spec/values.csv, made by `signoff run signoff/matin_follower.toml`.

Conditions are those of each row's own bench. Every bench drives VREF through 1 kOhm with 2 ns edges, takes the 5 uA bias from a separate 3.3 V node so that the supply current excludes it, and loads OUT with 20 pF unless the row names another load. The rows are held at these corners:

| Corner | Process | VDD (V) | Temperature (C) | Resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 3.3 | 27 | nominal |
| ss_cold | ss | 3.15 | -40 | high |
| ss_hot | ss | 3.15 | 85 | high |
| ff_hot | ff | 3.45 | 85 | low |

Cells in this run: mf_bias extracted with wire R and C, and mf_clock extracted with its parasitics, and mf_core extracted with its parasitics, and mf_decoder extracted with its parasitics, and mf_switch extracted with wire R and C, as the run's netlists folder shows. Every bench instantiates the whole buffer, so a figure marked "every block extracted" comes from the four extracted leaves with the top level's estimated wire loads between them. The specification asks for linearity, offset sigma, supply current and power-down current on the schematic. In this configuration they are run on the extractions like every other row.

The last column is the netlist column of values.csv, exactly as signoff wrote it. It says how signoff judged the row's netlists, which the cells line above gives block by block.

The run ended SIGNOFF OPEN.

### Specification rows

| Row | Condition | Limit | tt | Minimum | Maximum | Unit | Source | values.csv netlist |
|---|---|---|---|---|---|---|---|---|
| `function_tt` | Whole buffer in mode 00 tracks 0.6 V to 1.3 V reference steps, error at each plateau end (typical) | at most 5000 | 68.26 | 68.26 (tt) | 68.26 (tt) | uV | every block extracted | configured |
| `function` | Whole buffer in mode 00 tracks 0.6 V to 1.3 V reference steps, error at each plateau end | at most 5000 | 68.26 | 37.24 (ss_cold) | 192.6 (ff_hot) | uV | every block extracted | configured |
| `phase_margin` | Phase margin from a Tian loop-break bench, loads of 5 to 50 pF | at least 50 | 69.24 to 88.99 | 63.47 (ff_hot cload=50p) | 95.12 (ss_cold cload=5p) | deg | every block extracted | configured |
| `settling` | Settling to 0.5 mV into 20 pF after a 100 mV step through 1 kOhm with 2 ns edges, from the step midpoint, rising and falling | at most 500 | 203.3 to 204.7 | 174.9 (ff_hot vbase=0.6) | 279.4 (ss_hot vbase=1.2) | ns | every block extracted | configured |
| `noise_density` | Output noise density at 100 kHz, unity gain, 20 pF, driven through 1 kOhm, from .noise | at most 40 | 19.71 to 20.35 | 16.54 (ss_cold vbase=0.6) | 24.12 (ss_hot vbase=1.3) | nV/rtHz | every block extracted | configured |
| `linearity` | Output error for inputs from 0.6 to 1.3 V, against its value at 0.95 V | at most 1000 | 47.26 | 47.26 (tt) | 1832 (ss_cold) | uV | every block extracted (pending: not met at ss_cold and ff_hot: 1832 and 1598 uV of span against 1000 uV (47 uV at tt, 75 uV at ss_hot, CI run, every block extracted); the spans come from sweep points whose operating point fell back to ngspice's transient and did not settle (VREF 1.6 mV off its source at one ff_hot point), which since the chopper entered the core happens at most points; the dummies on N1 and MIR were one cause and were taken out, and the rest is not traced) | configured |
| `offset` | Input offset sigma over 30 fixed-seed mismatch samples | at most 2.5 | 1.285 | 1.285 (tt, sigma of 30 samples) | 1.285 (tt, sigma of 30 samples) | mV | every block extracted | configured |
| `supply_current` | Supply current in mode 00 at 3.3 V and 27 C, excluding the bench bias, at both ends of the reference range | at most 260 | 218.5 to 222.9 | 218.5 (tt temp=27 vbase=1.3 vdd=3.3) | 236.3 (ss_cold temp=27 vbase=0.6 vdd=3.3) | uA | every block extracted | configured |
| `powerdown_current` | Supply current in mode 11 at 85 C with TM driven from VDD, excluding the bench bias and including the TM pin currents | at most 1000 | 340.4 | 267.2 (ss_cold temp=85) | 427.7 (ff_hot temp=85) | nA | every block extracted | configured |
| `atb_drive` | Mode 01: ATB reading within 0.5 mV of the output after a 100 mV step, 100 pF tester load, steps at both ends of the range | at most 20 | 7.904 to 8.14 | 7.079 (ff_hot cload=5p vbase=0.6) | 9.526 (ss_hot cload=50p vbase=1.2) | us | every block extracted | configured |
| `atb_input_settling` | Mode 10: output settled to 0.5 mV after a 100 mV step driven onto the ATB | at most 20 | 0.5683 | 0.5667 (ff_hot) | 0.5886 (ss_hot) | us | every block extracted | configured |
| `atb_input_tracking` | Mode 10: output step against the ATB step, with the reference input held elsewhere | at most 1000 | 2.3 | 2.3 (tt) | 10.7 (ss_hot) | uV | every block extracted | configured |
| `high_impedance` | Mode 11: output current with the output forced from 0.6 to 1.3 V, at 85 C | at most 100 | 2.155 | 1.446 (ss_cold temp=85) | 3.372 (ff_hot temp=85) | nA | every block extracted | configured |
| `decoder` | Transistor decoder outputs against the truth table for every TM[1:0] code | at most 0 | 0 | 0 (all 4 points) | 0 (all 4 points) | count | every block extracted | configured |
| `model_agreement` | Verilog-A model 0.5 mV settling time against the transistors, fitted at the same corner | at most 15 | pending |  |  | % | pending: not measured at ss_hot and ff_hot: the model bench's open-loop fit leaves an rms log error of 0.96 against its 0.1 (CI run; 2.1 and 4.3 % at the other two corners); the loop with CH_OUT's switches, the ties and the loop's sense couplings on N1 and MIR is not yet fitted or traced |  |
| `logic_bench` | Self-checking bench of the decoder logic | at most 0 | 0 | 0 (tt) | 0 (tt) | count | decoder RTL in Icarus | configured |
| `logic_unknowns` | Unknown outputs in the reset and start-up test in Icarus | at most 0 | 0 | 0 (tt) | 0 (tt) | count | decoder RTL in Icarus | configured |
| `flow_setup_slack` | Worst setup slack of the routed decoder logic at the slow and fast corners with 5% derate | at least 0 | 4.558 | 4.558 (tt) | 4.558 (tt) | ns | routed flow view of the decode, sky130hd | configured |
| `flow_hold_slack` | Worst hold slack of the routed decoder logic at the slow and fast corners with 5% derate | at least 0 | 4.354 | 4.354 (tt) | 4.354 (tt) | ns | routed flow view of the decode, sky130hd | configured |
| `flow_violations` | Routing and DRC violations of the routed decoder logic | at most 0 | 0 | 0 (tt) | 0 (tt) | count | routed flow view of the decode, sky130hd | configured |

The offset row is the sigma of 30 fixed-seed mismatch samples at tt. The supply current row is taken at 3.3 V and 27 C with each corner's process models, and the power-down and high-impedance rows at 85 C.

### Project rows

| Row | Condition | Limit | tt | Minimum | Maximum | Unit | Source | values.csv netlist |
|---|---|---|---|---|---|---|---|---|
| `phase_margin_line` | Phase margin from a Tian probe, load spread along 500 ohm of distributed RC line, SENSE at the buffer's pins | at least 50 | 71.72 to 88.99 | 66.25 (ff_hot cload=50p) | 95.13 (ss_cold cload=5p) | deg | every block extracted | configured |
| `systematic_offset` | Output minus reference at 0.95 V with no mismatch, the systematic input offset | -0.5 to 0.5 | -0.06 | -0.158 (ff_hot) | 0.0435 (ss_hot) | mV | every block extracted | configured |
| `ibias_powerdown` | Current into IBIAS in mode 11 at 85 C, from the PMOS mirror bench source on its own 3.3 V node | at most 10 | 0.01369 | 0.009323 (ss_cold temp=85) | 0.0214 (ff_hot temp=85) | nA | every block extracted | configured |
| `vref_unpowered` | Current drawn from VREF driven to 1.3 V through 1 kOhm with VDD at 0 V, TM at 0 V and the bias source off | at most 1000 | 0.004239 | 0.002604 (ss_cold) | 0.104 (ff_hot) | nA | every block extracted | configured |
| `startup` | Mode 00, VDD ramped from 0 V in 10 us with VREF present: time from VDD at its final value to OUT within 0.5 mV of its final value, 20 pF | at most 10 | 0 | 0 (tt) | 0.6239 (ss_cold) | us | every block extracted | configured |
| `wakeup` | TM from 11 to 00 with the pins 10 ns apart, in both orders: time from the first pin edge to OUT within 0.5 mV of its final value, the worse order, 20 pF | at most 10 | 2.799 | 2.744 (ss_cold) | 3.787 (ss_hot) | us | every block extracted | configured |
| `qualify_min` | Shortest time from a TM pin edge to PD, EN_IN or EN_OUT crossing VDD/2 on entry to its code by one change of code; 11 to 01, which also waits for W, is timed apart | at least 0.3 | 0.761 | 0.733 (ss_cold) | 1.059 (ss_hot) | us | every block extracted | configured |
| `qualify_max` | Longest time from a TM pin edge to PD, EN_IN or EN_OUT crossing VDD/2 on entry to its code by one change of code; 11 to 01, which also waits for W, is timed apart | at most 1.5 | 0.763 | 0.735 (ss_cold) | 1.063 (ss_hot) | us | every block extracted | configured |
| `glitch_ignored` | Decoder outputs (EN_REF, EN_IN, EN_OUT, PD, W and their complements) that cross VDD/2 within 1.5 us of a 100 ns TM glitch, from each settled code to each other code and back, summed over the 12 glitches | at most 0 | 0 | 0 (all 4 points) | 0 (all 4 points) | outputs | every block extracted | configured |
| `transit_disturbance` | Largest move of OUT for 01 to 10 and 10 to 01 with 100 ns between the TM pins, either pin first, ATB held at the reference through 1 kOhm, VREF 0.95 V, 20 pF | at most 5 | 0.7638 to 1.056 | 0.7638 (tt start_code=1 tm1_first=1) | 1.207 (ss_cold start_code=2 tm1_first=1) | mV | every block extracted | configured |
| `wakeup_overshoot` | TM from 11 to 00, pins 100 ns apart in either order, 20 pF, ATB at 0 V through 1 kOhm, OUT held at VREF or 0 V before the wake: OUT's peak above the higher of its final and starting levels, the worse of two wakes in each run, one with Cc's top plate at VSS and one with it at its operating level | at most 20 | 2.089 to 9.198 | 1.609 (ss_cold out_start=0 tm0_delay=100n vref=1.3) | 14.68 (ss_cold out_start=1 tm0_delay=-100n vref=0.95) | mV | every block extracted | configured |
| `wakeup_overshoot_01` | TM from 11 through 01 held 1 us to 00, 20 pF, ATB parked at VDD through 1 kOhm, OUT held at VREF and Cc's top plate at its operating level before the wake: OUT's peak above the higher of its final and starting levels | at most 20 | 9.081 to 9.124 | 8.12 (ff_hot atb_high=1 out_start=1 tm0_delay=1u vref=1.3) | 14.68 (ss_cold atb_high=1 out_start=1 tm0_delay=1u vref=0.95) | mV | every block extracted | configured |
| `sleep_droop` | TM from 00 to 11, pins 100 ns apart in either order, unheld 20 pF line, ATB at 0 V through 1 kOhm: OUT's largest move either way from the first pin edge until 5 us after PD crosses VDD/2 | at most 20 | 8.289 to 8.95 | 5.677 (ss_cold tm0_delay=100n vref=1.3) | 15.33 (ff_hot tm0_delay=-100n vref=0.6) | mV | every block extracted | configured |
| `pd_exit_charge` | Magnitude of the net charge of either sign into a line held at 0.95 V through 1 kOhm with 20 pF, from the 11 to 00 edge until the line has settled, Cc's top plate at its operating level or at VSS before the exit | at most 5 | 0.3905 to 2.036 | 0.3373 (ss_hot plate=1) | 4.466 (ss_cold plate=0) | pC | every block extracted | configured |
| `startup_overshoot` | Mode 00, VDD ramped from 0 V in 10 us, 20 pF, ATB parked at 0 V: the most that OUT rises above VREF, with the bench bias there from the start or switched on 5 us into the ramp | at most 100 | 2.043 to 2.611 | 1.677 (ss_cold bias_delay=5u vref=1.3) | 51.21 (ss_cold bias_delay=5u vref=0.6) | mV | every block extracted | configured |

### Stretch rows

These rows are printed and gate nothing. The integrated noise is an estimate from .noise.

| Row | Condition | Limit | tt | Minimum | Maximum | Unit | Source | values.csv netlist |
|---|---|---|---|---|---|---|---|---|
| `noise_integrated` | Integrated output noise from 10 Hz to 1 MHz, an estimate from .noise | at most 40 | 19.88 | 16.45 (ss_cold) | 23.39 (ss_hot) | uVrms | every block extracted | configured |
| `psrr` | Supply rejection at 100 kHz | at least 40 | 67.82 | 65.79 (ss_hot) | 75.92 (ff_hot) | dB | every block extracted | configured |

## Chopped mode

The first stage can be chopped to move the flicker noise and the offset of the thick-oxide pair and mirror to the chopping frequency. CH_IN swaps the pair's gates and CH_OUT swaps its drains and the mirror's diode side, so the pair's and the mirror's offset leave the first stage as a square wave at f_ch. A ripple-reduction loop (RRL) senses that wave at N1 against MIR, demodulates it, integrates it on VI and feeds a correcting current into the pair drains ahead of CH_OUT. mf_clock makes the phases from CHOPCLK: non-overlapping phases P1 and P2 for CH_IN, CH_OUT and the RRL's demodulator, and make-before-break phases O1 and O2 that tie the pair and mirror drains to MIR during the dead time, so the pair's drain current always has a path and N1 is never joined to MIR.

| Pin | Direction | Level | Description |
|---|---|---|---|
| CHOPEN | input | 0 or VDD | Static enable of the chopped mode, always driven. Low, the first stage is not chopped and the IP behaves as in the tables above |
| CHOPCLK | input | 0 or VDD | Chopping clock, 8 to 12 MHz, running whenever CHOPEN is high |

- CHOPCLK must run whenever CHOPEN is high. A clock that stops with CHOPEN high is a misuse, because the RRL's integrator then winds up on its own offset and the next start begins far outside the ripple budget.
- While CHOPEN is low, the chopper rests in one state, the RRL's integrator is emptied (mid-scale), its output is open and its currents are off. CHOPCLK may then run or stop.
- In mode 11 the clock generator rests and the RRL keeps its correction, so a chopped wake-up starts from the last correction.
- After CHOPEN rises with the clock running, OUT carries the chopped offset as ripple until the RRL has settled (row `chop_start`).

Every chopped transient runs with a relative tolerance of 1e-4, because at the default the ripple read 1.1 to 1.8 mV with the step limit alone deciding, against 0.86 mV once converged (tt, schematic). The chopped rows are held in a configuration of their own, signoff/matin_follower_chopped.toml, at these corners:

| Corner | Process | VDD (V) | Temperature (C) | Resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 3.3 | 27 | nominal |
| ss_cold | ss | 3.15 | -40 | high |
| ss_hot | ss | 3.15 | 85 | high |
| ff_hot | ff | 3.45 | 85 | low |

From `signoff run signoff/matin_follower_chopped.toml` (build/signoff/matin_follower_chopped), with mf_bias extracted with its parasitics, and mf_clock extracted with its parasitics, and mf_core extracted with its parasitics, and mf_decoder extracted with its parasitics, and mf_switch extracted with its parasitics. The run ended SIGNOFF OPEN.

| Row | Condition | Limit | tt | Minimum | Maximum | Unit | Source | values.csv netlist |
|---|---|---|---|---|---|---|---|---|
| `chop_offset` | Chopped, CHOPEN rising at 0.3 us with the clock at 10 MHz: OUT less the 0.95 V reference over the ten whole periods from 1.3 to 2.3 us, sigma of 30 fixed-seed mismatch samples | at most 0.2 | 0.3711 | 0.3711 (tt, sigma of 30 samples) | 0.3711 (tt, sigma of 30 samples) | mV | every block extracted (pending: not met: sigma 0.37 mV over 30 seeds at tt on the extraction, CI run (0.29 mV on the schematic); not traced; a likely cause is each seed's own charge at the transitions, which the loop does not see) | configured |
| `chop_ripple` | Chopped at 10 MHz, VREF 1.2 V, 20 pF: largest peak to peak of OUT over a whole clock period, every component counted, in the 2 us before 12 us (11 us after CHOPEN rises) | at most 0.5 | 1.972 | 1.447 (ss_cold) | 3.936 (ff_hot) | mV | every block extracted (pending: not met: 1.4 to 3.9 mV peak to peak at the four corners on the extraction, CI run (0.86 mV at tt on the schematic without mismatch, 1.3 to 1.5 mV with mismatch seed 5); the ripple-reduction loop settles but nulls the demodulated area of the chopper's transitions together with the offset, which leaves an offset square at f_ch, and the extraction adds charge from the phase lines; attempts and traces in doc/notes/chopper-transitions-and-ripple.rst and doc/notes/one-sided-phase-coupling-in-ch-out.rst) | configured |
| `chop_ripple_mismatch` | The ripple row on 6 fixed-seed mismatch samples at tt, every sample | at most 0.5 | 1.392 to 2.888 | 1.392 (tt full=0 sample 6) | 2.888 (tt full=0 sample 4) | mV | every block extracted (pending: not met: 1.4 to 2.9 mV peak to peak on the six seeds at tt on the extraction, CI run, for the cause of chop_ripple) | configured |
| `chop_start` | Time from CHOPEN rising, clock running, to the start of the periods after which every period's peak to peak stays within 0.5 mV; a ripple still out of budget 11 us after CHOPEN gives no figure | at most 30 | pending |  |  | us | pending: not measured: the ripple never comes within 0.5 mV in the 11 us after CHOPEN rises, so there is no start time; it follows chop_ripple |  |
| `chop_settling` | Chopped, RRL settled: 0.5 mV settling into 20 pF after 100 mV steps from 1.2 V through 1 kOhm with 2 ns edges, from the step midpoint to OUT within 0.5 mV of its mean over the last five periods of the plateau, rising and falling | at most 500 | 3000 | 3000 (ss_cold) | 3000 (tt) | ns | every block extracted (pending: not met: OUT's ripple alone is wider than the 0.5 mV band, so the figure is the whole 3 us plateau; it follows chop_ripple) | configured |
| `chop_noise_low` | Integrated output noise from 10 Hz to 10 kHz, an estimate from .noise in each static chopper state with the chopped devices' flicker left out, the worse state | at most 3 | 2.796 | 2.449 (ss_cold) | 3.154 (ss_hot) | uVrms | every block extracted (pending: not met at ss_hot and ff_hot: 3.15 and 3.12 uVrms against 3 uVrms (2.80 at tt, 2.45 at ss_cold, CI run); the estimate keeps the loop's own flicker, led by its integrator amplifier load (ML1, ML2) and its mirror (MMA, MMB), each near 9 nV/rtHz at 1 kHz at ss_hot) | configured |
| `chop_noise_density` | Output noise density at 100 kHz, the same estimate, the worse state | at most 25 | 18.78 | 15.55 (ss_cold) | 22.57 (ss_hot) | nV/rtHz | every block extracted | configured |
| `chop_supply` | Supply current at 3.3 V and 27 C, chopped with the clock at 8 and at 12 MHz, the ends of its range, mean over the whole periods from 3 to 4 us, 2.5 us after CHOPEN rises, excluding the bench bias, at both ends of the reference range | at most 260 | 236.9 to 247.7 | 236.9 (tt fch=8meg temp=27 vbase=1.3 vdd=3.3) | 260.6 (ss_cold fch=12meg temp=27 vbase=0.6 vdd=3.3) | uA | every block extracted (pending: not met at 12 MHz on the extraction: 260.64 uA at ss, 3.3 V, 27 C and VREF 0.6 V against 260 uA (254.37 uA at 8 MHz); met on the schematic at every process, 246.11 uA at worst (matin_follower_chopped_schematic); the clock generator charges 220 fF of wiring that the phase lines pick up on their 143 um run down from mf_core's top edge; phase ports on the bottom edge beside CH_OUT gave 257.35 uA but changed first-release rows that reach their operating points only by ngspice's transient fallback (model agreement lost at ss_cold), so they were left out; four attempts in doc/notes/chopped-supply-across-the-clock-range.rst) | configured |
| `chop_wakeup` | Chopped, RRL settled: after 20 us of mode 11, TM from 11 to 00 with TM1 100 ns ahead, time from the first pin edge to OUT within 0.5 mV of its final mean with every later period's peak to peak within 0.5 mV, 20 pF | at most 10 | 12 | 12 (all 4 points) | 12 (all 4 points) | us | every block extracted (pending: not met: after the wake the ripple stays above 0.5 mV, so the figure is the whole 12 us record; it follows chop_ripple) | configured |

The specification holds the supply on the schematic. signoff simulates the extraction of every cell that has a layout, so the chopped supply row is held on the schematic in a configuration whose cells carry their schematics alone, signoff/matin_follower_chopped_schematic.toml, at 8 and 12 MHz and both ends of the reference range at each corner's process: 246.11 uA at worst (ss, VREF 0.6 V, 12 MHz), met (its CI run).

The ripple, start, settling and wake-up figures come from one transient a corner at 10 MHz and VREF 1.2 V with 20 pF: CHOPEN rises at 1 us, the reference steps by 100 mV at 12 us and back at 15 us, and the TM pins enter mode 11 at 18 us and leave it 20 us later. The ripple is the largest peak to peak of OUT over a whole clock period in the 2 us before the first step, so every component, 2 f_ch included, is counted. A start that is not within budget by the end of its 11 us window gives no figure, and the row then fails as not measured. The offset is the sigma over 30 seeds of OUT less the reference, averaged over ten whole periods 1 to 2 us after CHOPEN rises in a 2.3 us transient each. The RRL removes only the ripple, so the mean is settled long before the ripple is.

ngspice has no periodic noise analysis, and its devices are silent in a transient. The chopped noise figures are therefore an estimate from .noise in each static chopper state, with the flicker terms of the pair and the mirror left out (chopping moves them to f_ch, far above the band), the RRL's own noise kept with its integrator emptied and its output connected (MID and RUN both high, which the mode logic never gives, so the RRL's loop is open), and the worse state reported. Every conducting switch's channel noise, CH_IN and CH_OUT included, is taken as 4kT gds.

![Chopped noise estimate](img/chop_noise.png)

Output noise estimate at 1.2 V and 20 pF in the worse static chopper state, against the same state with the chopped devices' flicker kept (chop_noise bench, chopped configuration's run at tt).

![Chopped ripple](img/chop_ripple.png)

OUT after CHOPEN rises, and its last 0.5 us before the first reference step (chop_sequence bench, chopped configuration's run at tt).

## Typical curves

Every curve is drawn by `make plots` (scripts/plot_curves.py) from the runs at tt, 3.3 V and 27 C that `make characterise` leaves in build/characterise: `signoff sim signoff/matin_follower.toml BENCHES --corner tt --out build/characterise`, with every block extracted.

![Loop gain](img/loop_gain.png)

Loop gain from the Tian probe between OUT and SENSE, at 5, 20 and 50 pF (stability bench, `make characterise` at tt, every block extracted).

![Step response](img/settle.png)

100 mV reference step at 0.6 V through 1 kOhm, at 20 and 5 pF (settle bench, `make characterise` at tt, every block extracted).

![Noise spectrum](img/noise.png)

Output noise density at 0.95 V and 20 pF (noise bench, `make characterise` at tt, every block extracted, from .noise). Every conducting switch's channel noise is taken as 4kT gds moved to the output by its own transfer, because the kit's thermal term of a fully-on nfet_g5v0d10v5 is NaN or far too small.

![Output error](img/output_error.png)

Output error against its value at VREF of 0.95 V, DC sweep from 0.6 to 1.3 V (linearity bench, `make characterise` at tt, every block extracted). Below about 10 uV the steps are the DC solver's default tolerance, not the buffer. With tight tolerances the same sweep is smooth, with a span of 2.3 uV (note "Linearity at the DC solver's resolution").

![PSRR](img/psrr.png)

Supply rejection at 0.95 V and 20 pF (psrr bench, `make characterise` at tt, every block extracted).

![ATB settling](img/atb_drive.png)

Mode 01, 100 mV reference step at 1.2 V with 50 pF on OUT and 100 pF on the ATB (atb_drive bench, `make characterise` at tt, every block extracted). The lower trace is the ATB reading against OUT.

![Mode 11 entry and exit](img/mode_11.png)

Mode 11 entered at 5 us and left at 15 us, with OUT held at 0.95 V through 1 kOhm and 20 pF on the line (pd_charge bench, `make characterise` at tt, every block extracted). The lowest trace is the current from OUT into the holding source.

## Layout

![mf_core layout](img/mf_core_layout.png)

mf_core is 171 by 69 um. It is drawn by a Magic Tcl script from the PDK's device generators. The input pair is one common-centroid row of eight 60/1 um units with a dummy at each end, in its own n-well on the tail. The mirror row below it is common-centroid in 15/3 um units with dummies. M6, Rz and the N1 clamp sit beside the first stage's output so that N1 stays short, and Cc is a 3 by 3 array of 21 um MIM units on the right. The picture is drawn by `make layout-plot` from build/layout/mf_core.gds. The floorplan, the labels and the core's own results are in the document "Amplifier core layout".

![mf_bias layout](img/mf_bias_layout.png)

mf_bias is 36.3 by 14.8 um. Its mirror row is dummy M1 M2 M2 M1 dummy in 2.5/4 um halves, with the power-down clamp and the IBIAS switch above it in the same tap ring.

![mf_switch layout](img/mf_switch_layout.png)

mf_switch is 24.1 by 28.7 um. The NMOS row holds S_REF, its charge-cancelling dummy and the NMOS halves of S_IN and S_OUT, the PMOS halves sit in their own n-well on VDD, and R_ISO is three res_high_po segments in series beside them.

![mf_decoder layout](img/mf_decoder_layout.png)

mf_decoder is 620.0 by 51.0 um. Each gate, the two timers among them, is drawn once as a Magic cell, and the top cell places its 30 gates in one row under the routing tracks.

Each block is drawn by its own Magic Tcl script in layout/, which `make layout` runs into build/layout, and has its own sign-off configuration in signoff/ with DRC, LVS and one row on the block alone. The pictures are drawn by `make layout-plot` (scripts/plot_layout.py).

## Model

The Verilog-A macromodel (model/matin_follower.va) covers mode 00 with SENSE tied to OUT. It has an input offset, a pair current that saturates at separate rising and falling limits, the mirror pole, N1 with Rz and Cc to OUT (so the two poles and the left-half-plane zero come from the circuit equations), the output stage's source and sink limits, and white and flicker input noise. It leaves out modes 01, 10 and 11, the IBIAS pin, supply rejection and any dependence on VDD or temperature. A card holds for its own corner only.

OpenVAF compiles it with `make model` into build/model/matin_follower.osdi, which ngspice loads before it reads the netlist (an `osdi` line in .spiceinit, or the osdi list of [spice] in a sign-off configuration). The model bench (model/fit.py) simulates the whole buffer in mode 00 at the corner being run, with every block extracted, and fits the parameters from the open loop, the impedance at N1, a 0.6 to 1.3 V step, the operating points and .noise. It leaves a card model_card.spice in its run folder. An OSDI instance name starts with N:

```
.include model_card.spice
ndut vdd 0 vref out out matin_follower_fitted
```

The ports are VDD, VSS, VREF, OUT and SENSE. The model is held to the transistors on one figure, the 0.5 mV settling time in the settle bench's conditions (`model_agreement`). The equations, the fit and the parameter table are in the document "Verilog-A model".

Fitted parameters at each corner, as the model bench printed them. From `signoff run signoff/matin_follower.toml` (build/signoff/matin_follower).

| Figure | Unit | tt | ss_cold |
|---|---|---|---|
| `settle_error_pct` | % | 2.057 | 4.306 |
| `settle_model_ns` | ns | 199.1 | 217.3 |
| `settle_transistor_ns` | ns | 203.2 | 227.1 |
| `settle_model_rise_ns` | ns | 199.1 | 217.3 |
| `settle_model_fall_ns` | ns | 198.9 | 216.7 |
| `settle_transistor_rise_ns` | ns | 203.2 | 227.1 |
| `settle_transistor_fall_ns` | ns | 201.1 | 224.7 |
| `offset_mv` | mV | -0.04197 | 0.01982 |
| `gbw_mhz` | MHz | 3.585 | 3.915 |
| `dc_gain_db` | dB | 86.1 | 84.76 |
| `pole1_hz` | Hz | 176 | 223.6 |
| `pole2_mhz` | MHz | 19.35 | 29.24 |
| `pole3_mhz` | MHz | 82.89 | 64.45 |
| `zero_mhz` | MHz | 18.79 | 14.08 |
| `mirror_pole_mhz` | MHz | 12.46 | 13.63 |
| `unity_gain_mhz` | MHz | 3.456 | 3.859 |
| `phase_margin_deg` | deg | 80.3 | 86.64 |
| `gm1_us` | uS | 200.1 | 244.1 |
| `r1_mohm` | MOhm | 0.6082 | 0.6198 |
| `c1_pf` | pF | 1.4 | 1.409 |
| `rz_kohm` | kOhm | 1.369 | 1.468 |
| `cc_pf` | pF | 8.885 | 9.922 |
| `gm2_ms` | mS | 2.405 | 3.043 |
| `r2_kohm` | kOhm | 68.96 | 37.61 |
| `slew_rise_v_us` | V/us | 2.161 | 1.883 |
| `slew_fall_v_us` | V/us | 2.213 | 1.956 |
| `rise_current_ua` | uA | 19.57 | 18.99 |
| `fall_current_ua` | uA | 20.06 | 19.73 |
| `source_current_ua` | uA | 179.3 | 178.8 |
| `sink_current_ma` | mA | 18.58 | 15.78 |
| `n1_low_v` | V | 0.8523 | 0.964 |
| `n1_high_v` | V | 0.9419 | 0.7038 |
| `bias_current_ua` | uA | 50.96 | 42.97 |
| `noise_white_nv` | nV/rtHz | 17.09 | 13.98 |
| `noise_corner_hz` | Hz | 26376 | 33742 |
| `noise_exponent` |  | 0.89 | 0.89 |
| `noise_model_nv` | nV/rtHz | 19.94 | 16.91 |
| `noise_transistor_nv` | nV/rtHz | 19.95 | 16.8 |
| `impedance_fit_error_pct` | % | 0.7372 | 0.8041 |
| `loop_fit_error_pct` | % | 5.11 | 8.013 |
| `noise_fit_error_pct` | % | 0.1734 | 0.172 |

In these figures gbw_mhz, the poles, the zero and phase_margin_deg are the fitted model's at 20 pF, and cc_pf lumps the gate-drain capacitance of M6 and the wiring from N1 to OUT with the drawn 8.05 pF. The settle_transistor figures and noise_transistor_nv are the transistors', run by the same bench.

### SAR kick train

Model figures from `make model-records` (build/model-records), with each corner's card from the model bench. A 12-bit binary-weighted DAC of 4096 units of 1 fF draws C_k x 1.0 V from OUT in a 2 ns pulse at each bit trial, at 1 MS/s (200 ns of sampling and twelve 66.7 ns bit cycles), with a 1.0 V reference through 1 kOhm and 20 pF on OUT. The error is OUT 1 ns before the next trial against OUT before the train. The transistors (mf_core extracted) run the first three conversions of the same train as a check.

| Corner | Worst error, model, 1000 conversions | Error at the LSB decision, model | Worst error, transistors, 3 conversions |
|---|---|---|---|
| tt | +6.76 mV | 4.5 uV | +7.66 mV |
| ss_cold | +4.39 mV | 3.0 uV | +5.24 mV |
| ss_hot | +7.23 mV | 8.0 uV | +8.05 mV |
| ff_hot | +9.52 mV | 5.9 uV | +10.43 mV |

The worst error is at the MSB decision at every corner, an overshoot while the loop recovers from the dip of about 100 mV. The model reads 9 to 16 % below the transistors there, so its figures are not a bound. The error is far above a 12-bit LSB (244 uV at 1.0 V), so a SAR converter on this buffer needs a conversion timing that leaves each decision its own recovery time (see the load-range figures below). A larger capacitor on OUT is not a remedy, because the load must stay within 5 to 50 pF for the loop's phase margin.

## Decoder logic

The product's decoder is the 3.3 V static CMOS transistor decoder (mf_decoder, g5v0d10v5 devices), and every row above simulates it as transistors. Its truth table is also written in SystemVerilog, which has a self-checking bench and a reset test in Icarus. The routed flow view is a 1.8 V digital view of the same decode on the sky130hd standard cells, taken through the kit's stock OpenROAD flow to show that the logic routes with no violation and no negative slack. It is not the product's decoder. The logic rows are `logic_bench`, `logic_unknowns` and the three `flow_` rows in the specification table. The transistor decode bench takes its expected outputs from the same RTL, run in Icarus through ngspice's d_cosim, so the truth table is written once. The document "Decoder logic view" has the bench, the flow settings and the routed view (16 cells, 136.4 um2).

## What was verified

- Every specification and project row that has a figure above, at the corners that the row names, in the sign-off run named above with every block extracted.
- Mismatch. The offset row draws 30 fixed seeds at tt. Outside CI the same 30 seeds were drawn for offset and tracking at ss_cold and ff_hot, and for the phase margin at ff_hot and 50 pF (design review, Records).
- Crossings of the specification's ranges beyond the four corners: fast and hot at low supply, slow and cold at high supply, typical at both temperature ends, and the passives against the transistors. Every row that those benches hold was met (design review, Records).
- Planted faults. Three are planted in the sign-off run named above (table below). Cc built as one column of its array, in the schematic and the layout alike, must fail the phase margin row. The tail built from two of its four units, again in both, must fail the settling row, and it halves the model's fitted GBW and slew rates (document "Verilog-A model", Planted fault). EN_IN and EN_OUT swapped in the decoder RTL must fail the logic bench. A via left out of the mirror gate is planted in the configuration of mf_core alone (`signoff run signoff/mf_core.toml`), whose LVS must catch it. That run is not read by this page.
- DRC, LVS and one row on the block alone for each of mf_core, mf_bias, mf_switch and mf_decoder, each in its own configuration (`signoff run signoff/NAME.toml`). Those runs are not read by this page.

| Fault | Status | signoff's account |
|---|---|---|
| `fault_logic` | pass | caught by spec:logic_bench: 56 count (at most 0) at tt |
| `circuit_cc_one_column` | pass | caught by spec:phase_margin: 27.817 deg (at least 50) at ff_hot cload=50p; 12 values from 27.817 to 72.901, 6 outside |
| `fault_circuit_model` | pass | caught by spec:settling: 540.948 ns (at most 500) at ss_hot vbase=1.2; 8 values from 374.54 to 540.95, 2 outside |
| `fault_wake` | pass | caught by spec:wakeup_overshoot: 384.328 mV (at most 20) at tt out_start=0 tm0_delay=100n vref=1.3; 32 values from 283.24 to 384.33, 32 outside |

Not verified:

- The repair of the mode changes in mf_core (design review, DR19) is not in this release, so the rows `wakeup_overshoot`, `sleep_droop`, `pd_exit_charge` and `startup_overshoot` are measured and not met.
- Resistors and capacitors were never set apart (resistors low with capacitors high), because signoff sets them together.
- The integrated noise is an estimate from .noise. The kit's noise of a conducting switch is replaced by 4kT gds in every noise figure.
- SENSE tied at the far end of the load is printed by the stability_line bench but is not held by any row.
- Rows and figures shown as pending above were not measured.
