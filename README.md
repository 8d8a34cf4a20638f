# MATIN-FOLLOWER

MATIN-FOLLOWER is a low-noise unity-gain reference buffer for the SAR ADC and comparator bank of a mixed-signal microcontroller on SKY130. It copies an on-chip reference of 0.6 to 1.3 V onto a distributed load of 5 to 50 pF from a 3.15 to 3.45 V supply, over -40 to 85 C. Every transistor is a 5 V device (g5v0d10v5). A switch bank with its own static decoder connects the buffer to the analog test bus (ATB) for the production tester. The decoder qualifies every mode, so the test-mode pins may change in either order within 100 ns.

The amplifier is a two-stage Miller design. A PMOS pair in its own n-well, with an NMOS mirror load, drives an NMOS common-source stage with a PMOS current-source load. The nulling resistor (res_high_po) is sized above 1/gm6 so that the compensation zero sits in the left half-plane at three times the GBW or more. That zero holds the phase margin over the 10:1 load range with one 8 pF MIM capacitor, drawn as nine units.

```
                 IBIAS (5 uA in)
                      |
                 +---------+  ICORE 5 uA   +--------------------------------------+
                 | mf_bias |<--------------| mf_core                              |
                 +---------+               |  mf_stage1  PMOS pair, NMOS mirror   |
                    ^ PD                   |  mf_stage2  NMOS CS, PMOS load       |
                                           |  mf_wake    W follower, Cc restore   |
  VREF --[S_REF]--+----------- INP ------->|  mf_comp    Rz + Cc, N1 to OUT       |--+-- OUT
  ATB  --[S_IN ]--+                        |  INN <------------------------ SENSE |  |
  ATB  <---------[S_OUT]--[R_ISO]---------------------------------------------------+
  TM1, TM0 --> mf_decoder --> EN_REF, EN_IN, EN_OUT, PD, W (and complements); HEAD back from mf_core
```

## Results

The datasheet (doc/datasheet.md) gives every row with its typical value and its minimum and maximum over the corners, the typical curves, the model's fitted parameters at each corner and the rules for changing modes. Its tables are written by doc/datasheet.py from the CI run.

All five leaves are drawn and extracted (see Layout below). Every bench of the unchopped configuration simulates the five extractions, mf_bias and mf_switch with wire resistance and capacitance, mf_core, mf_decoder and mf_clock with capacitance, and the top level's estimated wire loads between them. The chopped configuration takes every leaf with capacitance only, for the run time of its long transients. mf_core's wake band splits its wiring into about 6000 resistors, which made each whole-buffer transient several times slower, so the whole buffer takes the core's capacitance extraction and mf_core's own configuration holds the core with its wire resistance. Each figure names its run:

- Extracted, tt and Extracted, worst: ``signoff run signoff/matin_follower.toml``, the CI run, at tt, ss_cold, ss_hot and ff_hot.
- Schematic, worst: ``signoff sim signoff/matin_follower.toml BENCH --corner tt --schematic`` with every cell from its schematic. With the chopper in the core, only the offset (30 fixed seeds) and the supply were rerun on the schematic, at tt alone; the linearity and power-down rows that the specification also asks on the schematic were not rerun.
- Chopped, worst: ``signoff run signoff/matin_follower_chopped.toml``, the CI run, with every leaf's capacitance extraction. Its limits, where they differ, are in the Limit column.
- Chopped on the schematic: ``signoff run signoff/matin_follower_chopped_schematic.toml``, the CI run, which holds the chopped supply row with every cell from its schematic, as the specification's supply row names it.

The typical corner is tt at 3.3 V and 27 C, except where a row sets its own temperature. The model agreement row compares the Verilog-A model with the transistors; the model's own figures are in doc/model.rst.

| Row | Limit | Extracted, tt | Extracted, worst | Schematic, worst | Chopped, worst (extracted) |
|---|---|---|---|---|---|
| Tracking error after 0.6 to 1.3 V steps | at most 5000 uV | 68 uV | 193 uV (ff_hot) | | |
| Phase margin, 5 / 20 / 50 pF | at least 50 deg | 89.0 / 81.7 / 69.2 deg | 63.5 deg (ff_hot, 50 pF) | | |
| Settling to 0.5 mV into 20 pF, vbase 0.6 / 1.2 V | at most 500 ns | 203 / 205 ns | 279 ns (ss_hot, 1.2 V) | | not met, 3000 ns (the whole plateau, ripple wider than the band) |
| Noise density at 100 kHz, vbase 0.6 / 0.95 / 1.3 V | at most 40 nV/rtHz (chopped 25) | 19.7 / 19.9 / 20.3 nV/rtHz | 24.1 nV/rtHz (ss_hot, 1.3 V) | | 22.6 nV/rtHz (ss_hot, estimate) |
| Output error span, 0.6 to 1.3 V | at most 1000 uV | 47 uV | not met, 1832 uV (ss_cold) | | |
| Offset sigma, 30 mismatch samples | at most 2.5 mV (chopped 0.2) | 1.28 mV | typical only | 1.25 mV (tt only) | not met, 0.37 mV (tt) |
| Systematic offset, no mismatch | -0.5 to 0.5 mV | -0.060 mV | -0.158 mV (ff_hot) | | |
| Supply current at 3.3 V and 27 C, vbase 0.6 / 1.3 V | at most 260 uA | 222.9 / 218.5 uA | 236.3 uA (ss models, 0.6 V) | 231.3 uA (tt only, 0.6 V) | not met, 260.6 uA (ss models, 0.6 V, clock at 12 MHz); 246.1 uA on the schematic |
| Power-down current at 85 C, TM pins included | at most 1000 nA | 340 nA | 428 nA (ff_hot) | | |
| Start-up, VDD ramped in 10 us, after the ramp | at most 10 us | 0 us | 0.62 us (ss_cold) | | |
| Wake-up from mode 11, worse pin order | at most 10 us | 2.80 us | 3.79 us (ss_hot) | | not met, 12 us (the whole record, ripple above 0.5 mV) |
| Mode 01 ATB settling, 100 pF tester load | at most 20 us | 7.90 us | 9.53 us (ss_hot, 50 pF, 1.2 V) | | |
| Mode 10 settling from the ATB | at most 20 us | 0.57 us | 0.59 us (ss_hot) | | |
| Mode 10 step error | at most 1000 uV | 2.3 uV | 10.7 uV (ss_hot) | | |
| Mode 11 output leakage at 85 C | at most 100 nA | 2.16 nA | 3.37 nA (ff_hot) | | |
| Decoder outputs against the truth table | 0 errors | 0 | 0 | | |
| Model settling time against the transistors, 20 pF (model) | at most 15 % | 2.1 to 4.3 % at tt and ss_cold | not measured at ss_hot and ff_hot (open-loop fit) | | |
| Phase margin with 500 ohm of distributed line, SENSE at the pins | at least 50 deg | 71.7 deg (50 pF) | 66.2 deg (ff_hot, 50 pF) | | |
| Current into IBIAS in mode 11 at 85 C | at most 10 nA | 0.014 nA | 0.021 nA (ff_hot) | | |
| Current from VREF at 1.3 V with VDD at 0 V | at most 1000 nA | 0.0042 nA | 0.10 nA (ff_hot) | | |
| Qualification time t_q, shortest and longest | 0.3 to 1.5 us | 0.761 to 0.763 us | 0.733 us (ss_cold) and 1.063 us (ss_hot) | | |
| Decoder outputs moved by 100 ns TM glitches, from and to every code | 0 outputs | 0 | 0 | | |
| OUT moved by 01 to 10 and back, pins 100 ns apart | at most 5 mV | 1.06 mV | 1.21 mV (ss_cold) | | |
| Wake-up overshoot from OUT at VREF or 0 V, Cc's plate at VSS or its level | at most 20 mV | 9.2 mV | 14.7 mV (ss_cold, VREF 0.95 V) | | |
| Wake-up overshoot through 01 held 1 us, ATB at VDD | at most 20 mV | 9.1 mV | 14.7 mV (ss_cold, VREF 0.95 V) | | |
| OUT moved in the first 5 us after PD asserts, unheld line | at most 20 mV | 9.0 mV | 15.3 mV (ff_hot, VREF 0.6 V) | | |
| Charge into a line held at 0.95 V on exit, either sign | at most 5 pC | 2.04 pC | 4.47 pC (ss_cold, plate at VSS) | | |
| OUT above VREF during a 10 us VDD ramp, bias present or 5 us late | at most 100 mV | 2.6 mV | 51.2 mV (ss_cold, VREF 0.6 V) | | |
| Integrated noise, 10 Hz to 1 MHz (stretch, estimate from .noise) | at most 40 uVrms | 19.9 uVrms | 23.4 uVrms (ss_hot) | | |
| PSRR at 100 kHz (stretch) | at least 40 dB | 67.8 dB | 65.8 dB (ss_hot) | | |
| Chopped: ripple at OUT, peak to peak, 20 pF | at most 0.5 mV | | | | not met, 3.94 mV (ff_hot); 1.4 to 2.9 mV on 6 seeds at tt |
| Chopped: time from CHOPEN to ripple within 0.5 mV | at most 30 us | | | | not measured (ripple never within 0.5 mV) |
| Chopped: integrated noise 10 Hz to 10 kHz | at most 3 uVrms | | | | not met, 3.15 uVrms (ss_hot, estimate; 2.80 at tt) |

Not every row is met, and signoff/pending lists what is not. In the first release's configuration the output error span misses at ss_cold and ff_hot (1832 and 1598 uV against 1000 uV), because since the chopper entered the core most points of the sweep reach their operating point only by ngspice's transient fallback, and some do not settle. The model agreement row is not measured at ss_hot and ff_hot, where the model's open-loop fit fails. In the chopped configuration only the noise density is met, and the supply is met on the schematic but not on the extraction at 12 MHz (260.6 uA at ss against 260 uA): the ripple at OUT is 1.4 to 3.9 mV against 0.5 mV, and the start, settling and wake-up rows wait for it (doc/notes/chopper-transitions-and-ripple.rst). The list also keeps one project item: a wake-up into the lightest load, 5 pF, peaks 29 to 35 mV above VREF (the wake-up overshoot bench with 5 pF, one run a corner, every block extracted, first measured before the chopper), against the 20 mV that the row holds at 20 pF. The charge that N1's rise couples through M6's gate to drain capacitance when the wake circuit releases N1 lands on a quarter of the load.

Start-up is timed from the end of the 10 us VDD ramp. At ss_cold OUT reaches its 0.5 mV band 0.64 us after the ramp has ended, and at the other corners it is already there when VDD reaches its end value. On the way OUT stays below VREF plus 53 mV (startup_overshoot row above).

![Loop gain at tt](doc/img/loop_gain.png)
![Settling at tt](doc/img/settle.png)

Both plots are drawn by `make plots` (scripts/plot_curves.py) from the runs at tt that `make` leaves in build/characterise. They were redrawn from the runs with every block extracted (``make plots``).

The model row compares the 0.5 mV settling time of the Verilog-A model, fitted at each corner by the model bench, with that of the transistors in the same bench (doc/model.rst).

## Decoder logic

The truth table of the decoder is also kept as SystemVerilog (rtl/mf_decoder.sv). A self-checking Icarus testbench holds its own copy of the modes table and runs every code, all twelve changes between codes, and a start-up from unknown and floating pins. The RTL goes through the kit's stock OpenROAD flow on sky130hd by flow/run.sh. This routed view is a 1.8 V digital view of the decode. The product's decoder is the 3.3 V transistor cell. The transistor decode bench takes its expected outputs from the same RTL through ngspice's d_cosim. doc/logic.rst has the details.

| Row | Limit | Value | Run |
|---|---|---|---|
| Testbench failures | 0 | 0 | CI run (``signoff run signoff/matin_follower.toml``) |
| Unknown outputs after start-up | 0 | 0 | CI run |
| Setup slack, worse of slow and fast, 5% derate | at least 0 ns | 4.558 ns (slow) | CI run |
| Hold slack, worse of slow and fast, 5% derate | at least 0 ns | 4.354 ns (fast) | CI run |
| Routing DRC and antenna violations | 0 | 0 | CI run |
| Transistor decoder against the RTL | 0 errors | 0 at every corner | CI run, every block extracted |

The routed decoder has 16 cells (six gates and ten port buffers) of 136.4 um2 in a 60 by 60 um die.

## Layout

Every leaf is drawn by its own Magic Tcl script in layout/ and extracted, and every bench simulates the five extractions with the top level's estimated wire loads between them. Each leaf also has its own configuration of kind analog, which holds DRC, LVS and one row on the block alone:

| Cell | Size | Row on the block alone | Limit | Worst, extracted |
|---|---|---|---|---|
| mf_core | 206 by 170 um | Phase margin, 5 to 50 pF | at least 50 deg | 63.0 deg (ff_hot, 50 pF) |
| mf_bias | 36.3 by 14.8 um | ICORE with 5 uA into IBIAS | 4.75 to 5.25 uA | 5.06 to 5.08 uA |
| mf_switch | 24.1 by 28.7 um | Mode 01 ATB settling, 100 pF | at most 20 us | 9.47 us (ss_hot, 1.2 V) |
| mf_decoder | 620.0 by 51.0 um | Outputs against the modes table | 0 errors | 0 at every corner |
| mf_clock | 90.5 by 16.7 um | Dead time between P1 and P2 at 10 MHz | 5 to 20 ns | 9.99 to 15.15 ns (ff_hot to ss_hot) |

The worst figures come from ``signoff run signoff/NAME.toml`` for each cell (CI run).

mf_core is drawn by layout/mf_core.tcl, from the PDK's own device generators, with every wire placed by coordinates. The cell is 206 by 170 um. The first stage is on the left, with the input pair in one row of eight 60/1 um units in the order A B B A A B B A with a dummy at each end, in its own n-well on TAIL. The mirror row below it is dummy M3 M4 M4 M3 M3 M4 M4 M3 dummy, in 15/3 um units. CH_IN stands at the pair's left end and CH_OUT between the pair and Rz, each with its P1 and P2 devices mirrored about the pair's centre line, and a grounded metal3 column keeps the phase lines away from N1 and MIR. M6, Rz and Cc's switch sit beside CH_OUT so that N1 stays short, M7 is above M6, and Cc is a 3 by 3 array of 21 um MIM units on the right. The ripple-reduction loop is the lowest row of a band above them, with its MIM units at its end, and the wake circuit fills the two rows above it, with matched pairs side by side. N1, MIR, NX, CP, TAIL, G7, HD, GP, GN, DP, DN, DA, DB, VI and X are labelled so that benches can probe them on the extraction (VI and X as x6_vi and x6_x). doc/layout.rst has the floorplan, the labels and the core's own results.

![mf_core layout](doc/img/mf_core_layout.png)

mf_bias has its mirror row as dummy M1 M2 M2 M1 dummy in 2.5/4 um halves, with the power-down clamp and the IBIAS switch above it. mf_switch has S_REF, its charge-cancelling dummy and the NMOS halves of S_IN and S_OUT in one row, the PMOS halves in their own n-well, and R_ISO in three segments beside them. mf_decoder draws each gate once as a Magic cell and places its 30 gates in one row. mf_clock is one row of 38 devices in the same style, with its nets on shared tracks in the middle band. The qualification timers, the wake window, the chopping phases and the two logic cells' layouts are described in doc/logic.rst and doc/layout.rst.

![mf_bias layout](doc/img/mf_bias_layout.png)
![mf_switch layout](doc/img/mf_switch_layout.png)
![mf_decoder layout](doc/img/mf_decoder_layout.png)
![mf_clock layout](doc/img/mf_clock_layout.png)

The pictures are drawn by `make layout-plot` (scripts/plot_layout.py, KLayout) from the GDS files in build/layout.

## Ports

| Port | Direction | Level | Description |
|---|---|---|---|
| VDD | supply | 3.15 to 3.45 V | Analog supply |
| VSS | ground | 0 V | Ground and substrate |
| VREF | input | 0.6 to 1.3 V | Reference to be buffered, through the NMOS switch S_REF. It draws no current with VDD at 0 V |
| IBIAS | input | 5 uA into the pin | Bias current, sunk by an NMOS diode. The path is opened in mode 11, so the source that feeds it delivers no current |
| TM1, TM0 | input | 0 or VDD | Static test-mode pins, always driven (no pull-downs) |
| OUT | output | 0.6 to 1.3 V | Buffered reference, force side |
| SENSE | input | 0.6 to 1.3 V | Feedback input. It must join OUT at the buffer's own pins, not at the far end of the load |
| ATB | inout | 0 to VDD | Analog test bus |
| CHOPEN | input | 0 or VDD | Static enable of the chopped mode, always driven. Low gives the unchopped buffer of every row above |
| CHOPCLK | input | 8 to 12 MHz, 0 to VDD | Chopping clock. It must run whenever CHOPEN is high, and may be held at VSS while CHOPEN is low |

The load may be spread along its wire. With 500 ohm of line between the pins and the last capacitor, the phase margin stays above 70 deg at every corner when SENSE joins OUT at the pins. Tying SENSE at the far end puts the line inside the loop. That case is printed by the same bench as pm_far_deg (56.7 deg at ff_hot and 50 pF, against 70.5 deg at the pins) and is not a supported connection.

### Placing the IP in a schematic

xschem/matin_follower.sym carries the pins of the port table. Add the project's xschem folder to XSCHEM_LIBRARY_PATH (xschem/xschemrc does this and sources the kit's own settings), place the symbol and join SENSE to OUT at the symbol's pins. The symbol netlists as one instance of the subcircuit matin_follower and includes build/netlist/matin_follower.spice, which `make netlists` writes from the SPICE top level and the five leaf netlists. That file holds the schematics of the leaves. A simulation on the extracted leaves takes the netlists that `signoff extract` writes into build/extracted. tests/cases/place_top.sch is a small example that the checks netlist.

## Modes

| TM1 TM0 | Mode | S_REF | S_IN | S_OUT | PD |
|---|---|---|---|---|---|
| 00 | Normal | on | off | off | 0 |
| 01 | OUT drives the ATB through R_ISO | on | off | on | 0 |
| 10 | Input taken from the ATB | off | on | off | 0 |
| 11 | Power-down, OUT high-impedance | on | off | off | 1 |

PD, EN_IN and EN_OUT assert only after their code has been present on the pins for t_q, and they deassert only after another code has been present for the release time. On the extracted decoder t_q is 0.73 to 1.06 us and the release time 0.29 to 0.50 us, both longest at ss_hot where the timers' long devices carry least current (qualify_min and qualify_max rows, 0.3 to 1.5 us). A code held for less than either time does not act, so the TM pins may change in either order with up to 100 ns between them, a change between 01 and 10 may pass through 00 or 11, and a 100 ns glitch in any mode moves no decoder output (glitch_ignored row). The decoder breaks S_IN before it makes S_OUT, and S_REF before S_IN, in both directions. The decoder also gives mf_core a wake window W, which opens when PD asserts and closes t_w (1.59 to 2.28 us, three timer periods) after PD has fallen and the core reports headroom. EN_OUT asserts only after W has closed, so on leaving mode 11 for 01 it waits for PD's release, t_w and t_q (2.86 to 4.08 us, decode bench). doc/logic.rst has the details.

The bias may arrive up to 5 us after VDD, and VREF may be driven while VDD is at 0 V (vref_unpowered row).

### Entering and leaving mode 11

Every mode change stays inside the loop's linear range, so a line that another driver holds while this buffer sleeps takes almost no charge, and a floating line barely moves. mf_wake, a leaf of mf_core, does this with the decoder's wake window W:

- On entry, W opens with PD. Cc's switch opens, and only then are N1 pulled down and M7's gate pulled up, in step, so Cc keeps its charge and OUT is not dragged. A keeper of about 0.3 uA holds the input pair's well near its level through mode 11.
- On exit, PD releases t_q after the pins leave 11. The bias returns, and a headroom detector waits until the first stage can steer. M7 then ramps from its own diode over about 0.5 us, while a replica of M7 and M6 and a transconductor hold N1 at M6's gate voltage for M7's present current. A bounded current brings Cc's floating plate to N1's level. When W closes, the follower lets go and Cc's switch closes.
- During a supply ramp or with no bias, M7 gets no current until the first stage has headroom, so during a 10 us ramp OUT stays within 100 mV above VREF. Slower ramps (100 us to 1 ms) fail that limit before VDD reaches its range. The bias may arrive up to 5 us after VDD.

The rows above measure these cases from starting states that the benches set, because leakage parks a floating OUT and Cc's plate differently at each corner. The design and the failures met on the way are in doc/notes/wake-window-of-mf-core.rst. The reference is valid once the wake-up time in the results table has passed.

## Chopped mode

With CHOPEN high and CHOPCLK running at 8 to 12 MHz, the first stage is chopped. CH_IN swaps the pair's gates, and CH_OUT swaps the pair's drains and the mirror's diode side between N1 and MIR, so the offset and flicker of the thick-oxide pair and mirror leave the first stage as a square wave at f_ch. A ripple-reduction loop in mf_core senses N1 against MIR, demodulates on the chopping phases, integrates, and feeds a correcting current into the pair drains ahead of CH_OUT. mf_clock, a leaf of its own, makes the phases:

- P1 and P2 are non-overlapping (10 to 15 ns dead time at 10 MHz on the extraction) and drive CH_IN, CH_OUT and the loop's demodulator.
- O1 and O2 are their complements and both high only in the dead time, when their series pairs tie the four drains of the first stage to MIR, so the pair's drain current always has a path and N1 is never joined to MIR.
- While CHOPEN is low, or in mode 11, the phases rest in the state that gives the unchopped buffer. The loop's integrator is emptied while CHOPEN is low and keeps its charge in mode 11, and its currents are off in both.
- CHOPCLK must run whenever CHOPEN is high. A clock that stops with CHOPEN high is a misuse.

The chopped mode adds the clock's current and the loop's 5.5 uA to the supply, so M7's current was cut by 5 % to keep the supply row. The clock's current grows with f_ch, and most of it charges the wiring that the phase lines pick up in mf_core: at 12 MHz and ss the supply is 246.1 uA on the schematic, which the row names, and 260.6 uA with every block extracted, 0.6 uA over (CI runs of signoff/matin_follower_chopped_schematic.toml and signoff/matin_follower_chopped.toml; doc/notes/chopped-supply-across-the-clock-range.rst). The chopped rows are held in signoff/matin_follower_chopped.toml, and the design, its attempts and what is left are in doc/notes/chopper-transitions-and-ripple.rst.

## Building and checking

```
make          # installs what is missing, netlists the schematics and characterises the buffer at tt
make layout   # runs each script in layout/ in Magic and writes build/layout/NAME.gds
make rtl      # compiles the decoder RTL for the decode bench's d_cosim into build/rtl
make flow     # runs flow/run.sh, the stock flow on the decoder RTL, in build/flow
make model    # compiles model/matin_follower.va with OpenVAF into build/model
make plots    # redraws the typical curves in doc/img from the runs at tt
make datasheet  # rewrites doc/datasheet.md from build/signoff/matin_follower and the records
make test     # the whole check: pytest, then signoff run on every configuration in signoff/
```

There are seven configurations. signoff/matin_follower.toml (kind models) holds every row of the specification and the project's own rows on the whole buffer, with every leaf extracted and CHOPEN low. signoff/matin_follower_chopped.toml (kind models) holds the chopped mode's rows, with limits of its own that nothing locks. signoff/mf_core.toml, mf_bias.toml, mf_switch.toml, mf_decoder.toml and mf_clock.toml (kind analog) each list one leaf alone and hold DRC, LVS and its one row on its extraction. The planted faults are in tests/faults:

- Cc built as one column of its array (signoff/matin_follower.toml), which the phase margin row catches.
- The tail built from two of its four units (signoff/matin_follower.toml), which the settling row catches. It also halves the model's fitted GBW and slew rates.
- EN_IN and EN_OUT swapped in the decoder RTL (signoff/matin_follower.toml), which the logic bench catches.
- The wake follower's output left off N1 (signoff/matin_follower.toml), which the wake-up overshoot row catches (about 0.3 V at ss_hot).
- A via left out of the mirror gate (signoff/mf_core.toml), which LVS catches.
- The ripple-reduction loop's correction fed back with its sign reversed (signoff/matin_follower_chopped.toml), for the chopped ripple row. That row already fails without it, so signoff cannot judge this fault yet.

`make records` reruns the design-review records into build/records: switch on-resistance, mode changes with pin skew, mode 11 charge, settling at ss_hot, the phase margin at 100 and 200 pF the recovery from a 2 pC kick (load_range and kick, every corner), the bump when S_OUT closes on a wake through 01 (atb_connect), the loop with the wake window held open at 5 and 50 pF (wake_stability), the crossings (records/crossings.toml), mismatch at ss_cold and ff_hot (records/mismatch.toml), and the loop with a short nulling resistor. Their figures are in the design review. `make model-records` fits the model at the four corners and runs it under a SAR kick train into build/model-records (doc/model.rst). `.ci/run` installs the Python packages it needs (pytest, NumPy, Matplotlib) into a virtual environment in build/venv, because the system's python3 refuses pip, and runs `make test`. The venv sees the system's own packages, and the Makefile puts its bin folder first on PATH. ngspice (with its Icarus library for d_cosim), OpenVAF, Icarus, Yosys, OpenROAD with the stock flow under FLOW_HOME, xschem, Magic, Netgen, KLayout and the sky130A kit under PDK_ROOT come with the machine image.

The project needs `signoff`, the sign-off tool installed on the machine. Only its last line SIGNOFF PASS is a sign-off. In the CI run of this release mf_bias, mf_clock, mf_core, mf_decoder and mf_switch end SIGNOFF PASS and matin_follower_chopped SIGNOFF OPEN. matin_follower ends SIGNOFF FAIL on its linearity and model agreement rows, which were put on signoff/pending after that run. CI also prints signoff/pending, the one list of what is not met or not built, whatever the verdict.

## Layout of the sources

| Folder | Contents |
|---|---|
| xschem | The leaf cells as xschem schematics and symbols, kept by hand, with each device's size and the reason for it written beside the device. The decoder is drawn from seven gate leaves (mf_inv_min, mf_inv_drive, mf_inv_late, mf_nand2, mf_nand3, mf_qualify, mf_hold). xschem/matin_follower.sym is the symbol of the whole IP |
| spice | mf_core and the top level, hand-written, with the wire loads between blocks |
| layout | One Magic script a drawn leaf (mf_core, mf_bias, mf_switch, mf_decoder) |
| rtl | The decoder RTL, its Icarus testbench and the vector wrapper for d_cosim |
| flow | The stock flow's design config, constraints and timing script for the decoder logic |
| benches | One ngspice deck a bench |
| scripts | Measurement scripts that benches call, the plot scripts and the make helpers |
| signoff | The five sign-off configurations, their locked limits and the pending list |
| records | Configurations for the records outside CI (crossings and mismatch) |
| model | The Verilog-A model, its fit (the model bench) and the SAR kick train |
| tests | pytest checks of the schematics, the measurement scripts and the model's fit; test inputs in tests/cases, planted faults in tests/faults |
| doc | The datasheet and its generator, the design review, the layout, model and logic notes, and the notes on design failures |
