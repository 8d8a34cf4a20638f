Wiring load on the chopper phases
=================================

The first layout of mf_clock passed DRC and LVS, but the dead_time row failed on the extraction. With 0.42/12 um delay devices, which gave 10.7 ns at tt on the schematic, the dead time was 24.6 to 26.1 ns at tt, 24.4 to 25.9 ns at ss_cold and 22.9 to 24.2 ns at ff_hot. At ss_hot P2 did not rise within the bench's window, so the run gave no value. The supply current was 15.9 uA at tt against 9.3 uA on the schematic.

The trace at ss_hot on the extraction, for the cycle whose CLK rises at 2525 ns (VDD/2 is 1.575 V):

.. code-block:: text

   time_ns  P1      P1_OFF  P2      P2_OFF
   2525     3.155   0.005   0.000   2.306
   2529     0.175  -0.097   0.009   2.657
   2533     0.006   0.103   0.002   2.757
   2537     0.001   0.434   0.001   2.844
   2541     0.001   0.758   0.001   2.914
   2545     0.001   1.068   0.000   2.971
   2549     0.001   1.346   0.000   3.014
   2553     0.001   1.576  -0.002   3.045
   2557     0.001   1.743   0.072   3.067
   2561    -0.006   1.878   1.739   2.457
   2565     0.001   1.989   3.048   0.015

P1 fell through VDD/2 at 2527.5 ns, P1_OFF crossed it at 2553.0 ns and P2 rose through it at 2560.8 ns, a dead time of 33.3 ns.

Cause. Every net climbed on metal3 to a metal4 track of its own above the row, and the port tracks ran on to the left edge. The extraction put 13.9 fF of wiring on P1_OFF and 16.9 fF on P2_OFF, against about 6 fF of NAND gate on each, so the delayed nodes ramped at less than half the speed of the schematic. P1, P2, O1, CLK, CLK_B and RUN carried 12 to 21 fF each, which raised the supply current.

Fix. The tracks now lie in the middle band, where nets share a track wherever their spans leave 1 um between them, and the port labels sit at the tracks' own ends. Each delay stands just left of the NAND that it feeds, with its reset NMOS below its last PMOS, so the delayed node is one short column (5.9 fF). The remaining wiring is part of the delay, so the long devices went from 12 to 7 um. The extracted dead time is now 9.99 to 15.15 ns over the four corners, and the supply current 11.7 uA at tt. DRC and LVS are clean.
