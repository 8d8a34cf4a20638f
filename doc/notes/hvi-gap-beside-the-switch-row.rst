Thick-oxide gap beside the switch row
=====================================

The first mf_switch layout failed the KLayout deck once, at hvi.2a (hvi spacing of 0.7 um), beside S_REF at the left end of the NMOS row. LVS was clean.

Cause. The tap ring of the NMOS row was drawn 1.21 um from S_REF's outer strip. Magic grows the thick-oxide layer around both the device and the ring's tap, and at that distance the two regions end a little apart instead of merging.

Fix. The ring sits 1.145 um from the outer strips on both sides, as in mf_bias and the mirror of mf_core, where the two regions merge. The DRC is clean in both decks.
