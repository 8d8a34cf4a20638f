VSS rail over the lower gate contacts of M6
===========================================

The first extraction merged N1 into VSS. LVS listed the M6 gate, the M4 and M8 drains, the M1 drains and one end of Rz on the VSS port. DRC was clean, since the overlap is legal.

Cause. The VSS rail was drawn up to y = -9.3 um along its whole length so that it would overlap the bottom bar of the mirror's tap ring. Under M6 it also covered the gate contacts that the generator draws at the bottom end of every finger (-9.39 to -9.16 um), and so tied N1 to VSS. The short was found by cutting the N1 wire in a flattened copy and selecting each piece's net in Magic.

Fix. The rail now stops at -10.2 um, and only a short raised piece under the mirror ring reaches -9.3 um. LVS matches.
