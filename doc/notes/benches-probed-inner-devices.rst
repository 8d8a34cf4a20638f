Benches that probed inner devices
=================================

With mf_core extracted, the phase_margin row printed "not measured: 3 of 3 runs gave no value". The offset bench failed the same way.

Cause. The stability bench read gm6, the pair's gm, Rz and Cc by their instance names (``@m.xdut.xcore.x2.xm6...``), and the margin script stopped when any of them was missing. The offset bench read ``v(xdut.xcore.x1.mir)``. Magic's extraction renumbers the devices and flattens the inner nets, so those names no longer exist.

Fix. A bench that holds a row probes only the ports of mf_core and the two nets labelled in its layout, N1 and MIR (``xdut.xcore.n1``, ``xdut.xcore.mir``). The margin comes from the Tian probe alone. The operating-point figures (gm6, gm1 and gm/ID, Rz, Cc, z_over_gbw and the mirror pole) moved to the loop_op bench, which has no row and is run with ``--schematic``. Every row of the project configuration now gives a figure on the extraction.
