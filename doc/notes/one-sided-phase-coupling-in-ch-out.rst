One-sided phase coupling in CH_OUT
==================================

On the extraction the chopped ripple at OUT was about 9 mV peak to peak, against about 0.9 mV on the schematic. N1 swung 27 mV and MIR 70 mV peak to peak at the chopper edges.

Cause. At every transition one P phase falls while the other rises, so wiring coupling from a node to P1 and to P2 cancels only when the two are equal. The extraction (sum of the coupling capacitors between the two nets in the ``mf_core`` subcircuit of ``build/signoff/mf_core/netlists/mf_core.spice``) showed them far apart:

- The N1 column stood next to the P1 column and the MIR column next to P2, 0.3 um apart on metal3 for 100 and 76 um.
- P1 and O1 started above CH_OUT while P2 and O2 ran down across the axis channel, so only one phase of each pair crossed the N1 and MIR tracks.
- The loop's RVR gate track lay beside the P2 track and 1.6 um from P1, and MIR shared a long edge with the RUNB track.
- GP ran under the P1 line to CH_IN for 50 um, with P2 on the line beyond it.

Fix. MIR, DP, DN and N1 now stand left of a VSS shield column (metal3 from the VSS rail) and P2, P1, O2 and O1 right of it. P1 and O1 run down past the channel as P2 and O2 do. In the loop the gate lines are P1, RVR, P2, RUNB and then MIR's, so RVR lies between the two phases. The P1 and P2 lines to CH_IN swap heights at x = 18 um, P1 stepping up on metal2 and P2 hopping over on metal3.

.. list-table:: Coupling in fF, before and after
   :header-rows: 1

   * - Pair
     - Before
     - After
   * - N1 to P1 / P2
     - 11.74 / 0.44
     - 0.91 / 0.71
   * - N1 to O1 / O2
     - 0.64 / 4.78
     - 0.88 / 0.95
   * - MIR to P1 / P2
     - 0.50 / 9.11
     - 0.72 / 1.00
   * - MIR to O1 / O2
     - 0.47 / 0.96
     - 0.64 / 0.78
   * - GP to P1 / P2
     - 1.66 / 0.69
     - 1.22 / 1.20
   * - GN to P1 / P2
     - 0.54 / 0.81
     - 0.54 / 0.82
   * - RVR to P1 / P2
     - 1.07 / 5.77
     - 6.07 / 5.79
   * - VI to P1 / P2
     - 0.39 / 0.35
     - 0.39 / 0.37
   * - X to P1 / P2
     - 0.10 / 0.10
     - 0.10 / 0.12
   * - MIR to RUNB
     - 2.13
     - 0.23

Every P1 and P2 pair and every O1 and O2 pair now agrees within 0.3 fF. N1 to MIR rose from 8.1 to 10.1 fF, because the N1 tracks in the axis channel reach 2.7 um further left beside the MIR tracks. DRC and LVS are clean. The chopped ripple at OUT was not rerun on the new extraction.
