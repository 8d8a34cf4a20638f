Amplifier core layout
=====================

mf_core is drawn by one Magic Tcl script, layout/mf_core.tcl, which places the PDK's own device generators (``magic::gencell sky130::...``) and draws every wire by coordinates. ``make layout`` runs it in batch and writes build/layout/mf_core.gds. The cell is 172 um by 131 um.

.. image:: img/mf_core_layout.png

The picture is drawn by ``make layout-plot`` (scripts/plot_layout.py, KLayout) from build/layout/mf_core.gds.

Floorplan
---------

The first stage is on the left, the second stage in the middle and the compensation capacitor on the right. The wake devices fill a band of two rows above all three.

- The input pair is one row of eight units of 60/1 um (four fingers each) in the order A B B A A B B A, where A is M1 (gate INP) and B is M2 (gate INN). A one-finger dummy sits at each end with its gate, source and drain on TAIL. The row has its own n-well and n-tap ring on TAIL.
- The mirror is one row below the pair, ten units of 15/3 um in the order dummy M3 M4 M4 M3 M3 M4 M4 M3 dummy. The dummies have gate, source and drain on VSS, so LVS drops them. A p-tap ring on VSS surrounds the row.
- The tail M5, the VBP diode and the power-down pull-up sit above the pair in a VDD n-well with its own ring. TAIL comes down to the pair on metal3 at the row centre.
- M6 (twenty fingers of 20/1 um) sits beside the mirror. Rz (4.6 um long) and the plate switch XSCC (two fingers of 10/0.5 um) stand one above the other in the gap between the first stage and M6, each in its own p-tap ring. M7 is three rows of twelve fingers above M6 in a VDD n-well, and its gate bars climb to the G7 column on metal3 at the left end of the rows.
- Cc is a 3 by 3 array of 21 by 21 um MIM units beside the second stage. One metal3 sheet joins the bottom plates on OUT, and a metal4 bar above the array joins the top plates on CP.
- The lower wake row holds three groups side by side: XHP alone in an n-well and n-tap ring on HT, the NMOS devices in a p-tap ring, and the large PMOS devices (the follower, the replica and the plate restore) in a VDD n-well. The upper row holds the small PMOS devices and the tail keeper XK1 to XK4 in one VDD n-well. Matched pairs stand side by side with the same orientation. A tap bar stands beside XR6 and beside XFB so that no diffusion is more than 15 um from a tap.

In each row of the amplifier the sources and drains are strapped by metal2 bands that run across every finger, with a via only where the finger belongs to the band's net. The gates of one unit are joined by a metal1 bar over their contacts (top for A, bottom for B), and each bar drops to the INP or INN line.

The wake devices have gate contacts on their top ends only. Each strip drops on metal1 to a metal2 track below its row, each gate bar rises to a track above, and a metal3 column joins the tracks of one net from row to row. The script lists the tracks of each row and the x of each column. The columns of ICORE, PDB, TAIL, INP, N1, G7, WB, CP and OUT come up from the amplifier, so the wake band adds no wire inside the amplifier's rows. VDD reaches the band on a metal1 strap from the M7 ring, and VSS on one from the XSCC ring.

N1 leaves the pair on its metal2 band, comes down on metal3 at the right end of the rows to the M4 drains, and runs on metal2 to Rz and the gate bar of M6. The same metal3 column rises to the wake band, where the follower output (XFB and XFN2) joins it through one via2 on a track of its own. NX runs on metal2 from Rz to the middle strip of XSCC, and CP climbs from the outer strips to the metal4 bar.

Labels
------

.. list-table::
   :header-rows: 1

   * - Net
     - Layer
     - Kind
   * - VDD
     - metal1, bias ring
     - port 1
   * - VSS
     - metal1, rail along the bottom
     - port 2
   * - INP
     - metal2, left edge
     - port 3
   * - INN
     - metal2, left edge
     - port 4
   * - OUT
     - metal3, strap beside M7
     - port 5
   * - ICORE
     - metal2, VBP line
     - port 6
   * - PD
     - metal3, top edge
     - port 7
   * - PDB
     - metal2, above the bias row
     - port 8
   * - HEAD
     - metal3, top edge
     - port 9
   * - W
     - metal3, top edge
     - port 10
   * - WB
     - metal3, top edge
     - port 11
   * - N1
     - metal2, line to M6
     - net label
   * - MIR
     - metal3, between the rows
     - net label
   * - NX
     - metal2, between Rz and XSCC
     - net label
   * - CP
     - metal3, column above XSCC
     - net label
   * - TAIL
     - metal3, column above the pair
     - net label
   * - G7
     - metal3, column beside M7
     - net label
   * - HD
     - metal3, detector column
     - net label

PD (port 7) moves to the top edge on metal3 with the other wake inputs. Benches can probe N1, MIR, NX, CP, TAIL and G7 on the extraction (``v(xdut.xcore.n1)``, ``v(xdut.xcore.g7)`` and so on). Every other inner net is renamed by the extraction. HD is labelled for the noise bench, which leaves out the kit's unusable terms of the two devices it gates.

Results
-------

Figures are from ``signoff run signoff/mf_core.toml`` on the extracted layout, with wire resistance (``parasitics = "rc"``). DRC finds no error in the KLayout deck or in Magic's full rules, and LVS matches 73 devices and 11 ports. The extraction adds 2257 fF of wiring capacitance and 5966 wire resistors (CI run). The cell covers 22556 um2.

Phase margin of the core alone as a follower (core_stability, Tian probe, W closed), in degrees:

.. list-table::
   :header-rows: 1

   * - Corner
     - 5 pF
     - 20 pF
     - 50 pF
   * - tt
     - 93.5
     - 86.4
     - 74.1
   * - ss_cold
     - 99.9
     - 93.6
     - 82.2
   * - ss_hot
     - 94.7
     - 88.6
     - 77.6
   * - ff_hot
     - 88.9
     - 81.2
     - 68.2

The whole-buffer stability bench gives 74.2 deg at tt and 68.4 deg at ff_hot with 50 pF, with the core's capacitance extraction (CI run).

Planted fault
-------------

tests/faults/layout_mirror_gate_open.patch leaves out the via1 between the mirror gate bar and the MIR pad. LVS then finds the mirror gates and the M3 drains on a net of their own, apart from the M2 drains.

Chopper clock
-------------

mf_clock is drawn by layout/mf_clock.tcl into build/layout/mf_clock.gds as one row of 38 devices, 90.5 um by 16.7 um. The row follows the gate cells of mf_decoder: the VSS p-tap and rail at the bottom, NMOS diffusion from 1.6 um, a middle band for the gate lines and input pads, PMOS diffusion from 9.0 um in one n-well along the row, and the VDD n-tap and rail on top. The devices are drawn flat in the top cell.

- From the left stand the MID inverter, the RUN NOR, the RUNB inverter, the clock NAND and its inverter. The phase loop follows in the order P2 delay, P1 NAND, P1 and O2 drivers, P1 delay, P2 NAND, P2 and O1 drivers.
- Each delay stands just left of the NAND that it feeds. Its switch, its 0.42/7 um PMOS and its 0.42/0.5 um PMOS lie in series in the PMOS row, and the reset NMOS sits below the last one, so P1_OFF and P2_OFF are one short column each.
- The two VSS gates of a delay share one metal1 bar along their contacts, which drops to the rail under the long device, where the NMOS row is empty.
- Every pin is a metal2 pad on a strip or at the input pad level. It climbs on metal3 to a metal4 track in the middle band (3, 4, 5, 6 or 8 um up), and nets share a track where their spans leave 1 um between them. The script stops if two nets' metal3 columns come closer than 0.9 um.

The loop closes from the P2 driver at the right end back to the P2 delay, and CLK runs from the clock inverter to the P2 NAND, so P2 (16 fF) and CLK (11 fF) carry the most wiring. The delayed nodes carry 5.9 fF each.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Index
   * - VDD, VSS
     - metal1 rails, left end
     - 1, 2
   * - CHOPCLK, CHOPEN, PD
     - metal4 track, its left end
     - 3 to 5
   * - P1, P2, O1, O2
     - metal4 track, its left end
     - 6 to 9
   * - RUN, RUNB, MID
     - metal4 track, its left end
     - 10 to 12

``signoff run signoff/mf_clock.toml`` finds no DRC error in the KLayout deck or in Magic's full rules, and LVS matches 38 devices and 12 ports. The extraction (``parasitics = "rc"``) adds 171 fF of wiring, 93 fF of it on signal nets. The clock_phases figures on the extraction at 10 MHz are:

.. list-table::
   :header-rows: 1

   * - Corner
     - Dead time
     - O1 and O2 overlap, least
     - Supply current
   * - tt
     - 10.46 to 10.78 ns
     - 10.31 ns
     - 11.7 uA
   * - ss_cold
     - 10.52 to 10.82 ns
     - 10.35 ns
     - 10.8 uA
   * - ss_hot
     - 14.72 to 15.15 ns
     - 14.61 ns
     - 11.1 uA
   * - ff_hot
     - 9.99 to 10.32 ns
     - 9.89 ns
     - 12.9 uA

At 8 and 12 MHz the dead time stays within 9.98 to 15.19 ns at tt, ss_hot and ff_hot. The schematic alone gives 5.9 to 9.0 ns, because the delayed nodes then carry no wiring. The 200 fF of bench loads draw 6.6 uA at 3.3 V and 10 MHz by themselves, so the supply current cannot come down to 6 uA with these loads. The cell's own gates and wiring add about 5 uA at tt.
