Unknowns counted within one time slot
=====================================

The first run of the logic testbench gave failures = 0 but unknowns = 8, two for each code in the start-up test.

Cause. The watch counted an unknown output on every output change once the pins were known. When the pins go from x or z to a code, EN_REF settles first and EN_REF_B follows it one delta cycle later in the same time slot. The watch saw the outputs in between, with the complements still x. No simulated time passes with an unknown output.

Fix. The watch now looks 1 ps after each change. The testbench gives unknowns = 0 on the RTL (rtl bench, ``signoff sim signoff/matin_follower.toml rtl --out build/sim-rtl``). An output that stays unknown is still counted, at each check and by the watch. The test with PD tied to x in code 10 and the test with PDB left floating both give unknowns above zero (tests/test_rtl_bench.py).
