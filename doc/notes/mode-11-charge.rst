Charge dumped on OUT at mode 11
===============================

With another driver holding the line at 0.95 V through 1 kOhm (pd_charge record), entering mode 11 pulled OUT down by 105 mV at ss_cold and 75 mV at ff_hot, and leaving it pushed OUT up by about 200 mV for half a microsecond.

Cause. On entry, M8 pulled N1 from its operating level to VSS in about 60 ns, and Cc carried that step onto OUT before M7 was off. On exit, N1 starts from VSS with M6 off while M7 is already sourcing 180 uA. N1 recovers only as fast as the tail current and Cc allow, so M7's current goes into the line until M6 takes it over. The charge is roughly (I7 / I5) Cc V(N1), 92 pC at ss_cold and 58 pC at ff_hot.

Fix. M8 is now 1/3 um in place of 1/0.5 um. N1 falls in 0.30 us instead of 0.07 us, and the entry dip halves (45 mV at ss_cold, 42 mV at ff_hot). The same change halves the disturbance of a mode change that passes through 11 (decode_skew record, 181 to 94 mV at ss_cold). No small change softens the exit. Clamping NX in place of N1 made the entry worse and left the exit alone, and a longer M8 does not touch it. The exit would need M7 to come on after N1 has recovered, for example a slow filter on M7's gate, which is a larger change than this review asked for. The exit charge is stated in the README. Figures from ``make records`` (pd_charge and decode_skew), extracted core.
