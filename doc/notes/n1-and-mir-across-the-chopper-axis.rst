N1 and MIR joined across the chopper's axis
===========================================

The first drawing of CH_OUT was clean in DRC but failed LVS. N1 and MIR were one net, so the N1 end of Rz, the M6 gate and the mirror gates shared it, and the layout had two devices fewer than the schematic. The N1 and MIR dummies on O1 (and those on O2) had become parallel devices, which LVS merged.

Cause. Both rows of CH_OUT reached N1 and MIR on one pair of lines in the middle channel, with N1 above MIR. Under MO1 the upper strip is on N1 and the lower one on MIR, which fits that order. Under MO2 and under MO5 the upper strip is on MIR and the lower one on N1, so the two metal1 pins ran past each other on the same x and overlapped. The short was found by erasing the middle channel's metal2 in horizontal slices of a copy of the GDS and extracting each one.

Fix. Each row now reaches N1 and MIR on lines of its own, on its side of the drain lines (N1 and MIR above DP, DA, DB and DN for the upper row, N1 and MIR below them for the lower row). A pin then never crosses the middle of the channel unless it goes to a drain line, where the two strips on one x carry the same node or do not meet. LVS matches.
