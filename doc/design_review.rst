Design review
=============

The architecture was reviewed before any design work by readers who had only the specification and the plan. DR1 to DR10 come from the first review and were folded into the plan before the circuit was drawn. DR11 and DR12 come from a second reading of the plan and the specification. Every figure in the status column is from the schematic (no layout is drawn yet) and names the run that produced it:

- ``signoff run signoff/matin_follower.toml``, the CI run, at tt, ss_cold, ss_hot and ff_hot;
- ``make records`` (``scripts/record_runs.sh``), outside CI, for the switch on-resistance, the mode-change skew runs, the systematic offset, settling at ss_hot and the short nulling resistor;
- ``signoff sim signoff/matin_follower.toml BENCH --corner C``, one bench at one corner, where a row is named below.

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
     - Met. Settling at ss_hot is 293.5 and 298.0 ns (records, settle at ss_hot). z_over_gbw is 2.93 at ss_cold (20 pF), 4.44 at tt and 6.71 at ff_hot. The GBW at ss_hot is 2.88 MHz at 20 pF, below the 3.1 MHz floor; the settling row still holds with 200 ns to spare, so it was left. See doc/notes/zero-below-3gbw-at-ss-cold.rst.
   * - DR3
     - moderate
     - With gm6 of 2.5 mS, p2 at 50 pF is 1.2 to 1.8 GBW and the phase margin at ff_hot is 49 deg without the zero.
     - gm6 of 3.2 mS or more, Cc fixed at 8 pF, 55 deg at ff_hot and 50 pF before extraction. The systematic offset from unequal M4 and M6 current density is stated.
     - phase_margin row at ff_hot and 50 pF; records, stability with Rz cut to 1 um; offset bench without mismatch
     - Met. gm6 is 2.95 mS at tt, short of the 3.2 mS target, but the phase margin is 67.6 deg at ff_hot and 50 pF. With Rz cut to 1 um (zero at 14 GBW) it falls to 62.1 deg there and to 66.5 deg at tt, so the zero carries 5 to 7 deg. The systematic offset is -0.84 mV at tt (records, offset with no mismatch samples).
   * - DR4
     - moderate
     - A 3 mm wide pair for gm/ID of 20 puts about 1 pF on the mirror node and N1 and buys no noise at 100 kHz.
     - Pair in the 1 to 2 um bin, W about 200 to 300 um. The noise budget is thermal-limited.
     - noise bench lists the largest device shares at 100 kHz; stability bench prints the pair's gm and gm/ID
     - Met. Pair of 240/1 um. gm/ID is 19.4 at tt, 16.5 at ss_hot and 23.9 at ss_cold. At tt the mirror devices give 10.0 nV/rtHz each and the pair 6.4 each, for 17.5 nV/rtHz in all. The first mirror (10/2 um) gave 24 nV/rtHz; see doc/notes/mirror-flicker-over-budget.rst.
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
     - TM changes one bit at a time, through 00, and the datasheet says so. The decoder breaks S_IN and S_OUT, and S_REF and S_IN, before it makes the other.
     - records, decode_skew at tt, ss_cold and ff_hot, 10 ns of skew in both directions
     - Recorded. S_IN and S_OUT never both have 0.5 V of gate drive. Through 11, OUT moves 163 to 179 mV and is back within 0.5 mV after 0.43 to 0.49 us. Through 00, or with both pins moving together, it moves at most 1.5 mV.
   * - DR9
     - minor
     - The mirror-pole estimate left out 2 pi and the pair drain, about 2 deg at ff_hot and 50 pF.
     - The mirror node is counted whole and kept above 5 GBW.
     - phase_margin row on the extracted core
     - Open on the extracted core, which is not drawn yet (signoff/pending). On the schematic the phase margin is 67.6 deg at ff_hot and 50 pF.
   * - DR10
     - minor
     - With the zero below p2, 5 pF settles slower than 20 pF, and no row covers it.
     - The settle bench records 5 pF beside the 20 pF row; the stability bench prints the gain margin.
     - settle bench prints settle_5p_ns; stability bench prints gm_db
     - Recorded. 5 pF settles in 320.6 and 326.6 ns at ss_hot against 293.5 and 298.0 ns at 20 pF. The gain margin is 28.6 dB at tt and 5 pF and at least 24 dB at every corner and load.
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
     - signoff/pending rows core_layout, core_analog and core_extracted_rows
     - Not built yet. The three rows pass on the schematic today and stay on the pending list until the extracted core holds them.
