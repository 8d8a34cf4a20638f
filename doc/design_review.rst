Design review
=============

The architecture was reviewed before any design work by readers who had only the specification and the plan. DR1 to DR10 come from the first review and were folded into the plan before the circuit was drawn. DR11 and DR12 come from a second reading of the plan and the specification. DR13 to DR18 come from a review of the landed circuit, which read the netlists, benches and scripts and ran single benches at single corners in a copy of the project. DR19 to DR28 come from a review of the first release, rerun one bench at one corner in a copy with mf_core extracted, and of the plan for the second release. DR29 to DR35 come from a review of the second release as it first landed, rerun with every leaf extracted, and of the changed plan for mode changes.

Every figure in the status column names the run that produced it and says whether mf_core was its schematic or its extraction:

- ``signoff run signoff/matin_follower.toml``, the CI run, at tt, ss_cold, ss_hot and ff_hot. Every leaf is its Magic extraction, mf_bias and mf_switch with wire resistance and capacitance, mf_core and mf_decoder with capacitance (DR13 to DR28 figures that predate this were taken with mf_core's resistance too, and the others as schematics);
- ``signoff run signoff/mf_core.toml``, also in CI, the core alone on its extraction with wire resistance and capacitance;
- ``make records`` (``scripts/record_runs.sh``), outside CI, on the extraction unless marked schematic;
- ``signoff sim signoff/matin_follower.toml BENCH --corner C``, one bench at one corner, with ``--schematic`` where the schematic is named.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 17 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
     - Status
   * - DR1
     - serious
     - A weak pull-down on each TM pin, held at VDD in mode 11, draws about 5 uA per pin at ff_hot against the 1 uA power-down row. A bench that drives TM from its own sources hides it.
     - TM has no pull-downs and is always driven. The powerdown bench drives TM from the VDD node through 1 kOhm and counts the pin currents in ipd_na.
     - powerdown_current row at 85 C, every corner
     - Met. 0.84 nA at tt, 2.04 nA worst (ff_hot). The TM pin currents are below 1e-9 nA, since the kit gives the 5 V gates no leakage.
   * - DR2
     - serious
     - With Rz at 1/gm6 plus 2 to 3 kOhm the zero sat at 1.2 to 2.5 GBW and pulled the dominant closed-loop pole down, so 0.5 mV settling took 450 to 490 ns at the old GBW floor.
     - Rz - 1/gm6 = 1/(3 gm1) at the corner of highest gm1, Cc of 8 pF, GBW floor of 3.1 MHz at ss_hot, settling budget from the closed-loop pole.
     - settling row (ss_hot, both edges, vbase 0.6 and 1.2); z_over_gbw printed by the stability bench at every corner
     - Met. Settling at ss_hot is 308.0 and 313.3 ns on the extraction (CI run), against 296.3 and 301.3 ns on the schematic. z_over_gbw is 2.93 at ss_cold (20 pF), 4.45 at tt and 6.77 at ff_hot (loop_op, schematic). The unity-gain frequency at ss_hot is 2.71 MHz at 20 pF on the extraction, below the 3.1 MHz floor. The settling row still holds with 187 ns to spare, so it was left. See doc/notes/zero-below-3gbw-at-ss-cold.rst.
   * - DR3
     - moderate
     - With gm6 of 2.5 mS, p2 at 50 pF is 1.2 to 1.8 GBW and the phase margin at ff_hot is 49 deg without the zero.
     - gm6 of 3.2 mS or more, Cc fixed at 8 pF, 55 deg at ff_hot and 50 pF before extraction. The systematic offset from unequal M4 and M6 current density is stated.
     - phase_margin row at ff_hot and 50 pF; records, stability with Rz cut to 1 um; offset bench without mismatch
     - Met. gm6 is 3.03 mS at tt (loop_op, schematic), short of the 3.2 mS target, but the phase margin is 67.1 deg at ff_hot and 50 pF on the extraction (CI run) and 66.9 deg on the schematic. With Rz cut to 1 um (509 ohm at tt, zero at 30 GBW) the phase margin at 50 pF falls from 73.3 to 64.2 deg at tt and from 66.9 to 60.0 deg at ff_hot, so the zero carries 7 to 9 deg (records, rz_short against rz_baseline, schematic). The systematic offset is now held by its own row (DR14).
   * - DR4
     - moderate
     - A 3 mm wide pair for gm/ID of 20 puts about 1 pF on the mirror node and N1 and buys no noise at 100 kHz.
     - Pair in the 1 to 2 um bin, W about 200 to 300 um. The noise budget is thermal-limited.
     - noise bench lists the largest device shares at 100 kHz; stability bench prints the pair's gm and gm/ID
     - Met. Pair of 240/1 um a side, in four units of 60/1 um. gm/ID is 19.3 at tt, 23.8 at ss_cold and 16.4 at ff_hot (loop_op, schematic). At tt and 0.95 V each of the eight mirror units gives 5.65 nV/rtHz, 11.3 nV/rtHz a side, for 19.0 nV/rtHz in all on the extraction and 22.2 nV/rtHz at ss_hot and 1.3 V (CI run). The 60/3 um mirror of DR14 raised gm3 and the mirror's share from 10.0 nV/rtHz a side. The first mirror (10/2 um) gave 24 nV/rtHz; see doc/notes/mirror-flicker-over-budget.rst.
   * - DR5
     - moderate
     - With R_ISO plus S_OUT at 30 kOhm the ATB settles in about 16.4 us against 20 us, and at 1.3 V and ss_cold the PMOS half of S_OUT is off.
     - Isolation of 10 to 20 kOhm at every corner and over 0.6 to 1.3 V.
     - atb_drive row, vbase 0.6 and 1.2, 5 and 50 pF
     - Met. R_ISO plus S_OUT measures 12.7 to 17.1 kOhm over the four corners and both ends of the range, and 17.2 kOhm at most with the PMOS half held off (records, switch_ron). atb_drive is 7.69 us at tt and 9.12 us worst (ss_hot, 50 pF, 1.2 V).
   * - DR6
     - moderate
     - The VBP diode sits near 1 V of VSD and M7 at 1.9 to 2.7 V, so DIBL lifts the supply current to 220 to 231 uA.
     - Diode and M7 at L of 2 um with the same finger; the supply row runs at both ends of the reference range.
     - supply_current row, vbase 0.6 and 1.3
     - Met. 214.4 and 210.0 uA at tt; 227.6 uA worst with the ss models at 3.3 V and 27 C.
   * - DR7
     - minor
     - The kit's thermal term of a fully-on nfet_g5v0d10v5 is NaN, negative or about 0.06 of 4kT gds, so S_REF reads low or the total is NaN.
     - Every conducting switch's noise is taken as 4kT gds moved to the output by its own transfer, with the kit's term printed beside it.
     - noise row at every corner and vbase; unit tests of the replacement with a bare switch of known resistance
     - Met. At tt and 0.95 V the kit gives S_REF 1.06 nV/rtHz and the replacement 2.43 nV/rtHz. The decoder's conducting NMOS also give NaN and are replaced the same way (doc/notes/nan-noise-in-decoder.rst).
   * - DR8
     - minor
     - A direct change from 01 to 10 with TM1 10 ns ahead reads 11 and pulses PD, which drags OUT through Cc.
     - Now covered by the qualification of DR21. A change between 01 and 10 may pass through 00 or 11 for up to 100 ns, which is shorter than t_q, so PD never pulses. The decoder breaks S_IN and S_OUT, and S_REF and S_IN, before it makes the other.
     - records, decode_skew at tt, ss_cold and ff_hot, 100 ns of skew in both directions; transit_disturbance row
     - Recorded. S_IN and S_OUT never overlap, nor do S_REF and S_IN (0 ns at every corner and in every case). OUT moves at most 2.8 mV (records, decode_skew, every block extracted), against 79 to 140 mV through 11 before the qualification.
   * - DR9
     - minor
     - The mirror-pole estimate left out 2 pi and the pair drain, about 2 deg at ff_hot and 50 pF.
     - The mirror node is counted whole and kept above 5 GBW.
     - phase_margin row on the extracted core
     - Closed. The mirror pole is 8.1 GBW at tt, 8.9 at ss_cold and 7.3 at ff_hot (loop_op, schematic, mirror node counted whole). On the extraction the phase margin is 67.1 deg at ff_hot and 50 pF (CI run), against 66.9 deg on the schematic, and the core alone gives 67.1 deg there (``signoff run signoff/mf_core.toml``).
   * - DR10
     - minor
     - With the zero below p2, 5 pF settles slower than 20 pF, and no row covers it.
     - The settle bench records 5 pF beside the 20 pF row; the stability bench prints the gain margin.
     - settle bench prints settle_5p_ns; stability bench prints gm_db
     - Recorded. On the extraction 5 pF settles in 336.4 and 343.4 ns at ss_hot against 308.0 and 313.3 ns at 20 pF (records, settle_ss_hot). The gain margin is 28.8 dB at tt and 5 pF and at least 24.2 dB at every corner and load (CI run).
   * - DR11
     - serious
     - With SENSE tied at the far end of a distributed load, the wire resistance is inside the loop. 50 pF along 500 ohm at a 4 MHz crossover adds about 18 deg of lag, and no bench had a line resistance.
     - SENSE joins OUT at the buffer's own pins, and the port table says so. A project row holds the phase margin with the load spread along a 500 ohm line, SENSE at the pins; the far-end case is printed beside it.
     - phase_margin_line row (stability_line bench), 5, 20 and 50 pF, every corner
     - Met. 76.4 deg at tt and 70.5 deg worst (ff_hot, 50 pF) at the pins. Tied at the far end the margin is 56.7 deg at ff_hot and 50 pF, 11 deg lower than the lumped load. The planned 55 deg margin would have fallen below 50, as the case said; this design has more.
   * - DR12
     - serious
     - Phase margin, settling and noise density bind on the extracted core, but a configuration of kind models simulates the schematic only, so wiring on N1 or an LVS error would pass unseen.
     - A second configuration, of kind analog, lists mf_core alone and holds those three rows on its extraction. It comes with the drawn core.
     - ``signoff run signoff/mf_core.toml``: drc, lvs and core_phase_margin; the CI run on the extraction
     - Closed. mf_core is drawn (layout/mf_core.tcl) and ``signoff run signoff/mf_core.toml`` passes DRC, LVS (24 devices and 8 ports) and core_phase_margin at every corner, 67.1 deg at worst (ff_hot, 50 pF). Every bench of the whole buffer simulates that extraction. On it the CI run gives a phase margin of 67.1 deg (ff_hot, 50 pF), settling of 313.3 ns (ss_hot, 1.2 V) and noise of 22.2 nV/rtHz (ss_hot, 1.3 V).
   * - DR13
     - serious
     - The benches could not run on an extraction. The stability bench read gm6, the pair's gm, Rz and Cc by instance name and the offset bench read the mirror node inside x1. With mf_core extracted, the phase_margin row printed "not measured: 3 of 3 runs gave no value".
     - A bench that holds a row probes only the ports and the nets labelled in the layout (N1 and MIR). The margin comes from the Tian probe alone. The operating-point prints moved to the loop_op bench, which has no row and runs on the schematic.
     - every row of the CI run gives a figure with mf_core extracted
     - Met. Every row that has a bench gives a figure on the extraction at all four corners (CI run). See doc/notes/benches-probed-inner-devices.rst.
   * - DR14
     - serious
     - M6 ran at about 4.4 times less current density than the mirror, so the output sat 0.84 mV below VREF at tt and 1.65 mV below at ff_hot with no mismatch. With the offset row's 30 seeds, tracking at ff_hot reached 5224 uV in one sample against its 5000 uV limit.
     - M3 and M4 are four 15/3 um units a side (60/3 um), close to M6's current density. The phase margin at ff_hot and 50 pF stays above 55 deg on the schematic.
     - systematic_offset row (-0.5 to 0.5 mV, no mismatch, every corner); records of offset and tracking with 30 samples at ss_cold and ff_hot
     - Met. The systematic offset is -0.148 to +0.050 mV on the extraction (CI run) and -0.139 to +0.052 mV on the schematic. With 30 mismatch samples the offset spreads from -2.35 to +2.87 mV at ss_cold and from -2.52 to +2.67 mV at ff_hot (sigma 1.65 mV at both), and the worst tracking sample is 2885 uV at ss_cold and 2690 uV at ff_hot, every one inside 5000 uV (records, offset_mismatch and track_mismatch). The phase margin at ff_hot and 50 pF is 66.9 deg on the schematic. See doc/notes/systematic-offset-from-mirror-density.rst.
   * - DR15
     - serious
     - M3 and M4 were one finger each (20/4 um), so the mirror could not be drawn common-centroid with dummies.
     - The pair and the mirror are split into equal units that the layout arranges, the schematic's unit count equal to the layout's. The pair is A B B A A B B A with a dummy at each end in its own n-well on TAIL, and the mirror is dummy M3 M4 M4 M3 M3 M4 M4 M3 dummy, with the dummies shorted so that LVS drops them.
     - offset row (30 samples) on the extraction; LVS of mf_core
     - Met. LVS matches 24 devices and 8 ports. The offset sigma is 1.65 mV at tt on the extraction (CI run) against 1.29 mV on the schematic, inside 2.5 mV. The two draw on different device lists (the extraction numbers its devices in its own order), so the figures are two sets of samples rather than one set moved by the layout.
   * - DR16
     - moderate
     - Rz and R_ISO were res_high_po at W = 1 um, which Magic does not draw, and Cc was one 63 x 63 um MIM against a 30 x 30 um unit limit.
     - Rz and R_ISO are res_high_po_1p41 at L = 5.38 um and 56.86 um, the same values. Cc is nine 21 x 21 um units, 8.05 pF.
     - LVS of mf_core; switch_ron record; z_over_gbw at ss_cold (loop_op)
     - Met. LVS matches. z_over_gbw is 2.93 at ss_cold (loop_op, schematic). R_ISO plus S_OUT is 12.6 to 17.2 kOhm over the four corners and both ends of the range (records, switch_ron). See doc/notes/passives-off-the-kit-grid.rst.
   * - DR17
     - moderate
     - The schematics were generated from device tables by a script, with every device in a row and a label on every pin. Opened in xschem they showed no circuit, each block lived in two files, and the decoder was a 1.1k-line transistor list.
     - Each .sch is the source, kept by hand, with devices placed as the circuit reads and each size's reason beside its device. The decoder is drawn from six gate leaves. The tables and both generators are gone.
     - tests/test_schematics.py: every leaf netlists, and each device's size matches the text beside it
     - Met. The hand-kept leaves netlist to the same devices, sizes and nets as the generated ones (compared device by device), and noise, decode, track and decode_skew at tt gave the same figures before and after.
   * - DR18
     - moderate
     - Entering and leaving mode 11 dumps charge on OUT. M8 pulled N1 to VSS in about 60 ns and Cc dragged OUT with it. On exit M7 sources 180 uA into the line until N1 has recovered.
     - M8 is 1/3 um in place of 1/0.5 um, so N1 falls over 0.3 us. No small change softens the exit, which is stated in the README.
     - pd_charge record: OUT held at 0.95 V through 1 kOhm, 20 pF, entry and exit at ss_cold and ff_hot
     - Recorded. Entry takes 9.5 pC off the line at ss_cold and 7.0 pC at ff_hot, and dips OUT by 45 and 42 mV (105 and 75 mV before). Exit pushes 91.7 and 58.0 pC onto the line and lifts OUT by 205 and 198 mV (records, pd_charge). See doc/notes/mode-11-charge.rst.

   * - DR19
     - serious
     - Leaving mode 11 with OUT floating, OUT peaks at 2.93 V at ss_cold (VREF 0.95 V), because M7 shares VBP with the tail and sources 180 uA before N1 reaches VGS6. Entering mode 11 drops an unheld 20 pF line from 1.30 to 0.98 V through Cc. A line held at 0.95 V takes 92 pC on exit. During a 10 us VDD ramp OUT sits at 1.83 V with VREF at 1.3 V. The wakeup and startup rows time settling only, so they pass.
     - M7 on its own gate node, released after the first stage holds N1 and ramped over about 1 us, off while the pair has no headroom, and an entry to mode 11 that does not move N1.
     - wakeup_overshoot, sleep_droop, pd_exit_charge and startup_overshoot rows, every corner
     - Met by the wake window of DR29 to DR34. The four rows give 13.4 mV, 14.3 mV, 4.28 pC and 52.9 mV at worst (ss_cold, ss_hot, ss_cold and ss_cold) against 20 mV, 20 mV, 5 pC and 100 mV (CI run, every block extracted). The first cut of the repair and its three attempts are in doc/notes/mode-change-repair-first-cut.rst, and the design that replaced it in doc/notes/wake-window-of-mf-core.rst.
   * - DR20
     - serious
     - The datasheet advised a reservoir capacitor for SAR kicks, but the margin is 40 deg at 200 pF and 22 deg at 1 nF.
     - The load is 5 to 50 pF, and the datasheet gives no reservoir advice. It states the margin at 100 and 200 pF and the recovery from a 2 pC kick on 20 pF.
     - load_range and kick records at every corner; datasheet text
     - Recorded. The phase margin at 100 pF is 55.7 deg at tt and 50.2 deg at ff_hot, and at 200 pF 42.1 and 37.6 deg (63.6 and 48.9 deg at ss_cold). After a 2 pC kick on 20 pF OUT dips by about 90 mV and is back within 0.5 mV in 0.17 to 0.22 us, slowest at ss_hot (records, load_range and kick, every block extracted, mf_core with capacitance, rerun with the chopper and its loop in the core, CHOPEN low). The datasheet gives both tables and no reservoir advice.
   * - DR21
     - moderate
     - Every legal path from 00 to 11 passes 01 or 10. Through 10 with the ATB parked at 3.3 V, OUT reached 2.49 V on entry and 3.09 V on exit (tt).
     - PD, EN_IN and EN_OUT assert only after their code has been present for t_q, and since DR31 they also release only after another code has been present for the release time, so the TM pins may change in either order within 100 ns. Break-before-make is kept.
     - qualify_min and qualify_max rows (0.3 to 1.5 us) and transit_disturbance row (at most 5 mV), every corner; decode_skew record
     - Met. t_q is 0.73 to 1.06 us on the extracted decoder, longest at ss_hot (qualify rows, CI run). The transit row gives 1.30 mV at worst (ss_cold), every block extracted (CI run). The lone NMOS S_REF of DR23 first gave 6.79 mV at ss_cold; a half-width dummy on INP driven by EN_REF_B cancels its charge (doc/notes/transit-kick-from-nmos-sref.rst).
   * - DR22
     - moderate
     - In mode 11 mf_bias shunted IBIAS to VSS, so an on-chip bias source kept delivering 5 uA (5186 nA measured at tt), hidden because the power-down row excludes the bench bias.
     - An NMOS in series with the IBIAS diode, gated by PDB, opens the path in mode 11. Every bench takes its bias from a cascoded PMOS mirror on its own 3.3 V node, so the pin has real compliance.
     - ibias_powerdown row, every corner at 85 C
     - Met. 0.021 nA worst (ff_hot), every block extracted (CI run). The bias_copy row of mf_bias alone gives 5.06 to 5.08 uA (``signoff sim signoff/mf_bias.toml``, extracted).
   * - DR23
     - moderate
     - With VDD at 0 V and VREF driven to 1.3 V through 1 kOhm, 277 uA flowed through the drain diode of S_REF's PMOS to its n-well on VDD, and the VREF pin fell to 1.023 V.
     - S_REF is an NMOS switch alone.
     - vref_unpowered row, every corner
     - Met. 0.074 nA worst (ff_hot), every block extracted (CI run).
   * - DR24
     - serious
     - With only PD and EN_IN qualified, a wake-up through 01 with the ATB at VDD turns S_OUT on while N1 is at VSS and M6 cannot sink, and OUT rises about 0.98 V through R_ISO.
     - EN_OUT is qualified too, and its timer starts only once PD has fallen at the decoder's pin.
     - wakeup_overshoot row, pin orders through 01 with the ATB at VDD; en_out_after_pd_us of the decode bench
     - Met. EN_OUT now waits for the wake window to close (DR35), so on 11 to 01 it rises 2.86 to 4.08 us after the pin edge (en_out_after_wake_us of the decode bench, CI run). The wake through 01 held 1 us with the ATB at VDD peaks 13.4 mV (wakeup_overshoot_01 row, CI run).
   * - DR25
     - serious
     - A 5 to 20 ns dead time on CH_OUT leaves each 10 uA drain current nowhere to go, storing 50 to 200 fC and dumping it at the next phase, which moves OUT at 2 f_ch where the RRL does not demodulate.
     - CH_IN takes the non-overlapping phases. The plan's make-before-break CH_OUT joined N1 to MIR through the drains in every overlap and pulled N1 toward MIR, 5 to 13 mV above it (2.08 mV of ripple at tt, schematic, loop off). CH_OUT takes the non-overlapping phases too, and series pairs on O1 and O2, both high only in the dead time, tie the four drains to MIR then, so the drain current always has a path and N1 floats for the dead time instead (0.70 mV in the same run). The phase lines in the layout are shielded from N1 and MIR and seen equally from both phases.
     - chop_ripple at every corner, chop_ripple_mismatch on 6 seeds at tt
     - Not met, pending. 1.4 to 3.9 mV peak to peak at the four corners and 1.4 to 2.9 mV on the seeds, every block extracted (CI run), against 0.5 mV. The loop settles, but it nulls the transitions' demodulated area with the offset (doc/notes/chopper-transitions-and-ripple.rst).
   * - DR26
     - serious
     - With CHOPCLK at VSS and the RRL enabled, its integrator winds up to a rail on its own offset, and every clock start begins with about 16 mV of ripple that needs about 38 us to reach 0.5 mV.
     - CHOPEN is a static pin. While it is low, mf_clock holds the chopper in P1 and gives MID, which empties the integrator CI, ties the sense gates to MIR and keeps the loop's output open, and RUNB turns the loop's currents off. In mode 11 RUN is low, so the output opens and CI keeps its charge.
     - the first release's rows with CHOPEN low; chop_start and chop_wakeup
     - The first release's configuration holds CHOPEN low and CHOPCLK at VSS in every bench (CI run). From CHOPEN rising the loop settles within about 10 us at every corner on the schematic (mismatch seed 5), but chop_start gets no figure and chop_wakeup reads the whole 12 us record, because the ripple stays above 0.5 mV (DR25).
   * - DR27
     - serious
     - At f_ch of 4 MHz the loop gain at f_ch is about 0.99 at ff_hot, so the RRL's notch leaves a tone after a 100 mV step and settling to 0.5 mV takes about 6 us. The clock, the RRL and M7 must also fit the 260 uA row.
     - f_ch is 10 MHz (8 to 12 MHz on CHOPCLK). The loop takes 5.5 uA and the clock about 6 uA at 10 MHz in place (11.2 uA together at tt, schematic). M7's diode current was cut by 5 % (MB3 4.75/4 um) to make room.
     - chop_settling at every corner; chop_supply at 8 and 12 MHz, extracted and on the schematic
     - chop_supply not met at 12 MHz: 260.64 uA at worst (ss models, 0.6 V), every block extracted, 254.37 uA at 8 MHz (CI run); met on the schematic, 246.11 uA at worst (chopped schematic configuration, CI run). chop_settling not met: the ripple alone is wider than the 0.5 mV band, so the figure is the whole plateau (DR25).
   * - DR28
     - moderate
     - An NMOS S_REF sized for 2 kOhm at ss_cold would be about 3.2 kOhm at ss_hot, because its mobility falls about 1.9 times while the body-lifted threshold drops only 0.12 V.
     - S_REF is sized at ss_hot, 3.15 V and VREF 1.3 V: 10/0.5 um, nf=2.
     - switch_ron record; noise rows, every corner
     - Met. 703 ohm at ss_hot and 1.3 V on the extraction, 426 to 482 ohm at the other corners (switch_ron). CH_IN (3/0.5 um) adds 2.2 kOhm there (one device, operating point, schematic), so S_REF and CH_IN give 2.9 kOhm against 3.5 kOhm. The unchopped noise density is 24.1 nV/rtHz at worst with CH_IN in the path (ss_hot, 1.3 V, CI run), and the chopped estimate 22.6 nV/rtHz.
   * - DR29
     - serious
     - The wake-up overshoot bench started from the operating point of mode 11, where leakage parks OUT at 6 to 9 mV at ss_hot and ff_hot, so those corners read 0 to 0.2 mV. Set at VREF 0.95 V, OUT peaked 788 mV above its final value at ss_hot.
     - The benches set OUT (a bench switch at the pin, released 1 us before the wake) and Cc's top plate (.ic at VSS, or its own level after a real entry) and release them before the mode change. The row no longer sweeps the parked ATB level, and the ATB case is a wake through 01 held 1 us with the ATB at VDD.
     - wakeup_overshoot (OUT at VREF and at 0 V, plate at VSS and at its level in each run, VREF 0.95 and 1.3 V, either pin order), wakeup_overshoot_01, sleep_droop and pd_exit_charge (plate at VSS and at its level), every corner
     - Met. 13.4 mV, 13.4 mV, 14.3 mV and 4.28 pC at worst (CI run, every block extracted).
   * - DR30
     - serious
     - The first cut's note had the mechanism backwards. A trace shows M7 reaching 130 uA within 150 ns of PD falling while N1 is still at VSS, and M6 conducting only after about 250 ns.
     - The rule of the plan: M6's gate at its operating level when M7's current arrives, and no restoring charge into a floating OUT. The note is corrected with the trace, which also shows 124 mV of overshoot from OUT at 0 V (schematic, ss_cold).
     - wakeup_overshoot row; the trace in doc/notes/mode-change-repair-first-cut.rst
     - Met (see DR29).
   * - DR31
     - serious
     - PD released at once, so a 20 ns TM glitch in mode 11 woke the core: OUT rose 788 mV and was left 303 mV low when PD returned.
     - Every decoded output is qualified both ways by mf_hold, a timer that charges and empties through long devices. The release takes 0.29 to 0.50 us.
     - glitch_ignored row (100 ns glitches from and to every code, every corner)
     - Met. 0 outputs move at every corner (CI run, every block extracted). With Q11 on the old timer the same bench counts 6 moves (schematic, tt, in a copy).
   * - DR32
     - serious
     - A diode slice of M6 fed from a current source charges N1 with a current that scales with M7's, so M7 pushes 3 to 4 times N1's charge into OUT before M6 conducts.
     - During the wake window W a replica of M7 and M6 sets VR, and a transconductor of about 0.6 mS holds N1 at VR. M7 runs from its own diode through a 100 kOhm filter, so it ramps over about 0.5 us, and the replica keeps up. The loop in W is low-gain with its pole at OUT.
     - wakeup_overshoot row; wake_stability record (Tian probe with W held open, 5 and 50 pF)
     - Met at 20 pF (13.4 mV). The loop with W held open has 65 to 71 deg at 50 pF but only 21 to 27 deg at 5 pF (record, wake_stability), and a wake-up into 5 pF peaks 29 to 35 mV (the row's bench with 5 pF, one run a corner). That case is listed in signoff/pending.
   * - DR33
     - serious
     - After a long sleep Cc's top plate leaks toward VSS, and closing Cc's path onto it shares N1's charge with Cc in series with the load.
     - Cc's switch opens with W, before N1 is pulled down. During W a transconductor bounded at 20 uA brings the plate to N1's level, and the switch closes when W closes. W lasts three timer periods (1.59 to 2.28 us), because two left the plate 0.15 V short at ss_cold and OUT rose 121 mV.
     - wakeup_overshoot and pd_exit_charge with the plate at VSS
     - Met. 4.28 pC at worst (ss_cold, plate at VSS, CI run). The switch's 200 ohm is counted in Rz (4.6 um in place of 5.38 um), and the model fit of the CI run puts the zero at 3.2 GBW at ss_cold.
   * - DR34
     - serious
     - An exact replica ratio lets OUT drift toward VGS6 while the pair cannot steer, and a fixed margin leaves current for the loop to cancel on every wake.
     - M7 gets no current until the headroom detector sees the first stage steer, so M7 does not drive OUT before then, during a supply ramp or with no bias. N1 is held low until then. A tail keeper of about 0.3 uA in mode 11 keeps the pair's well near its level, which otherwise kicked OUT by 31 mV on the way in and out.
     - startup_overshoot (bias present and 5 us late), pd_exit_charge, either sign
     - Met. 52.9 mV at worst (ss_cold, VREF 0.6 V), pd_exit_charge within 4.28 pC of either sign. The keeper raises the power-down current to 266 to 426 nA (powerdown row, limit 1000 nA, CI run).
   * - DR35
     - moderate
     - A wake through 01 held past t_q + t_w closes S_OUT with the ATB parked at VDD, which is mode 01's own behaviour.
     - The overshoot case holds 01 for 1 us, less than t_q + t_w. EN_OUT asserts only after W has closed, and the connection bump is recorded apart.
     - wakeup_overshoot_01 row; atb_connect record
     - Met (13.4 mV). When S_OUT closes, 2.83 to 4.06 us after the edge, OUT moves 20 to 38 mV and settles 6 to 8 mV lower through R_ISO (record, atb_connect, every block extracted).
   * - DR36
     - minor
     - The documents bounded OUT for any VDD ramp, but 100 us to 1 ms ramps exceed VREF plus 100 mV below VDD's range.
     - The claim names the 10 us ramp only.
     - startup_overshoot row
     - Documents corrected.
   * - DR37
     - moderate
     - Held at 10 MHz only, the chopped supply reached 260.64 uA at 12 MHz (ss, extracted, CI run): phase-line wiring.
     - Rows at 8 and 12 MHz, both netlists; bottom-edge phase ports left out.
     - chop_supply, chop_supply_schematic
     - Schematic met; extraction pending.

Records
-------

The records run outside CI with ``make records`` and are kept in build/records. Every figure below is on the extracted core unless it says schematic.

The crossing and mismatch tables below are from the first release, with mf_core extracted and the other leaves from their schematics. They were not rerun after mf_bias, mf_switch and mf_decoder were drawn and the bench bias became a mirror, because the whole record set no longer fits one session with every block extracted (decode_skew alone took over 30 minutes). mf_core has since gained its wake circuit (DR29 to DR34), and these tables were not rerun on it. The load_range, kick, switch_ron, decode_skew and pd_charge records were rerun with every block extracted, and their figures are in DR20, DR21, DR28 and the README.

Crossings of the specification's ranges beyond the four locked corners (records, crossings, from records/crossings.toml). Noise is the worst over vbase 0.6, 0.95 and 1.3 V, and settling the worse of the two vbase steps at 20 pF. The supply current is taken at the corner's own supply and temperature, at vbase 0.6 V and 1.3 V. Every row of the specification that these benches hold was met at every crossing.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Phase margin, 5 / 50 pF
     - Settling
     - Noise at 100 kHz
     - Supply current
   * - ff, 3.15 V, 85 C, res and cap low
     - 88.2 / 67.0 deg
     - 205.5 ns
     - 22.0 nV/rtHz
     - 212.9 / 208.6 uA
   * - ss, 3.45 V, -40 C, res and cap high
     - 100.3 / 82.5 deg
     - 245.7 ns
     - 16.0 nV/rtHz
     - 228.8 / 214.2 uA
   * - tt, 3.3 V, -40 C
     - 96.6 / 76.5 deg
     - 203.4 ns
     - 16.0 nV/rtHz
     - 212.6 / 207.8 uA
   * - tt, 3.3 V, 85 C
     - 91.3 / 71.7 deg
     - 255.7 ns
     - 22.0 nV/rtHz
     - 213.2 / 209.2 uA
   * - ss, 3.15 V, -40 C, res and cap low
     - 92.5 / 71.6 deg
     - 170.0 ns
     - 16.2 nV/rtHz
     - 221.9 / 208.7 uA
   * - ff, 3.45 V, 85 C, res and cap high
     - 94.5 / 76.4 deg
     - 306.6 ns
     - 21.9 nV/rtHz
     - 214.8 / 210.7 uA

signoff sets res and cap together, so a crossing of res low with cap high was not run.

Mismatch at the extreme corners, 30 fixed seeds (records, offset_mismatch, track_mismatch and stability_mismatch, the last two from records/mismatch.toml):

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold
     - ff_hot
   * - Offset, sigma and spread
     - 1.65 mV, -2.35 to +2.87 mV
     - 1.65 mV, -2.52 to +2.67 mV
   * - Tracking error, worst sample (limit 5000 uV)
     - 2885 uV
     - 2690 uV
   * - Phase margin at 50 pF, range of the samples
     - not run
     - 66.4 to 67.6 deg
