Quoted parameters in the cell netlist
=====================================

With S_REF found by its nets, the first noise run stopped with "no transistor of mf_switch joins inp and vref", although XMNR sits between exactly those nets.

Cause. xschem writes the junction sizes as quoted expressions with spaces (ad='int((nf+1)/2) * W/nf * 0.29'). Split on blanks, those pieces counted as extra nodes, so the line no longer looked like a four-terminal device.

Fix. The noise script splits a netlist line as the schematic tests do, keeping name='...' whole. A unit case holds XMNR with such a parameter.
