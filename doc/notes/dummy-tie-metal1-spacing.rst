Dummy ties closer than the metal1 spacing
=========================================

The first layout tied each one-finger dummy of the pair and the mirror with the same gate bar as the active units, plus one metal1 jumper from each strip to the bar. Magic (met1.2, 72 edges) and the KLayout deck (m1.2, 16 places) reported metal1 spacing errors at all four dummies.

Cause. The gate bar stops 0.2 um inside the outer strips. On a one-finger device that leaves its end 0.085 um from the jumper on the strip beside it, against 0.14 um.

Fix. Each dummy is now tied by one metal1 patch across both strips and its gate contact. The DRC is clean in both decks.
