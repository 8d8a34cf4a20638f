Passives the kit cannot draw as sized
=====================================

Rz and R_ISO were res_high_po at W = 1 um, and Cc was one 63 x 63 um MIM. The schematic simulated, but neither could be drawn as sized.

Cause. Magic's res_high_po generator draws only the widths 0.35, 0.69, 1.41, 2.85 and 5.73 um, and a cap_mim_m3_1 unit is at most 30 x 30 um. The schematic symbols accept any size.

Fix. Rz and R_ISO are res_high_po_1p41, at L = 5.38 um (1.52 kOhm at tt) and L = 56.86 um (13.4 kOhm). Cc is a 3 x 3 array of 21 x 21 um units, 8.05 pF at tt. z_over_gbw stays at 2.93 at ss_cold (loop_op, schematic), and R_ISO plus S_OUT measures 12.6 to 17.2 kOhm over the four corners (switch_ron record). LVS of mf_core matches the resistor and the nine MIM units.
