Comparison read as an output redirect
=====================================

The first run of the decode bench with the RTL as its reference gave "ambiguous output redirect" eleven times, and signoff voided the run.

Cause. The line that reads the TM pins as a code compared each pin with half the rail using ``>``. In an ngspice control block, ``>`` on a command line is an output redirect, so the comparison was never made and a file named rail was written in the run folder.

Fix. The deck compares with ``gt``. The bench then gave errors = 0 at tt (``signoff sim signoff/matin_follower.toml decode --corner tt --out build/sim-decode -j 2``).
