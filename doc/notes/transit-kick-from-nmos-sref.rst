Transit kick from the NMOS S_REF
================================

With every block extracted and S_REF an NMOS switch, the transit row gave 6.79 mV at ss_cold against 5 mV (4.20 mV at tt, 4.36 mV at ss_hot, 3.85 mV at ff_hot), all in the change from 01 to 10. With the transmission-gate S_REF of the first release it had given 1.67 mV at ss_cold on the extracted decoder.

Cause. When S_REF opens, its channel charge and the fall of its gate through the overlap capacitance land on INP, which floats for the 3 ns until S_IN closes. At ss_cold INP dips by 82 mV and OUT follows by 6.8 mV before S_IN restores it. The PMOS half of the old S_REF injected the opposite charge, so the two halves cancelled.

Tried. A slower fall of EN_REF (a pull-down of two 0.42/20 um NMOS in series in place of mf_inv_drive's) made it worse, 11.6 mV on the schematics at ss_cold, because INP then floats longer while the gate keeps falling through the overlap capacitance.

Fix. mf_switch now has a dummy NMOS (MND, 5/0.5 um) beside S_REF, with its source and drain on INP and its gate on EN_REF_B, which is a port of the cell again. EN_REF_B rises as EN_REF falls, so the dummy takes from INP about the charge that S_REF leaves there. It is half of S_REF's width at the same length, because S_REF hands roughly half of its channel charge to each side and the dummy's gate overlaps INP on both edges. S_REF keeps its size and its on-resistance. On the extracted cells the row now gives 2.07 mV at ss_cold, 1.61 mV at tt, 1.55 mV at ss_hot and 1.22 mV at ff_hot (0.69 mV at ss_cold for 01 to 10 with TM1 first).

The worst case is now the change from 10 to 01. On leaving 10, EN_REF_B falls one gate delay before EN_REF rises, and the dummy returns its charge to INP while INP floats. A wider dummy cancels more of the 01 to 10 kick but adds to this one, so half width is kept. LVS keeps the dummy on both sides and matches.
