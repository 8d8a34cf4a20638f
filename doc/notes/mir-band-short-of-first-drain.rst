MIR band short of the first M2 drain
====================================

LVS found seven distinct pfet_g5v0d10v5 devices in the layout against six in the schematic. One finger of M2 had its drain on a net of its own, and TAIL had an extra device.

Cause. The metal2 band that collects the M2 drains on MIR started at x = 5.3 um, where the MIR connection from the mirror lands. The via pad on the first drain strip of the first B unit ends at 5.16 um, so that strip never reached the band.

Fix. The band now starts at the pad of that strip. LVS matches.
