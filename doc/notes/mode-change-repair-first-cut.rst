Mode-change repair of mf_core: first cut, not landed
====================================================

The landed core drives OUT far from the reference on every mode-11 change, because M7 shares VBP with the tail and sources 180 uA as soon as the bias returns. The rows wakeup_overshoot, sleep_droop, pd_exit_charge and startup_overshoot measure it, and they are unmet on the landed core (signoff/pending). A first cut of the repair was drawn and extracted, and it was kept out of the release because it broke two rows that the core met. The design that replaced it is in the note "Wake window of mf_core".

First cut
---------

- M7 (180/2 um) on its own gate VBP7. M9 (15/3 um nf=2, gate on MIR, one mirror unit) copies the SENSE-side current into M10, a 2.5/2 um PMOS diode at M7's current density, so M7 carries nothing while the pair has no headroom and about twice its current while OUT is below VREF. RF (res_high_po_0p35, L 100 um, about 91 kOhm) and MC (a 40/20 um nf=4 PMOS gate capacitor, about 2.4 pF) filter VBP7 to a pole near 500 kHz. M11 (2/0.5 um, gate PDB) pulls VBP7 to VDD in mode 11.
- A 20/0.5 um nf=2 NMOS switch (gate PDB) between Rz and Cc opens in mode 11, so Cc keeps its charge. Rz went from 5.38 to 4.3 um to keep z/GBW at 3.15 at ss_cold. M8 went from 1/3 to 2/1 um so that N1 is clamped in about 30 ns.
- The cell grew from about 11,800 to 14,855 um2 and passed DRC, LVS and core_phase_margin (63.6 deg) on its own configuration.

What it gave
------------

Every block extracted, ``signoff sim signoff/matin_follower.toml BENCH --corner tt,ss_cold,ss_hot,ff_hot``:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst figure
   * - sleep_droop
     - 20 mV
     - 8.2 mV (ss_cold), met
   * - pd_exit_charge
     - 5 pC
     - 1.20 pC (ss_cold), met
   * - wakeup_overshoot
     - 20 mV
     - 444 mV (tt), missed
   * - startup_overshoot
     - 100 mV
     - 511 mV (ss_cold), missed
   * - settling
     - 500 ns
     - 379 ns (ss_hot), met
   * - phase_margin
     - 50 deg
     - 63.7 deg (ff_hot, 50 pF), met
   * - wakeup
     - 10 us
     - 3.35 us (ss_cold), met, against 1.43 us before

It breaks two rows that the landed core meets:

- noise_density gives no value at ss_cold. The Rz switch is fully on with no current, and the kit gives it a NaN thermal term at -40 C. Its nets are not labelled in the layout, so the noise bench cannot replace the term with 4kT·gds as it does for S_REF.
- model_agreement gives no value at tt. M7's current now follows the pair's input through the 500 kHz filter, which adds a pole-zero pair to the open loop that the macromodel has no term for, and the open-loop fit stops with an rms log error of 0.39.

Why the overshoot is left
-------------------------

An earlier version of this section put the cause in OUT starting at or below VREF with N1 held down. A trace of the core as it stood then (schematic, ss_cold, VREF 0.95 V, 20 pF, OUT set to 0.95 V by .ic in mode 11 and TM1 falling at 2 us) shows the reverse order of events:

.. list-table::
   :header-rows: 1

   * - Time after PD falls
     - VBP
     - M7
     - N1
     - M6
     - OUT
   * - 50 ns
     - 2.45 V
     - 0 uA
     - 0 V
     - 0 uA
     - 0.948 V
   * - 100 ns
     - 1.91 V
     - 19 uA
     - 0 V
     - 0 uA
     - 0.953 V
   * - 150 ns
     - 1.74 V
     - 129 uA
     - 0.18 V
     - 0 uA
     - 1.147 V
   * - 250 ns
     - 1.71 V
     - 164 uA
     - 0.96 V
     - 188 uA
     - 1.857 V (peak)
   * - 700 ns
     - 1.70 V
     - 181 uA
     - 0.97 V
     - 224 uA
     - 0.975 V

M7 shares VBP with the tail and sources 130 uA within 150 ns of PD falling, while N1 climbs from VSS at about 4.5 V/us and M6 conducts only after about 250 ns. OUT is charged by M7 alone in between and is lifted further through Cc as N1 rises. From OUT at 0 V the same sequence gives a smaller overshoot, 124 mV above the final value at ss_cold on the schematic (peak 1.074 V at 0.27 us), and the extracted run of the new wake-up bench gave 105 mV there, so the start from 0 V is not free of it either. The repair therefore has to hold M6's gate at its operating level while M7's current arrives, and to keep any charge that restores N1 or Cc away from a floating OUT.

Attempts, each run at the four corners on the extraction:

1. M7 on the filtered copy of the mirror current, as above: 117 to 444 mV of wake-up overshoot and 122 to 511 mV at start-up.
2. No filter capacitor (pole near 10 MHz): the wake-up overshoot at VREF 1.3 V falls to zero but stays at 180 mV at 0.95 V, and settling at ss_hot rises to 550 to 600 ns, because the copy then acts as a second path from the input to OUT inside the closed-loop band.
3. N1 clamped to INP in mode 11 with M6 held off at its source: N1 loses the preset as soon as it shares its charge with NX, and the first stage sinks it to VSS again while M7 ramps.

The cut left a floor on N1 that follows M7's current, so that M6 is never far below conduction while the pair is steered. One form is a replica diode of M6 fed from VBP7 with a follower onto N1, whose leakage into N1 in normal operation must stay within the systematic-offset row. Another is a cascode under M4 that stops the first stage from pulling N1 below M6's threshold. The Rz switch then also needs labelled nets for the noise bench, and the model a term for M7's path.
