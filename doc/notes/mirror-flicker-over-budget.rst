Mirror flicker over the noise budget
====================================

The first mf_stage1 had its NMOS mirror (M3, M4) at W 10 um and L 2 um. The noise bench gave 24.3 nV/rtHz at 100 kHz at tt and 27.1 at ss_hot, against the plan's 17 and 21. The row (40 nV/rtHz) was met, but the budget was not.

Cause. The mirror devices gave 13.7 nV/rtHz each at 100 kHz, most of it flicker. The plan counted about 7 nV/rtHz of flicker for the pair and the mirror together, and 20 um2 of thick-oxide gate is too little for that.

Fix. We kept W/L, and so gm3 and the headroom, and made the mirror 20/4 um (80 um2). The noise fell to 17.5 nV/rtHz at tt and 20.4 at ss_hot, and the offset sigma from 1.71 to 1.23 mV. The extra gate capacitance costs about 2 deg of phase margin at 50 pF. Figures from ``signoff sim signoff/matin_follower.toml noise --corner tt`` and the CI run, schematic.
