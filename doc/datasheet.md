# MATIN-FOLLOWER datasheet

_This page is written by doc/datasheet.py from the hand-written template doc/datasheet.md.in (`make datasheet`). The corner table, the electrical characteristics and the tables of mode 11, wake-up and model figures are generated from the runs named above each of them. Edit the template, not this page._

MATIN-FOLLOWER is a low-noise unity-gain reference buffer for SKY130. It copies an on-chip reference of 0.6 to 1.3 V onto a distributed load of 5 to 50 pF, for the SAR ADC and comparator bank of a mixed-signal microcontroller. It runs from 3.15 to 3.45 V over -40 to 85 C, and every transistor is a 5 V device (g5v0d10v5). A transmission-gate bank with its own 3.3 V decoder connects the buffer to the analog test bus (ATB) for the production tester.

## Features

- Low output noise, thermal-limited at 100 kHz.
- Stable over the whole 10:1 load range with one compensation network, because the nulling resistor puts the compensation zero in the left half-plane at about three times the GBW.
- Sub-microsecond settling to 0.5 mV after a 100 mV reference step.
- A separate SENSE input, so the loop regulates at the buffer's pins while the load is spread along its wire.
- Test modes on the ATB: the output drives the bus, the input is taken from the bus, or the buffer powers down with its output high-impedance and leakage only from the supply.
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

The amplifier is a two-stage Miller design. A PMOS pair in its own n-well, with an NMOS current-mirror load, drives an NMOS common-source stage with a PMOS current-source load. Rz (res_high_po) and Cc (cap_mim_m3_1, 8 pF as nine units) sit between the first-stage output N1 and OUT. The bias mirror takes the 5 uA bench current on IBIAS and sinks ICORE from the core, which turns it into the PMOS bias with its own diode. The tail carries 4 times ICORE and the second stage 36 times.

## Pins

| Pin | Direction | Level | Description |
|---|---|---|---|
| VDD | supply | 3.15 to 3.45 V | Analog supply |
| VSS | ground | 0 V | Ground and substrate |
| VREF | input | 0.6 to 1.3 V | Reference to be buffered |
| IBIAS | input | 5 uA into the pin | Bias current, sunk by an NMOS diode |
| TM1, TM0 | input | 0 or VDD | Static test-mode pins. They have no pull-downs and must always be driven |
| OUT | output | 0.6 to 1.3 V | Buffered reference, force side |
| SENSE | input | 0.6 to 1.3 V | Feedback input, joined to OUT at the buffer's pins |
| ATB | inout | 0 to VDD | Analog test bus |

## Modes

| TM1 TM0 | Mode | S_REF | S_IN | S_OUT | Core |
|---|---|---|---|---|---|
| 00 | Normal | on | off | off | on |
| 01 | OUT drives the ATB through R_ISO | on | off | on | on |
| 10 | Input taken from the ATB | off | on | off | on |
| 11 | Power-down, OUT high-impedance | on | off | off | off |

In mode 01 the ATB reading follows OUT through R_ISO and S_OUT (10 to 20 kOhm), so a 100 pF tester load sits behind a pole far below the loop's crossover. S_REF stays on in mode 11 so that the amplifier input never floats. In power-down N1 is pulled to VSS, the PMOS bias is pulled to VDD and IBIAS is shunted to VSS, so the bench current never flows from VDD.

### Changing modes

- TM is changed one bit at a time, through 00. The decoder breaks S_IN before it makes S_OUT, and S_REF before S_IN, in both directions. A direct change between 01 and 10 passes through 11 for the pin skew, and the power-down pulse then moves OUT by up to about 140 mV for about half a microsecond (design review, DR8).
- SENSE must be joined to OUT at the buffer's own pins. Tying it at the far end of the load wire puts the wire's resistance inside the loop, which is not a supported connection. The project row `phase_margin_line` below holds the margin with the load spread along 500 ohm of line and SENSE at the pins.
- Entering mode 11 pulls N1 to VSS, and Cc carries part of that step onto OUT. On exit M7 sources current into the line until N1 has recovered. A second driver that holds the reference line while this buffer sleeps must absorb that charge (first table below, where a positive charge is pushed onto the line by the buffer).
- After exit from mode 11 the output is valid once the wake-up time in the project rows has passed. With OUT left floating in mode 11 it rests where leakage puts it, and at some corners it first rises well above its final value of 0.95 V on wake-up before it settles (second table below).

Mode 11 entry and exit with OUT held at 0.95 V through 1 kOhm and 20 pF on the line (pd_charge bench). From `signoff sim signoff/matin_follower.toml pd_charge --corner ss_cold,ff_hot` (build/records/pd_charge), which `make records` runs, extracted core.

| Figure | Unit | ss_cold | ff_hot |
|---|---|---|---|
| `q_entry_pc` | pC | -9.549 | -7.005 |
| `entry_dip_mv` | mV | -44.96 | -42.33 |
| `q_exit_pc` | pC | 91.73 | 57.98 |
| `exit_peak_mv` | mV | 204.5 | 198 |
| `n1_fall_us` | us | 0.3009 | 0.287 |
| `n1_rise_us` | us | 0.5762 | 0.424 |

Peak of OUT after TM goes from 11 to 00 with the pins 10 ns apart, each pin first, OUT floating in mode 11 with 20 pF (wakeup bench). From `signoff run signoff/matin_follower.toml` (build/signoff/matin_follower), extracted core.

| Figure | Unit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| `wakeup_peak_tm1_first_v` | V | 2.137 | 2.923 | 0.9501 | 0.9499 |
| `wakeup_peak_tm0_first_v` | V | 2.139 | 2.928 | 0.9501 | 0.9499 |

## Electrical characteristics

Generated by doc/datasheet.py from build/signoff/matin_follower/spec/values.csv, made by `signoff run signoff/matin_follower.toml`.

Conditions are those of each row's own bench. Every bench drives VREF through 1 kOhm with 2 ns edges, takes the 5 uA bias from a separate 3.3 V node so that the supply current excludes it, and loads OUT with 20 pF unless the row names another load. The rows are held at these corners:

| Corner | Process | VDD (V) | Temperature (C) | Resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 3.3 | 27 | nominal |
| ss_cold | ss | 3.15 | -40 | high |
| ss_hot | ss | 3.15 | 85 | high |
| ff_hot | ff | 3.45 | 85 | low |

Cells in this run: mf_core extracted with wire R and C, and mf_bias, mf_decoder and mf_switch from their schematics, as the run's netlists folder shows. Every bench instantiates the whole buffer, so a figure marked "extracted core" comes from the extracted mf_core with mf_bias, mf_switch and mf_decoder as schematics with their estimated wire loads. The specification asks for linearity, offset sigma, supply current and power-down current on the schematic. In this configuration they are run with the extracted core like every other row.

The last column is the netlist column of values.csv, exactly as signoff wrote it. In a run with mf_core extracted and the other cells from their schematics, signoff writes "schematic" on every line, so that column does not tell the extracted core apart.

The run ended SIGNOFF PASS.

### Specification rows

| Row | Condition | Limit | tt | Minimum | Maximum | Unit | Source | values.csv netlist |
|---|---|---|---|---|---|---|---|---|
| `function_tt` | Whole buffer in mode 00 tracks 0.6 V to 1.3 V reference steps, error at each plateau end (typical) | at most 5000 | 52.68 | 52.68 (tt) | 52.68 (tt) | uV | extracted core | schematic |
| `function` | Whole buffer in mode 00 tracks 0.6 V to 1.3 V reference steps, error at each plateau end | at most 5000 | 52.68 | 47.26 (ss_cold) | 172.9 (ff_hot) | uV | extracted core | schematic |
| `phase_margin` | Phase margin from a Tian loop-break bench, loads of 5 to 50 pF | at least 50 | 73.39 to 93.23 | 67.08 (ff_hot cload=50p) | 99.93 (ss_cold cload=5p) | deg | extracted core | schematic |
| `settling` | Settling to 0.5 mV into 20 pF after a 100 mV step through 1 kOhm with 2 ns edges, from the step midpoint, rising and falling | at most 500 | 226.9 to 230.6 | 200.6 (ff_hot vbase=0.6) | 313.3 (ss_hot vbase=1.2) | ns | extracted core | schematic |
| `noise_density` | Output noise density at 100 kHz, unity gain, 20 pF, driven through 1 kOhm, from .noise | at most 40 | 18.92 to 19.16 | 15.87 (ss_cold vbase=0.6) | 22.2 (ss_hot vbase=1.3) | nV/rtHz | extracted core | schematic |
| `linearity` | Output error for inputs from 0.6 to 1.3 V, against its value at 0.95 V | at most 1000 | 11.8 | 11.8 (tt) | 31.83 (ss_hot) | uV | extracted core | schematic |
| `offset` | Input offset sigma over 30 fixed-seed mismatch samples | at most 2.5 | 1.65 | 1.65 (tt, sigma of 30 samples) | 1.65 (tt, sigma of 30 samples) | mV | extracted core | schematic |
| `supply_current` | Supply current in mode 00 at 3.3 V and 27 C, excluding the bench bias, at both ends of the reference range | at most 260 | 208.5 to 212.8 | 208.5 (tt temp=27 vbase=1.3 vdd=3.3) | 225.7 (ss_cold temp=27 vbase=0.6 vdd=3.3) | uA | extracted core | schematic |
| `powerdown_current` | Supply current in mode 11 at 85 C with TM driven from VDD, excluding the bench bias and including the TM pin currents | at most 1000 | 0.9644 | 0.4969 (ss_cold temp=85) | 2.173 (ff_hot temp=85) | nA | extracted core | schematic |
| `atb_drive` | Mode 01: ATB reading within 0.5 mV of the output after a 100 mV step, 100 pF tester load, steps at both ends of the range | at most 20 | 7.517 to 7.69 | 6.752 (ff_hot cload=5p vbase=0.6) | 9.15 (ss_hot cload=50p vbase=1.2) | us | extracted core | schematic |
| `atb_input_settling` | Mode 10: output settled to 0.5 mV after a 100 mV step driven onto the ATB | at most 20 | 0.5851 | 0.5827 (ff_hot) | 0.6141 (ss_hot) | us | extracted core | schematic |
| `atb_input_tracking` | Mode 10: output step against the ATB step, with the reference input held elsewhere | at most 1000 | 0.7 | 0.7 (tt) | 6.9 (ss_hot) | uV | extracted core | schematic |
| `high_impedance` | Mode 11: output current with the output forced from 0.6 to 1.3 V, at 85 C | at most 100 | 1.388 | 0.8365 (ss_cold temp=85) | 2.303 (ff_hot temp=85) | nA | extracted core | schematic |
| `decoder` | Transistor decoder outputs against the truth table for every TM[1:0] code | at most 0 | 0 | 0 (all 4 points) | 0 (all 4 points) | count | extracted core | schematic |
| `model_agreement` | Verilog-A model 0.5 mV settling time against the transistors, fitted at the same corner | at most 15 | 1.898 | 1.044 (ss_hot) | 2.371 (ff_hot) | % | Verilog-A model, against the extracted core | schematic |
| `logic_bench` | Self-checking bench of the decoder logic | at most 0 | 0 | 0 (tt) | 0 (tt) | count | decoder RTL in Icarus | configured |
| `logic_unknowns` | Unknown outputs in the reset and start-up test in Icarus | at most 0 | 0 | 0 (tt) | 0 (tt) | count | decoder RTL in Icarus | configured |
| `flow_setup_slack` | Worst setup slack of the routed decoder logic at the slow and fast corners with 5% derate | at least 0 | 4.558 | 4.558 (tt) | 4.558 (tt) | ns | routed flow view of the decode, sky130hd | configured |
| `flow_hold_slack` | Worst hold slack of the routed decoder logic at the slow and fast corners with 5% derate | at least 0 | 4.354 | 4.354 (tt) | 4.354 (tt) | ns | routed flow view of the decode, sky130hd | configured |
| `flow_violations` | Routing and DRC violations of the routed decoder logic | at most 0 | 0 | 0 (tt) | 0 (tt) | count | routed flow view of the decode, sky130hd | configured |

The offset row is the sigma of 30 fixed-seed mismatch samples at tt. The supply current row is taken at 3.3 V and 27 C with each corner's process models, and the power-down and high-impedance rows at 85 C.

### Project rows

| Row | Condition | Limit | tt | Minimum | Maximum | Unit | Source | values.csv netlist |
|---|---|---|---|---|---|---|---|---|
| `phase_margin_line` | Phase margin from a Tian probe, load spread along 500 ohm of distributed RC line, SENSE at the buffer's pins | at least 50 | 75.74 to 93.23 | 69.76 (ff_hot cload=50p) | 99.92 (ss_cold cload=5p) | deg | extracted core | schematic |
| `systematic_offset` | Output minus reference at 0.95 V with no mismatch, the systematic input offset | -0.5 to 0.5 | -0.0504 | -0.1477 (ff_hot) | 0.0504 (ss_hot) | mV | extracted core | schematic |
| `startup` | Mode 00, VDD ramped from 0 V in 10 us with VREF present: time from VDD at its final value to OUT within 0.5 mV of its final value, 20 pF | at most 10 | 0 | 0 (all 4 points) | 0 (all 4 points) | us | extracted core | schematic |
| `wakeup` | TM from 11 to 00 with the pins 10 ns apart, in both orders: time from the first pin edge to OUT within 0.5 mV of its final value, the worse order, 20 pF | at most 10 | 0.9516 | 0.4268 (ff_hot) | 1.43 (ss_cold) | us | extracted core | schematic |

### Stretch rows

These rows are printed and gate nothing. The integrated noise is an estimate from .noise.

| Row | Condition | Limit | tt | Minimum | Maximum | Unit | Source | values.csv netlist |
|---|---|---|---|---|---|---|---|---|
| `noise_integrated` | Integrated output noise from 10 Hz to 1 MHz, an estimate from .noise | at most 40 | 18.74 | 15.65 (ss_cold) | 21.76 (ss_hot) | uVrms | extracted core | schematic |
| `psrr` | Supply rejection at 100 kHz | at least 40 | 82.07 | 71.12 (ss_hot) | 82.07 (tt) | dB | extracted core | schematic |

## Typical curves

Every curve is drawn by `make plots` (scripts/plot_curves.py) from the runs at tt, 3.3 V and 27 C that `make characterise` leaves in build/characterise: `signoff sim signoff/matin_follower.toml BENCHES --corner tt --out build/characterise`, with mf_core extracted and the other cells from their schematics.

![Loop gain](img/loop_gain.png)

Loop gain from the Tian probe between OUT and SENSE, at 5, 20 and 50 pF (stability bench, `make characterise` at tt, extracted core).

![Step response](img/settle.png)

100 mV reference step at 0.6 V through 1 kOhm, at 20 and 5 pF (settle bench, `make characterise` at tt, extracted core).

![Noise spectrum](img/noise.png)

Output noise density at 0.95 V and 20 pF (noise bench, `make characterise` at tt, extracted core, from .noise). Every conducting switch's channel noise is taken as 4kT gds moved to the output by its own transfer, because the kit's thermal term of a fully-on nfet_g5v0d10v5 is NaN or far too small.

![Output error](img/output_error.png)

Output error against its value at VREF of 0.95 V, DC sweep from 0.6 to 1.3 V (linearity bench, `make characterise` at tt, extracted core). Below about 10 uV the steps are the DC solver's default tolerance, not the buffer. With tight tolerances the same sweep is smooth, with a span of 2.3 uV (note "Linearity at the DC solver's resolution").

![PSRR](img/psrr.png)

Supply rejection at 0.95 V and 20 pF (psrr bench, `make characterise` at tt, extracted core).

![ATB settling](img/atb_drive.png)

Mode 01, 100 mV reference step at 1.2 V with 50 pF on OUT and 100 pF on the ATB (atb_drive bench, `make characterise` at tt, extracted core). The lower trace is the ATB reading against OUT.

![Mode 11 entry and exit](img/mode_11.png)

Mode 11 entered at 2 us and left at 12 us, with OUT held at 0.95 V through 1 kOhm and 20 pF on the line (pd_charge bench, `make characterise` at tt, extracted core). The lowest trace is the current from OUT into the holding source.

## Layout

![mf_core layout](img/mf_core_layout.png)

mf_core is 171 by 69 um. It is drawn by a Magic Tcl script from the PDK's device generators. The input pair is one common-centroid row of eight 60/1 um units with a dummy at each end, in its own n-well on the tail. The mirror row below it is common-centroid in 15/3 um units with dummies. M6, Rz and the N1 clamp sit beside the first stage's output so that N1 stays short, and Cc is a 3 by 3 array of 21 um MIM units on the right. The picture is drawn by `make layout-plot` from build/layout/mf_core.gds. The floorplan, the labels and the core's own results are in the document "Amplifier core layout".

## Model

The Verilog-A macromodel (model/matin_follower.va) covers mode 00 with SENSE tied to OUT. It has an input offset, a pair current that saturates at separate rising and falling limits, the mirror pole, N1 with Rz and Cc to OUT (so the two poles and the left-half-plane zero come from the circuit equations), the output stage's source and sink limits, and white and flicker input noise. It leaves out modes 01, 10 and 11, the IBIAS pin, supply rejection and any dependence on VDD or temperature. A card holds for its own corner only.

OpenVAF compiles it with `make model` into build/model/matin_follower.osdi, which ngspice loads before it reads the netlist (an `osdi` line in .spiceinit, or the osdi list of [spice] in a sign-off configuration). The model bench (model/fit.py) simulates the whole buffer in mode 00 at the corner being run, with mf_core extracted, and fits the parameters from the open loop, the impedance at N1, a 0.6 to 1.3 V step, the operating points and .noise. It leaves a card model_card.spice in its run folder. An OSDI instance name starts with N:

```
.include model_card.spice
ndut vdd 0 vref out out matin_follower_fitted
```

The ports are VDD, VSS, VREF, OUT and SENSE. The model is held to the transistors on one figure, the 0.5 mV settling time in the settle bench's conditions (`model_agreement`). The equations, the fit and the parameter table are in the document "Verilog-A model".

Fitted parameters at each corner, as the model bench printed them. From `signoff run signoff/matin_follower.toml` (build/signoff/matin_follower).

| Figure | Unit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| `settle_error_pct` | % | 1.898 | 1.182 | 1.044 | 2.371 |
| `settle_model_ns` | ns | 228.3 | 243.1 | 307.7 | 202.6 |
| `settle_transistor_ns` | ns | 226.9 | 243.4 | 308 | 200.6 |
| `settle_model_rise_ns` | ns | 228.3 | 243.1 | 307.7 | 202.6 |
| `settle_model_fall_ns` | ns | 227.3 | 241.8 | 306.6 | 201.7 |
| `settle_transistor_rise_ns` | ns | 226.9 | 243.4 | 308 | 200.6 |
| `settle_transistor_fall_ns` | ns | 223.1 | 239 | 303.4 | 197 |
| `offset_mv` | mV | -0.04216 | 0.0289 | 0.05043 | -0.142 |
| `gbw_mhz` | MHz | 3.634 | 3.932 | 2.785 | 3.534 |
| `dc_gain_db` | dB | 86.45 | 85.17 | 79.42 | 83.46 |
| `pole1_hz` | Hz | 171.3 | 214.5 | 293.2 | 234.7 |
| `pole2_mhz` | MHz | 23.61 | 46.95 | 21.48 | 18.12 |
| `pole3_mhz` | MHz | 78.51 | 46.95 | 66.36 | 98.26 |
| `zero_mhz` | MHz | 16.06 | 12 | 12.34 | 22.52 |
| `mirror_pole_mhz` | MHz | 18.91 | 22.65 | 16.39 | 16.55 |
| `unity_gain_mhz` | MHz | 3.597 | 4.028 | 2.757 | 3.42 |
| `phase_margin_deg` | deg | 86 | 93.91 | 88.16 | 80.18 |
| `gm1_us` | uS | 194.2 | 235.1 | 166.4 | 167.8 |
| `r1_mohm` | MOhm | 0.6386 | 0.6516 | 0.6578 | 0.6024 |
| `c1_pf` | pF | 1.233 | 1.232 | 1.222 | 1.232 |
| `rz_kohm` | kOhm | 1.53 | 1.676 | 1.773 | 1.363 |
| `cc_pf` | pF | 8.508 | 9.514 | 9.51 | 7.558 |
| `gm2_ms` | mS | 2.737 | 3.553 | 2.401 | 2.337 |
| `r2_kohm` | kOhm | 61.93 | 33.33 | 35.6 | 63.07 |
| `slew_rise_v_us` | V/us | 2.135 | 1.879 | 1.887 | 2.398 |
| `slew_fall_v_us` | V/us | 2.298 | 2.032 | 2.042 | 2.59 |
| `rise_current_ua` | uA | 18.51 | 18.16 | 18.55 | 18.59 |
| `fall_current_ua` | uA | 19.98 | 19.68 | 20.19 | 20.17 |
| `source_current_ua` | uA | 182.3 | 184.3 | 185.7 | 184.1 |
| `sink_current_ma` | mA | 18.19 | 24.76 | 14.01 | 13.99 |
| `n1_low_v` | V | 0.8557 | 0.9673 | 0.8244 | 0.7542 |
| `n1_high_v` | V | 1.078 | 1.145 | 1.035 | 1.016 |
| `bias_current_ua` | uA | 28.42 | 30.62 | 30.75 | 28.71 |
| `noise_white_nv` | nV/rtHz | 16.04 | 13.04 | 18.99 | 18.71 |
| `noise_corner_hz` | Hz | 30214 | 38995 | 24658 | 25496 |
| `noise_exponent` |  | 0.89 | 0.89 | 0.89 | 0.89 |
| `noise_model_nv` | nV/rtHz | 19.03 | 16.13 | 21.91 | 21.68 |
| `noise_transistor_nv` | nV/rtHz | 19.02 | 16 | 21.98 | 21.74 |
| `impedance_fit_error_pct` | % | 0.4299 | 0.4388 | 0.4615 | 0.4257 |
| `loop_fit_error_pct` | % | 1.151 | 0.916 | 1.439 | 1.403 |
| `noise_fit_error_pct` | % | 0.1887 | 0.1891 | 0.1822 | 0.1891 |

In these figures gbw_mhz, the poles, the zero and phase_margin_deg are the fitted model's at 20 pF, and cc_pf lumps the gate-drain capacitance of M6 and the wiring from N1 to OUT with the drawn 8.05 pF. The settle_transistor figures and noise_transistor_nv are the transistors', run by the same bench.

### SAR kick train

Model figures from `make model-records` (build/model-records), with each corner's card from the model bench. A 12-bit binary-weighted DAC of 4096 units of 1 fF draws C_k x 1.0 V from OUT in a 2 ns pulse at each bit trial, at 1 MS/s (200 ns of sampling and twelve 66.7 ns bit cycles), with a 1.0 V reference through 1 kOhm and 20 pF on OUT. The error is OUT 1 ns before the next trial against OUT before the train. The transistors (mf_core extracted) run the first three conversions of the same train as a check.

| Corner | Worst error, model, 1000 conversions | Error at the LSB decision, model | Worst error, transistors, 3 conversions |
|---|---|---|---|
| tt | +6.76 mV | 4.5 uV | +7.66 mV |
| ss_cold | +4.39 mV | 3.0 uV | +5.24 mV |
| ss_hot | +7.23 mV | 8.0 uV | +8.05 mV |
| ff_hot | +9.52 mV | 5.9 uV | +10.43 mV |

The worst error is at the MSB decision at every corner, an overshoot while the loop recovers from the dip of about 100 mV. The model reads 9 to 16 % below the transistors there, so its figures are not a bound. With 20 pF as the only charge reservoir the error is far above a 12-bit LSB (244 uV at 1.0 V), so a SAR converter on this buffer needs a reservoir capacitor on its reference or a conversion timing that leaves the MSB its own settling time.

## Decoder logic

The product's decoder is the 3.3 V static CMOS transistor decoder (mf_decoder, g5v0d10v5 devices), and every row above simulates it as transistors. Its truth table is also written in SystemVerilog, which has a self-checking bench and a reset test in Icarus. The routed flow view is a 1.8 V digital view of the same decode on the sky130hd standard cells, taken through the kit's stock OpenROAD flow to show that the logic routes with no violation and no negative slack. It is not the product's decoder. The logic rows are `logic_bench`, `logic_unknowns` and the three `flow_` rows in the specification table. The transistor decode bench takes its expected outputs from the same RTL, run in Icarus through ngspice's d_cosim, so the truth table is written once. The document "Decoder logic view" has the bench, the flow settings and the routed view (16 cells, 136.4 um2).

## What was verified

- Every specification and project row that has a figure above, at the corners that the row names, in the sign-off run named above with mf_core extracted.
- Mismatch. The offset row draws 30 fixed seeds at tt. Outside CI the same 30 seeds were drawn for offset and tracking at ss_cold and ff_hot, and for the phase margin at ff_hot and 50 pF (design review, Records).
- Crossings of the specification's ranges beyond the four corners: fast and hot at low supply, slow and cold at high supply, typical at both temperature ends, and the passives against the transistors. Every row that those benches hold was met (design review, Records).
- Planted faults. Three are planted in the sign-off run named above (table below). Cc built as one column of its array, in the schematic and the layout alike, must fail the phase margin row. The tail built from two of its four units, again in both, must fail the settling row, and it halves the model's fitted GBW and slew rates (document "Verilog-A model", Planted fault). EN_IN and EN_OUT swapped in the decoder RTL must fail the logic bench. A via left out of the mirror gate is planted in the configuration of mf_core alone (`signoff run signoff/mf_core.toml`), whose LVS must catch it. That run is not read by this page.
- DRC and LVS of mf_core, in its own configuration (design review, DR12).

| Fault | Status | signoff's account |
|---|---|---|
| `fault_logic` | pass | caught by spec:logic_bench: 56 count (at most 0) at tt |
| `circuit_cc_one_column` | pass | caught by spec:phase_margin: 33.814 deg (at least 50) at ff_hot cload=50p; 12 values from 33.814 to 82.861, 5 outside |
| `fault_circuit_model` | pass | caught by spec:settling: 608.454 ns (at most 500) at ss_hot vbase=1.2; 8 values from 429.21 to 608.45, 2 outside |

Not verified:

- mf_bias, mf_switch and mf_decoder are not drawn. They are simulated from their schematics with estimated wire loads.
- Resistors and capacitors were never set apart (resistors low with capacitors high), because signoff sets them together.
- The integrated noise is an estimate from .noise. The kit's noise of a conducting switch is replaced by 4kT gds in every noise figure.
- SENSE tied at the far end of the load is printed by the stability_line bench but is not held by any row.
- Rows and figures shown as pending above were not measured.
