Core too narrow for the power straps
====================================

With CORE_UTILIZATION = 30 and no die size, the stock flow stopped at 2_4_floorplan_pdn with PDN-0185. The message gave a width of 12.42 um against a total strap width of 15.2 um and an offset of 13.6 um on met4.

Cause. The decoder synthesises to six gates (51 um2), so a core sized by utilisation is about 12 um wide. The platform's grid puts met4 straps 1.6 um wide at a 27.14 um pitch, the first 13.57 um from the core edge, so a core must be wider than that offset.

Fix. flow/config.mk gives a fixed die of 60 by 60 um with the core 5 um inside it, at a placement density of 0.4. The flow then routes with no violation (flow bench, ``signoff sim signoff/matin_follower.toml flow --out build/sim-flow``).
