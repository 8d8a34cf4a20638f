Compensation zero below 3 GBW at ss_cold
========================================

The first mf_comp had Rz at 5 um of res_high_po, sized for z/GBW of 3 at tt. The stability bench printed z_over_gbw of 2.00 to 2.14 at ss_cold.

Cause. gm1 peaks at ss_cold (gm/ID of 23.9 against 19.4 at tt), and the high-resistance corner raises Rz there too. Since z/GBW = 1/(gm1 (Rz - 1/gm6)), the zero fell to twice the GBW at the corner the plan names for sizing.

Fix. Rz was cut to 3.5 um. z_over_gbw is now 2.93 at ss_cold, 4.44 at tt and 6.71 at ff_hot (20 pF). The zero moving out costs phase margin at ff_hot (70.8 to 67.6 deg at 50 pF). Settling at ss_hot is 298 ns with this Rz, against 329 ns for the first core before this change and the mirror change, since the slow closed-loop pole now carries less of the step. Figures from ``signoff sim signoff/matin_follower.toml stability --corner C`` and ``settle --corner ss_hot``, schematic.
