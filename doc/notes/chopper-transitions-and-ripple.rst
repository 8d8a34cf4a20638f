Chopper transitions and the ripple at OUT
=========================================

The chopped mode moves the pair's and the mirror's offset and flicker to f_ch, but the ripple it leaves at OUT is still 0.86 to 1.7 mV peak to peak against the 0.5 mV of the chopped configuration's ripple rows. The ripple rows, and the start and chopped wake-up rows that wait for the ripple, stay on signoff/pending. This note gives the design as built, the attempts and their traces, and what is left.

Design as built
---------------

- mf_chop. CH_IN (MI1 to MI4, 3/0.5) switches INP and SENSE onto the pair gates GP and GN on P1 and P2. CH_OUT (MO1 to MO8, 1/0.5) joins the pair drains DP and DN and the mirror drains DA and DB to N1 and MIR on P1 and P2, so the mirror's diode side swaps with the pair. In the dead time the four drains are tied to MIR by series pairs on O1 and O2 (MT1A to MT4B), which are both high only then. Dummies on N1 and MIR, gated by O1 and O2, were tried and taken out (below).
- mf_rrl. A PMOS pair (MS1, MS2) senses N1 against MIR through 8 by 8 um MIM couplings, so their standing difference does not reach the loop. Its drain currents are demodulated on P1 and P2 into a virtual ground X and a mirror diode VR, with the mirror halves swapped on the same phases. An amplifier (MA1, MA2) holds X at VR and CI (2 x 8 by 8 um) integrates. The correction pair (MC1, MC2, 2/8 on 2.5 uA) feeds DN and DP ahead of CH_OUT. MID empties CI and ties the sense gates to MIR while CHOPEN is low, and RUN low turns the loop's 5.5 uA off and opens its output.

CH_OUT on the make-before-break phases
--------------------------------------

The plan put CH_OUT on O1 and O2, so that the drain currents always have a path. During the overlap every CH_OUT switch is on, which joins N1 to MIR through the drains. N1 sits 5 to 13 mV below MIR (the mirror's density is matched to M6, not its level), so N1 is pulled toward MIR twice a period and OUT follows.

Trace at tt, schematic, ideal 10 ns phases, loop off, no mismatch (``open`` deck, 4 us after CHOPEN): N1 0.855 V before the overlap, 0.857 to 0.859 V with MIR 0.858 to 0.861 V during it, and OUT falling 2 mV over the half period. Ripple 2.08 mV peak to peak (1.67 mV at 2 f_ch) and a mean offset of -3.0 mV.

Fix: CH_OUT switches on P1 and P2, and only the drains are tied to MIR in the dead time. N1 floats for the dead time instead. The same run gives 0.70 mV peak to peak, 0.31 mV at 2 f_ch and +0.14 mV of mean offset.

Dead-time ties
--------------

- Without ties the four drains float in the dead time, rise by about 0.3 V and dump their charge on the next phase: MIR 143 mV peak to peak, OUT 8.2 mV.
- The ties inject their own charge into MIR, and the 2 f_ch ripple grows with their width: 0.27, 0.51, 1.82 and 4.1 mV at 2 f_ch for ties of 1, 2, 4 and 8 um. They are 1 um wide.
- CH_IN width moves the charge on the pair gates: 2 f_ch ripple 0.15, 0.27 and 0.39 mV for 3, 4 and 5 um with 1 um ties. CH_IN is 3 um, 2.2 kOhm at ss_hot, 3.15 V and VREF 1.3 V (one device, operating point), so with S_REF's 650 Ohm the input path is 2.85 kOhm against its 3.5 kOhm.
- PMOS cascodes between the pair and CH_OUT were tried against the drains' level swap. They changed the 2 f_ch ripple by less than 10 % and were left out.
- Dummies on N1 and MIR (drain and source on the node, gates on O1 and O2) cut the 2 f_ch ripple from 0.53 to 0.51 mV and the 4 f_ch part from 0.23 to 0.17 mV (tt, schematic, loop off, 2 um ties). On the whole buffer they made most operating points fall back to ngspice's transient, in every bench of both configurations. The first release's linearity sweep then read 2.06 mV of span at ss_cold, from points that had not settled (VREF off by up to 1.2 mV at the divider), and the model's open-loop fit failed at ss_cold. The linearity figure came from the bench in 50 mV steps. An operating point of the schematic at tt and VREF 0.85 V, with signoff's ngspice settings, took 10 s and eight stepping or fallback notes with them and 2.6 s and two without, so they were taken out of the schematic and the layout.

Ripple-reduction loop
---------------------

Sensing was chosen from open-loop runs with an offset of 2 mV placed in series with M1's gates (loop off). Per mV of pair offset the demodulated signal is 0.075 mV on N1 alone, 0.4 mV on MIR and 0.55 mV on N1 against MIR, while the transitions alone give 0.093, 0.062 and 0.030 mV. N1 against MIR has the most signal and the least bias, so the loop senses both.

- **Mirror load as the integrator.** Demodulating into a mirror whose output node carried the integrating capacitor swapped that node between two levels (VI and the diode, 80 mV apart). The switched nodes' capacitance then acted as about 1.25 MOhm across the integrator, its DC gain fell to about 15, and VI ran to 0.2 V whichever sign the correction had.
- **Virtual ground on the make-before-break phases.** With X held at VR by an amplifier, the overlap of O1 and O2 joined X to VR through the sense drains, and the amplifier's offset moved charge into CI at every edge. VI ran to a rail with either sign.
- **Ties and dummies in the loop.** On P1 and P2 with dead-time ties to VR and dummies on X, the loop alone (N1 and MIR held, ideal phases) drifted at 90 mV/us, about 3.6 mV at its input. Without the ties and dummies it drifts at 2.3 mV/us, 0.04 mV at its input, with a 4 uA sense tail, and at 4.6 mV/us with 1 uA. The loop was built with 2 uA.
- **AC coupling.** With the sense gates on N1 and MIR directly, the loop settled with 1.5 mV of demodulated error and left 0.31 mV at f_ch. Through CS1 and CS2 it leaves 0.13 to 0.15 mV (ideal phases).

What is left
------------

With mf_clock's own phases the loop settles within about 8 us at every corner, but the demodulated N1 against MIR settles at 0.54 mV (tt) and 0.60 mV (ss_cold) rather than zero with mismatch seed 5, and at -0.17 mV without mismatch. The transitions of the two edges are not mirror images of each other, and the loop nulls their area together with the offset, which leaves an offset square at OUT.

Figures on the schematic, reltol 1e-4, 20 pF, VREF 0.95 V (``ripple`` deck, 13 us after CHOPEN):

.. list-table::
   :header-rows: 1

   * - Case
     - Peak to peak
     - f_ch
     - 2 f_ch
   * - tt, no mismatch
     - 0.86 mV
     - 0.18 mV
     - 0.08 mV
   * - tt, seed 5
     - 1.33 mV
     - 0.41 mV
     - 0.10 mV
   * - ss_cold, seed 5
     - 1.47 mV
     - 0.55 mV
     - 0.10 mV

The next step would gate the loop's demodulator off for the first 15 to 20 ns of each phase, so that the transitions' area never reaches the integrator. That needs a late phase from mf_clock and was not built.
