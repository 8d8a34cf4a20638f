Chopped supply across the clock range
=====================================

The chopped configuration held the supply row at 10 MHz only. CHOPCLK may run at 8 to 12 MHz, and the clock generator's current grows with f_ch. With the row's own deck (benches/chop_supply.sp: mode 00, VREF 0.6 V through 1 kOhm, 20 pF, 3.3 V, 27 C, mean over 3 to 4 us) and the clock at the ends of its range, every block extracted (``signoff sim signoff/matin_follower_chopped.toml chop_supply --corner tt,ss_hot,ff_hot --at vdd=3.3 --at temp=27 --at fch=8meg,10meg,12meg --at vbase=0.6``), the row missed at 12 MHz:

.. list-table::
   :header-rows: 1

   * - Netlists
     - Process
     - 8 MHz
     - 10 MHz
     - 12 MHz
   * - every block extracted
     - tt
     - 241.34 uA
     - 244.53 uA
     - 247.73 uA
   * - every block extracted
     - ss
     - 254.37 uA
     - 257.50 uA
     - 260.64 uA
   * - every block extracted
     - ff
     - 243.47 uA
     - 246.73 uA
     - 249.99 uA
   * - every cell from its schematic
     - tt
     - 230.87 uA
     - 231.90 uA
     - 232.93 uA
   * - every cell from its schematic
     - ss
     - 244.13 uA
     - 245.13 uA
     - 246.11 uA
   * - every cell from its schematic
     - ff
     - 232.79 uA
     - 233.86 uA
     - 234.94 uA

The schematic rows are the same runs with ``--schematic`` (also at VREF 1.3 V, which draws less). A miss of the row on the schematic, 260.3 uA at ss and 12 MHz, had been reported; it was not found here. The same deck on the schematic with ATB at 0 V through 1 kOhm and 100 pF and the mean taken from 6 to 7 us also gives 246.11 uA. Run by plain ngspice without the kit's compatibility mode (``ngbehavior=hsa``, which signoff sets) it gives 224.40 uA. No setting tried gave 260 uA on the schematic.

Trace
-----

The supply split by block, at ss, 3.3 V, 27 C and VREF 0.6 V, with a 0 V source in the VDD lead of each leaf (the row's deck otherwise unchanged):

.. list-table::
   :header-rows: 1

   * - State
     - whole IP, extracted
     - mf_clock, extracted
     - whole IP, schematic
     - mf_clock, schematic
   * - CHOPEN low
     - 236.27 uA
     - 0
     - 234.70 uA
     - 0
   * - CHOPEN high, clock held low
     - 241.59 uA
     - 0
     - 240.37 uA
     - 0
   * - 8 MHz
     - 254.38 uA
     - 12.58 uA
     - 244.13 uA
     - 3.98 uA
   * - 12 MHz
     - 260.64 uA
     - 18.86 uA
     - 246.11 uA
     - 5.97 uA

The loop's static currents add the same 5.3 to 5.7 uA on both netlists. The clock's current is all edge charge, 1.57 uA per MHz on the extraction against 0.50 uA per MHz on the schematic. Its charge over one 12 MHz period, in slices of 6.9 ns from 2 ns before P1 falls (extracted, ss):

.. code-block:: text

   slice_ns  charge_fC  P1    P2    O1    O2     (levels at the slice's start, V)
      0.0     181.5     3.30  0.00  3.30  0.00
      6.9     118.6     0.54 -0.11  3.42  0.87
     13.9     423.8     0.00  0.00  3.30  3.30
     20.8      68.5     0.06  2.89  0.28  3.10
     27.8       2.2     0.00  3.30  0.00  3.30
     34.7       0.5     0.00  3.30  0.00  3.30
     41.7     162.9     0.00  3.30  0.00  3.30
     48.6      82.5    -0.11  0.51  1.36  3.45
     55.6     418.9     0.00  0.00  3.30  3.30
     62.5     109.1     2.77  0.04  3.10  0.76
     69.4       2.5     3.30  0.00  3.30  0.00
     76.4       0.6     3.30  0.00  3.30  0.00

The period's charge is 1571.7 fC, 18.86 uA. O2 rising beside O1, which is high, pushes O1 to 3.42 V, and 1.2 ns after P1 fell through VDD/2 O2 had reached only 0.87 V: the phase lines are loaded by their wiring.

Cause. The extraction of mf_core put 75.6 fF of wiring on P1, 72.0 fF on P2, 31.8 fF on O1 and 41.0 fF on O2, against 8.8 fF, 16.1 fF, 1.6 fF and 1.9 fF inside mf_clock. The four phases entered mf_core at its top edge and ran down in metal3 columns 0.3 um apart for 143 um, past the wake rows and the loop row, to CH_OUT at the bottom of the cell. O1 and O2 are needed only at CH_OUT, and P1 and P2 no higher than the loop row's demodulator. Among the couplings, P1 to P2 was 25.9 fF and P1 to O2 15.2 fF, and P1 and O2 switch the opposite way at the same edge.

Attempts
--------

Each attempt moved only layout/mf_core.tcl. Its supply was run on the extraction at ss, 12 MHz, 3.3 V, 27 C and VREF 0.6 V, and its ripple with ``signoff sim signoff/matin_follower_chopped.toml chop_quiet --corner tt,ss_cold,ss_hot,ff_hot --samples 0``. Before any change the ripple was 1.97, 1.45, 2.62 and 3.94 mV at tt, ss_cold, ss_hot and ff_hot. The ripple is a listed miss, so an attempt that made it more than a tenth worse at a corner was left out.

1. The phase ports moved to the bottom edge, right below CH_OUT, with the columns where they stood: 257.06 uA. The ripple was not run. In this version O2 stopped at its own track while O1 went on across the axis channel, so the channel's tracks no longer passed both phases of the O pair, and the next attempts mended that.
2. As 1, with O2 run up as far as O1 and P1 up the loop row as far as P2, and the columns 1.8 um apart in the order P2, P1, O1, O2 so that no two neighbours switch the opposite way at one edge: 256.46 uA. The ripple was 1.72, 2.09, 2.92 and 3.37 mV, 44 % worse at ss_cold and 11 % at ss_hot. O2's column then stood 1.8 um beside DA's, which put 1.0 fF from O2 on DA against 0.32 fF on DB. Left out.
3. As 2 with the columns 0.9 um apart in the same order: the ripple was 1.81, 1.75, 2.83 and 3.52 mV, 21 % worse at ss_cold. Left out.
4. As 2 with the columns in their first order and places (P2, P1, O2, O1 at 0.9 um): 257.35 uA (252.19 uA at 8 MHz). The extraction put 61.1 fF of wiring on P1, 62.3 fF on P2, 12.1 fF on O1 and 15.0 fF on O2, and the clock drew 10.40 uA at 8 MHz and 15.58 uA at 12 MHz. Over the period of the trace above the slices read 191.3, 39.1, 388.9, 36.0, 2.0, 0.5, 172.7, 45.4, 385.0, 34.5, 2.1 and 0.5 fC, 1298.1 fC in all. The ripple was 2.15, 1.52, 2.53 and 3.87 mV, at most 9 % worse at a corner, and the six mismatch seeds at tt gave 1.41 to 2.87 mV against 1.39 to 2.89 mV before. In a whole CI run (clean clone at 221926b) the first release's configuration then changed at rows that reach most operating points only by ngspice's transient fallback: the model bench's open-loop fit failed at ss_cold (rms log error 1.026), where it had met the model agreement row with 4.31 %, and the linearity sweep at ss_cold had not finished after 30 minutes, where it had given 1832 uV, while at ff_hot it gave 113.5 uV against 1598 uV. The model bench alone at ss_cold repeats the model outcome on each layout (``signoff sim signoff/matin_follower.toml model --corner ss_cold``: 4.31 % on the first layout, the failed fit on this one); the linearity sweep was not rerun alone, and the same 30-minute time-out at ss_cold came again in a later CI run on the first layout (c15ab7c), so that time-out is the sweep's length under load and not this layout. The change moves only wiring capacitance on P1, P2, O1 and O2, which are static while CHOPEN is low, and a converged DC operating point does not see capacitance; the transient fallback does. A row was lost at a corner where it held, so this attempt is left out too.

Outcome. No attempt is kept, and the phases still enter mf_core at its top edge. On the schematic, which the specification's supply row names, the chopped supply is met at every process and both ends of the clock range (246.11 uA at worst, ss, 12 MHz, VREF 0.6 V). On the extraction it misses at 12 MHz at ss by 0.64 uA and stays in signoff/pending with that figure. The bottom-edge phase ports of attempt 4 are the fix once the first release's benches reach their operating points without the transient fallback.

The supply row runs at 8 and 12 MHz on the extraction in the chopped configuration, and at both frequencies on the schematic in signoff/matin_follower_chopped_schematic.toml, whose cells carry their schematics alone, because signoff simulates the extraction of every cell that has a layout and refuses a command bench that does not read the netlist it extracted.
