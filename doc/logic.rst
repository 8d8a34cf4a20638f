Decoder logic view
==================

The product's test-mode decoder is the 3.3 V transistor cell mf_decoder, drawn in xschem from g5v0d10v5 gates with break-before-make between the switch enables. We keep its truth table once more as synthesisable SystemVerilog in rtl/mf_decoder.sv. The RTL is the reference that the transistor decode bench is checked against, and it goes through the kit's stock OpenROAD flow on sky130hd. The routed result is a 1.8 V digital view of the decode on sky130_fd_sc_hd cells. It is never placed in the buffer and says nothing about the transistor cell's own delays or its break-before-make.

The RTL is four continuous assignments and their complements. It gives the settled levels of the modes table in the README (section Modes) and no ordering between edges, and it has no qualification time. Both live in the transistor cell alone (see Qualification in the transistor cell).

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

PD, EN_IN and EN_OUT assert only after their code has stood on the pins for t_q, and they deassert at once. A pass through 11, 10 or 01 that is shorter than t_q then does nothing, so the pins may change in either order with up to 100 ns between them. The gate mf_qualify does this for each of the three codes. Its input is the active-low output of the code's NAND. While the code is present, two 0.5/20 um PMOS in series charge a 5/20 um PMOS gate capacitor (about 0.3 pF) with about 1 uA. An inverter reads that node, and a 0.5/1 um PMOS driven by the inverter's output pulls the node to VDD once the inverter starts to switch, which gives a clean edge from the slow ramp. When the code goes, a 2/0.5 um NMOS empties the node within a few nanoseconds. Every device is off in steady state, so the cell draws leakage only.

The rest of the cell keeps the interlock of the first release, with the qualified signals in place of the raw codes:

- S_REF opens (EN_REF falls) only once 10 is qualified. EN_IN rises once 10 is qualified, S_REF has opened and S_OUT is off. On leaving 10, EN_IN falls at once and S_REF closes only after S_IN has opened.
- EN_OUT rises once 01 is qualified and S_IN is off, and S_IN waits for S_OUT in the same way.
- The mode 01 timer starts only once PD has fallen at the cell's pin, because the core releases M7 when PD deasserts. On 11 to 01, EN_OUT therefore rises t_q after PD falls (en_out_after_pd_us in the decode bench).

The delayed inverters (mf_inv_late) give the break-before-make in both directions. t_q is set by the charging current, the capacitor and the inverter's threshold. On the extracted cell it is 0.53 us at ss_cold and ff_hot, 0.55 us at tt and 0.76 us at ss_hot, where the long PMOS carries least current.

Layout
------

mf_decoder is drawn by layout/mf_decoder.tcl, which ``make layout`` runs into build/layout/mf_decoder.gds. Each gate is a Magic cell drawn once (mf_inv_min, mf_inv_drive, mf_inv_late, mf_nand2, mf_nand3 and mf_qualify, which places two mf_inv_min beside its timer), and the top cell places the 21 gates side by side in one row. The cell is 324.7 by 41.0 um.

- Every gate cell is 16.5 um high. The VSS p-tap and rail are at the bottom and the NMOS diffusion starts 1.6 um up. A middle band holds the gate lines on metal1, the input pads on metal2 and the output line on metal2. The PMOS diffusion starts at 9.0 um in an n-well that runs the length of the row, and the VDD n-tap and rail are on top. Each cell has its own tap bars.
- In mf_qualify the capacitor (5/20 um) and the two charging PMOS (0.5/20 um) lie in the PMOS row, followed by the 0.5/1 um feedback PMOS. The reset NMOS sits below the second charging device. The timer node X runs on metal2 below the NMOS gate contacts, from the capacitor's gate to the first inverter.
- Every net between gates has one metal4 track above the row, and each pin climbs to it on metal3 from a via on its pad.
- The signal ports are labelled on their metal4 tracks at the left edge, and VDD and VSS on the metal1 rails at the left end.

The schematic has no estimated wire loads any more. The extraction gives 800 fF of wiring in all (``signoff run signoff/mf_decoder.toml``), and every bench of the project configuration simulates it.

.. image:: img/mf_decoder_layout.png

The picture is drawn by ``make layout-plot``.

signoff/mf_decoder.toml holds DRC, LVS and the row decoder_block on the extraction. benches/decoder_block.sp drives the cell alone through the same sequence as the decode bench, with each output loaded by the kit devices whose gates it drives (S_REF, S_IN and S_OUT of the switch bank with their channels at 0.95 V, M8 and the bias shunt on PD, the VBP pull-up on PDB) and the top level's 10 fF of wiring, and counts each output that is more than 10% of VDD from the modes table.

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

Each of the eleven codes lasts 2.5 us, longer than t_q at every corner, and is read 125 ns before the next TM edge. An error is counted when the pins do not read the intended code, when the RTL bit is not exactly 0 or 1 (an unknown from Icarus), or when a transistor output is more than 10% of VDD away from the RTL level. A value that can't be read keeps a preset that fails.

The bench also prints t_q. For every entry to 01, 10 and 11 it takes the time from the pin edge to EN_OUT, EN_IN or PD crossing VDD/2, on the 2 ns grid of the comparison, and prints the shortest and the longest (tq_min_us, tq_max_us). Rows of the project configuration hold them between 0.3 and 1.5 us at every corner.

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

Figures from ``signoff sim signoff/matin_follower.toml rtl --out build/sim-rtl`` (0.9 s), ``signoff sim signoff/matin_follower.toml flow --out build/sim-flow`` (41 s) and ``signoff sim signoff/matin_follower.toml decode --corner tt --out build/sim-decode -j 2`` (every block extracted). The t_q and transit rows were run the same way at each corner, and the decoder_block row by ``signoff run signoff/mf_decoder.toml``. The transit row misses at ss_cold since S_REF became an NMOS switch (see the note Transit kick from the NMOS S_REF).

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
   * - Transistor decoder against the RTL, tt
     - 0 errors
     - 0
     - decode
   * - t_q, tt / ss_cold / ss_hot / ff_hot
     - 0.3 to 1.5 us
     - 0.547 to 0.551 / 0.531 to 0.533 / 0.761 to 0.765 / 0.531 to 0.535 us
     - decode, each corner, decoder extracted
   * - Transit disturbance, worst of four cases, tt / ss_cold / ss_hot / ff_hot
     - at most 5 mV
     - 4.20 / 6.79 / 4.36 / 3.85 mV (missed at ss_cold)
     - transit, each corner, every block extracted, S_REF an NMOS switch
   * - Decoder alone against the modes table
     - 0 errors
     - 0 at every corner
     - decoder_block, extracted

The 16 cells are six gates and ten port buffers that the flow inserts. The die also holds 30 tap cells and the fillers. The large slack only shows that the decode is easy on sky130hd. The routed view is not a timing model of the transistor cell.

Planted fault
-------------

tests/faults/logic_enables_swapped.patch swaps EN_IN and EN_OUT in the RTL. It is the [[fault]] fault_logic of signoff/matin_follower.toml and must fail the logic_bench row. In a patched copy of the project, ``signoff sim signoff/matin_follower.toml rtl --out build/sim-rtl-fault`` gave 56 failures and 0 unknowns. The decode bench, which takes its expected outputs from the same RTL, gave 20 errors there at tt (``--out build/sim-decode-fault``), since codes 01 and 10 are read five times with four wrong bits each.
