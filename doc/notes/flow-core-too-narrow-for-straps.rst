Core too narrow for the power straps
====================================

With CORE_UTILIZATION = 30 and no die size, the stock flow stopped in floorplanning at 2_4_floorplan_pdn with PDN-0185 (insufficient width, 12.42 um, for the met4 straps of the grid).

Cause. The decoder synthesises to six gates (51 um2), so a core sized by utilisation is about 12 um wide. The sky130hd grid places met4 straps 1.6 um wide at a 27.14 um pitch with a 13.6 um offset, and they need more width than that.

Fix. flow/config.mk gives a fixed die of 60 by 60 um with the core 5 um inside it, at a placement density of 0.4. The flow then routes with no violation (flow bench, ``signoff sim signoff/matin_follower.toml flow --out build/sim-flow``).
