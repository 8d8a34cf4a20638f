One-sided gate contact moves the diffusion
==========================================

The first layout of mf_decoder failed Magic's and KLayout's metal1 width and spacing rules in the qualifying timers, where the m1 bar joining the two charging gates met the gate contacts only in part.

Cause. The script placed each device with a gate contact on one side only (topc 0 for a PMOS, botc 0 for an NMOS) as if its diffusion were centred on the cell's origin. The generator then moves the diffusion off the origin, 0.18 um up in a PMOS and 0.155 um down in an NMOS, so every gate contact sat that far from where the bars were drawn.

Fix. The device procedure places the cell with those offsets, so the diffusion edges fall on the row's lines (NMOS from 1.6 um, PMOS from 9.0 um). DRC is clean in both decks.
