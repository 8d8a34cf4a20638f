# MATIN-FOLLOWER

MATIN-FOLLOWER is a low-noise unity-gain reference buffer for the SAR ADC and comparator bank of a mixed-signal microcontroller on SKY130. It copies an on-chip reference of 0.6 to 1.3 V onto a distributed load of 5 to 50 pF from a 3.15 to 3.45 V supply, over -40 to 85 C. Every transistor is a 5 V device (g5v0d10v5). A transmission-gate bank with its own static decoder connects the buffer to the analog test bus (ATB) for the production tester.

The amplifier is a two-stage Miller design. A PMOS pair in its own n-well, with an NMOS mirror load, drives an NMOS common-source stage with a PMOS current-source load. The nulling resistor (res_high_po) is sized above 1/gm6 so that the compensation zero sits in the left half-plane at three times the GBW or more. That zero holds the phase margin over the 10:1 load range with one 8 pF MIM capacitor.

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

## Results

All figures below are from the schematic, at the typical corner (tt, 3.3 V, 27 C, except where a row sets its own temperature), taken from `signoff run signoff/matin_follower.toml` as CI runs it on this tree. That run also covers ss_cold, ss_hot and ff_hot; the worst corner of each row is in the last column. No figure here comes from an extracted layout or from the model, neither of which exists yet.

| Row | Limit | tt | Worst over the four corners |
|---|---|---|---|
| Tracking error after 0.6 to 1.3 V steps | at most 5000 uV | 1057 uV | 1655 uV (ff_hot) |
| Phase margin, 5 / 20 / 50 pF | at least 50 deg | 94.3 / 86.8 / 73.9 deg | 67.6 deg (ff_hot, 50 pF) |
| Settling to 0.5 mV into 20 pF, vbase 0.6 / 1.2 V | at most 500 ns | 217 / 220 ns | 298 ns (ss_hot, 1.2 V) |
| Noise density at 100 kHz, vbase 0.6 / 0.95 / 1.3 V | at most 40 nV/rtHz | 17.4 / 17.5 / 17.6 nV/rtHz | 20.4 nV/rtHz (ss_hot, 1.3 V) |
| Output error span, 0.6 to 1.3 V | at most 1000 uV | 218 uV | 389 uV (ff_hot) |
| Offset sigma, 30 mismatch samples | at most 2.5 mV | 1.23 mV | typical only |
| Supply current at 3.3 V and 27 C, vbase 0.6 / 1.3 V | at most 260 uA | 214.4 / 210.0 uA | 227.6 uA (ss models, 0.6 V) |
| Power-down current at 85 C, TM pins included | at most 1000 nA | 0.84 nA | 2.04 nA (ff_hot) |
| Mode 01 ATB settling, 100 pF tester load | at most 20 us | 7.69 us | 9.12 us (ss_hot, 50 pF, 1.2 V) |
| Mode 10 settling from the ATB | at most 20 us | 0.58 us | 0.61 us (ss_hot) |
| Mode 10 step error | at most 1000 uV | 42.8 uV | 72.3 uV (ff_hot) |
| Mode 11 output leakage at 85 C | at most 100 nA | 1.43 nA | 2.33 nA (ff_hot) |
| Decoder outputs against the truth table | 0 errors | 0 | 0 |
| Phase margin with 500 ohm of distributed line, SENSE at the pins | at least 50 deg | 76.4 deg (50 pF) | 70.5 deg (ff_hot, 50 pF) |
| Integrated noise, 10 Hz to 1 MHz (stretch, estimate from .noise) | at most 40 uVrms | 17.2 uVrms | 20.0 uVrms (ss_hot) |
| PSRR at 100 kHz (stretch) | at least 40 dB | 81.8 dB | 71.5 dB (ss_hot) |

![Loop gain at tt](doc/img/loop_gain.png)
![Settling at tt](doc/img/settle.png)

Both plots are drawn by `make plots` (scripts/plot_curves.py) from the schematic runs at tt that `make` leaves in build/characterise.

The model agreement, logic bench and flow rows are not measured yet. They stand in signoff/pending with the parts that are still to be built (the Verilog-A model, the decoder RTL and its flow, the drawn core with its own analog configuration, and the planted faults).

## Ports

| Port | Direction | Level | Description |
|---|---|---|---|
| VDD | supply | 3.15 to 3.45 V | Analog supply |
| VSS | ground | 0 V | Ground and substrate |
| VREF | input | 0.6 to 1.3 V | Reference to be buffered |
| IBIAS | input | 5 uA into the pin | Bias current, sunk by an NMOS diode |
| TM1, TM0 | input | 0 or VDD | Static test-mode pins, always driven (no pull-downs) |
| OUT | output | 0.6 to 1.3 V | Buffered reference, force side |
| SENSE | input | 0.6 to 1.3 V | Feedback input. It must join OUT at the buffer's own pins, not at the far end of the load |
| ATB | inout | 0 to VDD | Analog test bus |

The load may be spread along its wire. With 500 ohm of line between the pins and the last capacitor, the phase margin stays above 70 deg at every corner when SENSE joins OUT at the pins. Tying SENSE at the far end puts the line inside the loop. That case is printed by the same bench as pm_far_deg (56.7 deg at ff_hot and 50 pF, against 70.5 deg at the pins) and is not a supported connection.

## Modes

| TM1 TM0 | Mode | S_REF | S_IN | S_OUT | PD |
|---|---|---|---|---|---|
| 00 | Normal | on | off | off | 0 |
| 01 | OUT drives the ATB through R_ISO | on | off | on | 0 |
| 10 | Input taken from the ATB | off | on | off | 0 |
| 11 | Power-down, OUT high-impedance | on | off | off | 1 |

The decoder breaks S_IN before it makes S_OUT, and S_REF before S_IN, in both directions. The tester changes TM one bit at a time, through 00. A direct change between 01 and 10 passes through 11 for the pin skew, and the power-down pulse moves OUT by up to 179 mV for about half a microsecond (decode_skew record, ss_cold).

## Building and checking

```
make          # installs what is missing, netlists the schematics and characterises the buffer at tt
make test     # the whole check: pytest, then signoff run on every configuration in signoff/
```

`make records` reruns the design-review records (switch on-resistance, mode changes with pin skew, the systematic offset, settling at ss_hot, and the loop with a short nulling resistor) into build/records. `.ci/run` installs the Python packages it needs (pytest, NumPy, Matplotlib) and runs `make test`. ngspice, xschem and the sky130A kit under PDK_ROOT come with the machine image.

The project needs `signoff`, the sign-off tool installed on the machine. Only its last line SIGNOFF PASS is a sign-off. Until the model, the logic, the layout and the planted faults exist, the run ends in SIGNOFF OPEN, and CI prints signoff/pending, the one list of what is not met or not built.

## Layout of the sources

| Folder | Contents |
|---|---|
| xschem | The leaf cells as xschem schematics and symbols, kept by hand, with each device's size and the reason for it written beside the device. The decoder is drawn from six gate leaves (mf_inv_min, mf_inv_drive, mf_inv_late, mf_nand2, mf_nand3, mf_nand4) |
| spice | mf_core and the top level, hand-written, with the wire loads between blocks |
| benches | One ngspice deck a bench |
| scripts | Measurement scripts that benches call, the plot scripts and the make helpers |
| signoff | The sign-off configuration, its locked limits and the pending list |
| doc | The design review and the notes on design failures |
