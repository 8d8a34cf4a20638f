Transit kick from the NMOS S_REF
================================

With every block extracted and S_REF an NMOS switch, the transit row gave 6.79 mV at ss_cold against 5 mV (4.20 mV at tt, 4.36 mV at ss_hot, 3.85 mV at ff_hot), all in the change from 01 to 10. With the transmission-gate S_REF of the first release it had given 1.67 mV at ss_cold on the extracted decoder.

Cause. When S_REF opens, its channel charge and the fall of its gate through the overlap capacitance land on INP, which floats for the 3 ns until S_IN closes. At ss_cold INP dips by 82 mV and OUT follows by 6.8 mV before S_IN restores it. The PMOS half of the old S_REF injected the opposite charge, so the two halves cancelled.

Tried. A slower fall of EN_REF (a pull-down of two 0.42/20 um NMOS in series in place of mf_inv_drive's) made it worse, 11.6 mV on the schematics at ss_cold, because INP then floats longer while the gate keeps falling through the overlap capacitance. The row is not met at ss_cold yet. A dummy half-size NMOS on INP driven by EN_REF_B, or a small S_REF, would cancel or cut the charge; both are in mf_switch.
