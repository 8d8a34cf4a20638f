Stepped via pads left apart
===========================

The nulling resistor's NX end climbs from metal1 to metal4 through three cuts, each placed 0.7 um above the one before. Magic (met3.2) and the KLayout deck (m3.2) reported metal3 spacing errors at the climb.

Cause. Only the pad of each cut was drawn, so the metal3 pads of via2 and via3 stood 0.2 um apart, under the 0.3 um spacing. The metal2 pads were apart too, which left NX open inside the climb. That gap was legal at 0.2 um, so DRC saw only the metal3 one.

Fix. The upper metal of each step now runs on over the next pad.
