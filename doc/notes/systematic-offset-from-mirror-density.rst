Systematic offset from the mirror's current density
===================================================

With no mismatch, the output sat 0.84 mV below VREF at tt and 1.65 mV below at ff_hot. Under the offset row's 30 mismatch samples, tracking at ff_hot reached 5224 uV in one sample, against its 5000 uV limit.

Cause. At balance N1 must sit at M6's gate voltage for 180 uA, while the mirror sets N1's quiescent level from the diode M3 at 10 uA. The mirror was one 20/4 um device a side (5 squares, 2 uA a square) and M6 is 400/1 um (0.45 uA a square), so M3 ran at about 4.4 times M6's current density. The two gate voltages differ by some tens of millivolts, and the first stage's gain turns that into the input offset, which grows where the gain falls (ff_hot).

Fix. M3 and M4 are now four 15/3 um units each, 60/3 um a side (0.5 uA a square, close to M6). The systematic offset is -0.05 mV at tt and -0.15 mV at ff_hot on the extracted core, inside the systematic_offset row's 0.5 mV at every corner. The longer mirror lowers the mirror pole to about 8 GBW at tt, and the phase margin at ff_hot and 50 pF stays at 66.9 deg on the schematic and 67.1 deg on the extraction. The units also give the mirror the common-centroid arrangement it lacked (design review, DR15). Figures from the CI run and from ``signoff sim signoff/matin_follower.toml loop_op --corner C --schematic``.
