Netlist column of values.csv on the extracted core
==================================================

The netlist column of spec/values.csv reads "schematic" on every line of the sign-off run, although mf_core is extracted with wire R and C in signoff/matin_follower.toml and every bench simulates that extraction. The datasheet could not take the source of its figures from that column.

Cause. In a run where mf_core is extracted and mf_bias, mf_switch and mf_decoder are schematics, signoff writes "schematic" on every line of values.csv and "met on the schematic" in table.md. The run's own netlists folder tells the two apart: it holds mf_core.spice for the extraction, and CELL.schematic.spice for each cell taken from its schematic (mf_core.schematic.spice under ``--schematic``). Seen in ``signoff run signoff/matin_follower.toml`` and in the tt run of ``make characterise``.

Fix. doc/datasheet.py reads the cells' state from the run's netlists folder and prints it as the source of each row, and keeps the values.csv column beside it exactly as signoff wrote it.
