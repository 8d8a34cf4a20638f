Decoder logic view
==================

The product's test-mode decoder is the 3.3 V transistor cell mf_decoder, drawn in xschem from g5v0d10v5 gates with break-before-make between the switch enables. We keep its truth table once more as synthesisable SystemVerilog in rtl/mf_decoder.sv. The RTL is the reference that the transistor decode bench is checked against, and it goes through the kit's stock OpenROAD flow on sky130hd. The routed result is a 1.8 V digital view of the decode on sky130_fd_sc_hd cells. It is never placed in the buffer and says nothing about the transistor cell's own delays or its break-before-make.

The RTL is four continuous assignments and their complements. It gives the settled levels of the modes table in the README (section Modes) and no ordering between edges. It has no qualification time, no wake window and no HEAD, W or WB ports. The qualification in both directions and the wake window W live in the transistor cell alone (see Qualification in the transistor cell), and they are shown by the transistor benches decoder_block, decode and glitch.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Asserted (high) when
   * - TM1, TM0
     - input
     - test-mode pins
   * - EN_REF, EN_REF_B
     - output
     - S_REF is on (codes 00, 01 and 11), and its complement
   * - EN_IN, EN_IN_B
     - output
     - S_IN is on (code 10), and its complement
   * - EN_OUT, EN_OUT_B
     - output
     - S_OUT is on (code 01), and its complement
   * - PD, PDB
     - output
     - power-down (code 11), and its complement

Qualification in the transistor cell
------------------------------------

PD, EN_IN and EN_OUT assert only after their code has stood on the pins for t_q, and they release only after another code has stood for the release time. A code held for less than either time moves no output, whether the pins enter or leave a mode and whether one pin moves or both. The pins may then change in either order with up to 100 ns between them, and a TM glitch of 100 ns in any mode does nothing.

The gate mf_hold does this for each of the three codes. Its input is the active-low output of the code's NAND, and it drives a timer node X:

- While the code is present, two 0.5/20 um PMOS in series charge X with about 1 uA.
- While it is absent, three 0.5/20 um NMOS in series discharge X.
- X carries a 5/20 um PMOS capacitor to VDD and a 4/10 um NMOS capacitor to VSS. The PMOS capacitor alone is small near VDD, and X would then leave VDD too fast (see the note Release timer empties fast near VDD).
- Two inverters read X. A 0.5/1 um PMOS keeper driven by the first inverter's output pulls X up once that inverter starts to switch, and a 0.5/1 um NMOS keeper pulls it down in the same way. Each keeper is in series with a 0.5/1 um device gated by the input, so it acts only in the direction that the input is driving and never slows the other one.

No current flows in steady state, so the cell draws leakage only. At the operating point X follows the input to a rail, so a bench that starts in a code starts settled.

The wake window W tells mf_core when to hold N1 on its replica. HEAD comes from the core's headroom detector.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
   * - HEAD
     - input
     - high when the core's first stage has bias and headroom. It is low with no bias, during a supply ramp until there is headroom, and in mode 11
   * - W, WB
     - output
     - W high (open) from PD's assertion, or from HEAD falling, until t_w after PD has fallen with HEAD high. WB is its complement. Each drives about 0.2 pF of the core's switch gates through an mf_inv_drive

W is built from the asymmetric gate mf_qualify, which delays its output's rise by t_q and resets within a few nanoseconds. A NAND2 of PD_OFF and HEAD feeds three mf_qualify in series through inverters, so t_w is about three times t_q. Two were not enough: at ss_cold the core's plate restore needs more than 1.06 us. Their output READY is high once W has closed. W is its complement, and WB follows READY. While PD is high or HEAD is low, the NAND holds both timers reset, so W opens at once when PD asserts and stays open. At power-up every timer node starts discharged, and W is open.

The rest of the cell keeps the interlock of the first release, with the qualified signals in place of the raw codes:

- S_REF opens (EN_REF falls) only once 10 is qualified. EN_IN rises once 10 is qualified, S_REF has opened and S_OUT is off. On leaving 10, EN_IN falls after the release time and S_REF closes only after S_IN has opened.
- EN_OUT rises once 01 is qualified and S_IN is off, and S_IN waits for S_OUT in the same way.
- The mode 01 timer is held until READY is high, because the core holds N1 on its replica until W closes. On 11 to 01, EN_OUT therefore rises after PD's release, t_w and t_q of 01 in a row (en_out_after_wake_us in the decode bench).

The delayed inverters (mf_inv_late) give the break-before-make in both directions. t_q and the release time are set by the charging and discharging currents, the two capacitors and the inverter's threshold. On the extracted cell they are longest at ss_hot, where the long devices carry least current:

.. list-table::
   :header-rows: 1

   * - Corner
     - t_q
     - Release time
     - t_w
     - EN_OUT after a wake through 01
   * - tt
     - 0.76 us
     - 0.34 us
     - 1.64 us
     - 2.73 us
   * - ss_cold
     - 0.73 us
     - 0.29 us
     - 1.59 us
     - 2.61 us
   * - ss_hot
     - 1.06 us
     - 0.50 us
     - 2.28 us
     - 3.83 us
   * - ff_hot
     - 0.75 us
     - 0.36 us
     - 1.59 us
     - 2.69 us

The figures come from the decoder_block bench in ``signoff run signoff/mf_decoder.toml``, which prints them beside its error count (tq_min_us and tq_max_us, release_min_us and release_max_us, tw_min_us and tw_max_us, en_out_after_wake_us).

Layout
------

mf_decoder is drawn by layout/mf_decoder.tcl, which ``make layout`` runs into build/layout/mf_decoder.gds. Each gate is a Magic cell drawn once (mf_inv_min, mf_inv_drive, mf_inv_late, mf_nand2, mf_nand3, and mf_qualify and mf_hold, which each place two mf_inv_min beside their timer), and the top cell places the 30 gates side by side in one row. The cell is 620.0 by 51.0 um.

- Every gate cell is 16.5 um high. The VSS p-tap and rail are at the bottom and the NMOS diffusion starts 1.6 um up. A middle band holds the gate lines on metal1, the input pads on metal2 and the output line on metal2. The PMOS diffusion starts at 9.0 um in an n-well that runs the length of the row, and the VDD n-tap and rail are on top. Each cell has its own tap bars.
- In mf_qualify the capacitor (5/20 um) and the two charging PMOS (0.5/20 um) lie in the PMOS row, followed by the 0.5/1 um feedback PMOS. The reset NMOS sits below the second charging device. The timer node X runs on metal2 below the NMOS gate contacts, from the capacitor's gate to the first inverter.
- mf_hold has the same PMOS row with the gated keeper pair in place of the feedback PMOS. Its NMOS row mirrors it, with the three discharging NMOS below the PMOS capacitor and charging devices, the NMOS keeper pair below the PMOS one, and the 4/10 um NMOS capacitor at the right end. X joins the two rows on metal2 at the drains of the last charging and discharging devices. Each row's input gates are joined by one metal1 bar along their gate contacts.
- Every net between gates has one metal4 track above the row, and each pin climbs to it on metal3 from a via on its pad.
- The signal ports are labelled on their metal4 tracks at the left edge, and VDD and VSS on the metal1 rails at the left end.

The schematic has no estimated wire loads any more. The extraction gives 1.36 pF of wiring in all (``signoff run signoff/mf_decoder.toml``), and every bench of the project configuration simulates it.

.. image:: img/mf_decoder_layout.png

The picture is drawn by ``make layout-plot``.

signoff/mf_decoder.toml holds DRC, LVS and the row decoder_block on the extraction. benches/decoder_block.sp drives the cell alone through the same sequence as the decode bench, 5 us a code, with HEAD high through 1 kOhm. It then holds 00 with HEAD low for one code and changes to 01 as HEAD returns. Each output is loaded by the kit devices whose gates it drives (S_REF, S_IN and S_OUT of the switch bank with their channels at 0.95 V, the core's pull-downs and the bias shunt on PD, the VBP pull-up on PDB, and a 20/0.5 um NMOS and a 10/0.5 um PMOS on each of W and WB) and the top level's 10 fF of wiring. The bench counts each output that is more than 10% of VDD from the modes table, with W open in code 11 and wherever HEAD is low, and it counts W open at the operating point of code 00 as an error.

Testbench
---------

rtl/mf_decoder_tb.sv is self-checking. It holds its own copy of the modes table, written as S_REF S_IN S_OUT PD for each code, and checks the complements against it too. It runs in Icarus (``iverilog -g2012``) through scripts/rtl_bench.sh, which is the command of the ``rtl`` bench.

- Start-up: for each of the four codes, the pins start unknown on TM1 and floating on TM0, then the other way round, and are then driven to the code. Every output is checked once the pins are known.
- Codes and changes: all twelve ordered changes between two codes, with each output checked before and after the change.
- An output bit that differs from the table counts in ``failures``. An unknown or floating output after the pins are known counts in ``unknowns``, both at each check and from a watch on every output change.

The watch samples 1 ps after a change. Without this delay the complements' single delta cycle through x counted as unknowns (see the note Unknowns counted within one time slot).

scripts/rtl_bench.sh exits non-zero when Icarus fails to compile or run, or when either figure is missing from the log. tests/test_rtl_bench.py checks it on copies of the RTL: with EN_IN and EN_OUT swapped it must print exactly 56 failures (codes 01 and 10 are checked 14 times, with four wrong bits each), a floating PDB must count as unknown, and a compile error, a missing figure or an early stop must fail.

Transistor decode bench
-----------------------

benches/decode.sp drives TM through 1 kOhm sources with 2 ns edges on the whole buffer, as before. The expected outputs now come from the RTL. An XSPICE adc_bridge reads the two TM pins, rtl/mf_decoder_cosim.sv runs in Icarus through d_cosim (``simulation="ivlng"``), and a dac_bridge turns its outputs into bench nodes (want_en_ref and so on) at 0 or 1 V. The wrapper has one input vector and one output vector, because d_cosim can reorder scalar ports. The bridges only observe the pins and drive nodes of the bench, so no ideal element is added inside the IP. ``make rtl`` builds build/rtl/mf_decoder_cosim.vvp, and the deck finds it through $ROOT.

Each of the eleven codes lasts 5 us, and is read 250 ns before the next TM edge. The longest wait is 11 to 01, where EN_OUT follows PD's release, t_w and t_q of 01 (4.1 us at ss_hot on the whole buffer). An error is counted when the pins do not read the intended code, when the RTL bit is not exactly 0 or 1 (an unknown from Icarus), or when a transistor output is more than 10% of VDD away from the RTL level. A value that can't be read keeps a preset that fails.

The bench also prints t_q. For every entry to 01, 10 and 11 that is one change of code, it takes the time from the pin edge to EN_OUT, EN_IN or PD crossing VDD/2, on the 2 ns grid of the comparison, and prints the shortest and the longest (tq_min_us, tq_max_us). Rows of the project configuration hold them between 0.3 and 1.5 us at every corner. 11 to 01 is left out of them and timed as en_out_after_wake_us, and PD's release on leaving 11 is printed as pd_release_us (the longer of 11 to 10 and 11 to 01).

benches/glitch.sp holds the glitch_ignored row on the whole buffer, with the same reference, test bus, load and pins as the decode bench. From each of the four codes, settled for 5 us, the pins go to each of the three other codes for 100 ns and back, 2 us apart. The bench counts every decoder output (EN_REF, EN_IN, EN_OUT, PD, W and their complements) that is on both sides of VDD/2 between a glitch's first edge and 1.5 us later, over all 12 glitches (moves, at most 0). An output counts as moved until its window has been read, and so do all ten outputs of a glitch whose pins do not read the intended codes, so a short or broken run can't give zero.

benches/transit.sp holds the transit row. It changes between 01 and 10 in both directions with 100 ns between the pins, either pin first, while the ATB is held at the reference through 1 kOhm, and prints the largest move of OUT (disturbance_mv, at most 5 mV). The decode_skew record makes the same changes on one transient and prints the overlap and dead time of S_IN and S_OUT and the overlap of S_REF and S_IN.

Flow
----

flow/run.sh runs the stock ORFS Makefile under $FLOW_HOME with flow/config.mk, on two cores. Its work folder is $SIGNOFF_DIR/orfs when signoff runs it, and build/flow/orfs when it is run by hand (``make flow``). It empties that folder first.

- The die is 60 by 60 um with the core 5 um inside it. A core sized by CORE_UTILIZATION was too narrow for the platform's met4 straps (see the note Core too narrow for the power straps).
- CORNERS is ``slow fast``, with sky130_fd_sc_hd__ss_100C_1v60 and sky130_fd_sc_hd__ff_n40C_1v95. HOLD_SLACK_MARGIN is 0.1 ns.
- flow/mf_decoder.sdc times every input to every output against a virtual clock of 10 ns, with 2 ns of input delay and 2 ns of output delay, a buf_2 driving each input, 10 fF on each output and ``set_timing_derate -early 0.95 -late 1.05``. TM is static, so the 10 ns stands for a tester strobe, far shorter than any real change of mode.

After the flow, flow/timing.tcl reads 6_final.odb and 6_final.spef in OpenROAD with one corner's Liberty at a time and the same SDC. It stops when an output has no constrained path, so an unconstrained port can't pass as an infinite slack. scripts/flow_figures.py takes the worse slack of the two corners. It counts the violations in the router's 5_route_drc.rpt, checks that count against the routing step's metrics (5_2_route.json), and adds the antenna nets that the final check_antennas found there. A missing or garbled report fails the script. Its tests are in tests/test_flow_figures.py.

Results
-------

Figures from ``signoff sim signoff/matin_follower.toml rtl --out build/sim-rtl`` (0.9 s) and ``signoff sim signoff/matin_follower.toml flow --out build/sim-flow`` (41 s), and the decoder_block row from ``signoff run signoff/mf_decoder.toml``.

The decode, glitch and transit benches need the core's HEAD output and W and WB inputs, which mf_core does not have yet. Their figures below come from ``signoff sim signoff/matin_follower.toml BENCH --corner tt,ss_cold,ss_hot,ff_hot -j 3`` in a copy of the project whose top level takes HEAD from a bench source (high through 1 kOhm) and loads W and WB with the gates of the decoder_block bench, with every block extracted. They are to be run again once the top level joins the decoder to the core.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Value
     - Run
   * - Testbench failures
     - 0
     - 0
     - rtl
   * - Unknown outputs after start-up
     - 0
     - 0
     - rtl
   * - Setup slack, slow / fast / worse
     - at least 0 ns
     - 4.558 / 5.483 / 4.558 ns
     - flow
   * - Hold slack, slow / fast / worse
     - at least 0 ns
     - 5.000 / 4.354 / 4.354 ns
     - flow
   * - Routing DRC and antenna violations
     - 0
     - 0 (0 DRC, 0 antenna)
     - flow
   * - Logic cells and their area
     - none
     - 16 cells, 136.4 um2
     - flow
   * - Transistor decoder against the RTL
     - 0 errors
     - 0 at every corner
     - decode, in the copy
   * - t_q, tt / ss_cold / ss_hot / ff_hot
     - 0.3 to 1.5 us
     - 0.761 to 0.763 / 0.733 to 0.735 / 1.059 to 1.061 / 0.745 to 0.747 us
     - decode, in the copy
   * - PD's release, tt / ss_cold / ss_hot / ff_hot
     - none
     - 0.337 / 0.291 / 0.499 / 0.361 us
     - decode, in the copy
   * - EN_OUT after 11 to 01, tt / ss_cold / ss_hot / ff_hot
     - none
     - 2.187 / 2.081 / 3.075 / 2.163 us
     - decode, in the copy
   * - Outputs moved by 100 ns glitches
     - 0
     - 0 at every corner
     - glitch, in the copy
   * - Transit disturbance, worst of four cases, tt / ss_cold / ss_hot / ff_hot
     - at most 5 mV
     - 1.23 / 1.74 / 1.48 / 0.97 mV
     - transit, in the copy
   * - Decoder alone against the modes table
     - 0 errors
     - 0 at every corner
     - decoder_block, extracted

The 16 cells are six gates and ten port buffers that the flow inserts. The die also holds 30 tap cells and the fillers. The large slack only shows that the decode is easy on sky130hd. The routed view is not a timing model of the transistor cell.

Planted fault
-------------

tests/faults/logic_enables_swapped.patch swaps EN_IN and EN_OUT in the RTL. It is the [[fault]] fault_logic of signoff/matin_follower.toml and must fail the logic_bench row. In a patched copy of the project, ``signoff sim signoff/matin_follower.toml rtl --out build/sim-rtl-fault`` gave 56 failures and 0 unknowns. The decode bench, which takes its expected outputs from the same RTL, gave 20 errors there at tt (``--out build/sim-decode-fault``), since codes 01 and 10 are read five times with four wrong bits each.

Chopper clock
-------------

mf_clock makes the chopping phases from the CHOPCLK pin for the chopped mode. It is a 3.3 V transistor leaf of its own, apart from the decoder, and takes PD from it. EN is CHOPEN and not PD, and it gates CHOPCLK into the clock CLK. Two cross-coupled NAND gates turn CLK into P1 and P2, and each phase may rise only once the other has been low for the delay of its own chain. P1 is high while CLK is low and P2 while it is high. O1 and O2 are the complements of P2 and P1 through their own inverters, so both are high during each dead time. While EN is low the phases rest in chopper state 1 (P1 and O1 high, P2 and O2 low).

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
   * - CHOPCLK
     - input
     - 8 to 12 MHz from a pin, or held at VSS through 1 kOhm
   * - CHOPEN, PD
     - input
     - static enable pin, and the decoder's PD
   * - P1, P2
     - output
     - chopper phases for CH_IN, CH_OUT and the ripple-reduction loop's demodulator, never high together
   * - O1, O2
     - output
     - O1 = not P2 and O2 = not P1, both high only in each dead time, when their series pairs tie the first stage's drains to MIR
   * - RUN, RUNB
     - output
     - EN and its complement
   * - MID
     - output
     - not CHOPEN

The dead time (P1 and P2 both below VDD/2) must be 5 to 20 ns on both transitions at every corner, and O1 and O2 must overlap above VDD/2 on both. Each delay chain is a switch PMOS gated by its phase, a 0.42/7 um PMOS with its gate on VSS whose channel is the delay line, and a 0.42/0.5 um PMOS with its gate on VSS, which passes little until the long channel's far end is a threshold above the output. A reset NMOS clears the delayed node within a nanosecond when its phase rises, so only the break is delayed. The NAND input on the delayed node has 2 um devices, which lower the current through the gate while that node ramps. No current flows when the clock stops.

benches/clock_phases.sp drives CHOPCLK with 2 ns edges through 1 kOhm and loads the outputs with 40 fF on P1 and P2, 60 fF on O1 and O2 and 10 fF on RUN, RUNB and MID. CHOPEN rises at 1 us and PD at 3.5 us. The bench prints the shortest and the longest dead time over 20 cycles from 1.5 us as dead_ns, which the dead_time row of signoff/mf_clock.toml holds, and the same as dead_min_ns and dead_max_ns. It also prints the least overlap of O1 and O2 (overlap_min_ns), the average supply current from 2 to 3 us (idd_ua), and the number of outputs more than 10% of VDD away from state 1 with CHOPEN low at 0.9 us and with PD high at 4.4 us (wrong_chopen_low, wrong_pd_high). The figures are given in Amplifier core layout, section Chopper clock.
