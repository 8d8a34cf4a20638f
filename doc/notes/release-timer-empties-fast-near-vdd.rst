Release timer empties fast near VDD
===================================

The first cut of mf_hold emptied its timer node X through two 0.5/20 um NMOS in series, the mirror of the two charging PMOS, with the 5/20 um PMOS capacitor of mf_qualify alone on X. On the gate by itself at the four corners, the release took only 0.13 to 0.20 us, and a 100 ns pulse out of the code pulled X from VDD down to 1.57 V at ss_cold, a few hundred millivolts above the first inverter's threshold.

Cause. The NMOS pair carries about twice the current of the PMOS pair, and MCT is a PMOS with its source and drain on VDD, so it is inverted only while X is more than about 0.9 V below VDD. On the way down from VDD, X first crosses that band with little more than the wiring on it. Three NMOS in series still gave 0.18 to 0.32 us, and X fell to 2.10 V for the same pulse at ss_cold.

Fix. A 4/10 um NMOS capacitor (MCN) to VSS now sits on X beside the three NMOS in series, and it is inverted over the whole of the fall to the threshold. The release is 0.29 to 0.50 us on the extracted decoder (decoder_block bench, ``signoff run signoff/mf_decoder.toml``), and a 100 ns pulse leaves X above 2.6 V at every corner on the gate alone. MCN also loads the rise above 0.9 V, so t_q went up from 0.53 to 0.77 us to 0.73 to 1.06 us, still inside the 0.3 to 1.5 us rows.
