The unpowered bench and the corner supply
=========================================

The first run with the vref_unpowered row ended in SIGNOFF ERROR: the deck of the bench never uses {vdd}, which the corners set.

Cause. The bench holds VDD at 0 V on purpose, so it has no use for the corner's supply. signoff takes a deck that ignores {vdd} for a mistake unless the row says why.

Fix. The row gives its reason: the supply is held at 0 V, while the process and the temperature of each corner still apply.
