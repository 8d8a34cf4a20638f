Amplifier core layout
=====================

mf_core is drawn by one Magic Tcl script, layout/mf_core.tcl, which places the PDK's own device generators (``magic::gencell sky130::...``) and draws every wire by coordinates. ``make layout`` runs it in batch and writes build/layout/mf_core.gds. The cell is 206 um by 170 um.

.. image:: img/mf_core_layout.png

The picture is drawn by ``make layout-plot`` (scripts/plot_layout.py, KLayout) from build/layout/mf_core.gds.

Floorplan
---------

The first stage is on the left with the input chopper CH_IN at its left end and the output chopper CH_OUT at its right end. The second stage is in the middle and the compensation capacitor on the right. The ripple-reduction loop is the lowest row of a band above all of these, and the wake devices fill the two rows above it.

- The input pair is one row of eight units of 60/1 um (four fingers each) in the order A B B A A B B A, where A is M1 (gate GP, drains DP) and B is M2 (gate GN, drains DN). A one-finger dummy sits at each end with its gate, source and drain on TAIL. The row has its own n-well and n-tap ring on TAIL.
- The mirror is one row below the pair, ten units of 15/3 um in the order dummy M3 M4 M4 M3 M3 M4 M4 M3 dummy. M3 drains on DA and M4 on DB, and all eight gates are on MIR. The dummies have gate, source and drain on VSS, so LVS drops them. A p-tap ring on VSS surrounds the row.
- CH_IN stands left of the pair in its own p-tap ring, mirrored about the pair's centre line (y = 22 um). MI1 (INP to GP, P1) stands over MI3 (INP to GN, P2), and MI4 (INN to GP, P2) over MI2 (INN to GN, P1), so the P1 and P2 switch of each input are mirror images. The gates face away from the axis and reach the P1 and P2 verticals between CH_IN and the pair.
- CH_OUT stands between the pair and Rz in its own p-tap ring, as two rows of eight devices mirrored about the same centre line, with an empty place at each row end where dummies on N1 and MIR stood before they were taken out of the circuit. The upper row holds the P1 switches and the O1 ties, with their gates on top. The lower row holds the P2 switches and the O2 devices, with their gates underneath, and each device stands over its mirror image. The two ties of each drain node join on their TD strips by one metal1 bar across the axis.
- The tail M5, the VBP diode and the power-down pull-up sit above the pair in a VDD n-well with its own ring. TAIL comes down to the pair on metal3 at the row centre.
- M6 (twenty fingers of 20/1 um) sits right of the mirror, beyond CH_OUT. Rz (4.6 um long) and the plate switch XSCC (two fingers of 10/0.5 um) stand one above the other in the gap between the first stage and M6, each in its own p-tap ring. M7 is three rows of twelve fingers above M6 in a VDD n-well, and its gate bars climb to the G7 column on metal3 at the left end of the rows.
- Cc is a 3 by 3 array of 21 by 21 um MIM units beside the second stage. One metal3 sheet joins the bottom plates on OUT, and a metal4 bar above the array joins the top plates on CP.
- The loop row holds its NMOS devices in a p-tap ring and its PMOS devices in a VDD n-well, followed by four 8 by 8 um MIM units: CS1, CS2 and the two units of the integrator capacitor CI. The matched pairs (MS1 and MS2, MA1 and MA2, MC1 and MC2, MMA and MMB) stand side by side with the same orientation. Tap bars stand before MA1 and before MS1 so that no diffusion is more than 15 um from a tap.
- The lower wake row holds three groups side by side: XHP alone in an n-well and n-tap ring on HT, the NMOS devices in a p-tap ring, and the large PMOS devices (the follower, the replica and the plate restore) in a VDD n-well. The upper row holds the small PMOS devices and the tail keeper XK1 to XK4 in one VDD n-well. Matched pairs stand side by side with the same orientation. A tap bar stands beside XR6 and beside XFB so that no diffusion is more than 15 um from a tap.

In each row of the amplifier the sources and drains are strapped by metal2 bands that run across every finger, with a via only where the finger belongs to the band's net. The gates of one unit are joined by a metal1 bar over their contacts (top for A, bottom for B), and each bar drops to the GP or GN line. The GP and GN lines run left to CH_IN. The DP and DN bands leave the pair on the right at 0.8 um above and below the centre line and continue into CH_OUT's middle channel, and the DA and DB bands of the mirror run right under CH_OUT and climb into it on metal3.

The devices of the loop and wake rows have gate contacts on their top ends only. Each strip drops on metal1 to a metal2 track below its row, each gate bar rises to a track above, and a metal3 column joins the tracks of one net from row to row. The script lists the tracks of each row and the x of each column, and it stops if two nets on one track line or two columns come too close. CH_OUT uses the same tracks and columns, with its middle channel shared by both rows. Each row of CH_OUT reaches N1 and MIR on lines on its own side of the drain lines, because in CH_OUT a strip on N1 stands over one on MIR and the reverse. The columns of ICORE, PDB, TAIL, INP, N1, MIR, DP, DN, G7, WB, CP and OUT come up from the amplifier, and P1, P2, O1, O2, RUN, RUNB and MID run from their tracks to the top edge. P1 and P2 also run on metal2 above the pair to the verticals of CH_IN, and swap heights halfway along GP so that GP sees both alike. In CH_OUT, MIR, DP, DN and N1 stand left of a metal3 shield column on VSS and the four phase columns right of it, and P1 and O1 run down past the axis channel as far as P2 and O2, so every track that crosses the channel passes both phases of a pair. In the loop row the RVR gate track lies between the P1 and P2 tracks, and MIR is kept off the RUNB track. VDD reaches the loop's PMOS ring on a metal1 strap from the M7 ring, and VSS reaches its NMOS ring on one from the CH_IN ring, which is tied to the VSS rail. Further straps carry both up to the wake rows.

Each MIM unit of the loop meets its bottom-plate net (GS1, GS2 or X) at the plate's left edge, where that net's column stands. The top plates rise on metal4 and run left above the units to the N1, MIR and VI columns.

N1 leaves CH_OUT on its column and runs on metal2 below CH_OUT to Rz and the gate bar of M6, so the N1 switches of CH_OUT sit between the first stage and M6. The same metal3 column rises to the wake band, where the follower output (XFB and XFN2) joins it through one via2 on a track of its own. MIR leaves the mirror gate bar through one via1 and runs on metal2 to its column in CH_OUT. NX runs on metal2 from Rz to the middle strip of XSCC, and CP climbs from the outer strips to the metal4 bar.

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
     - metal3, left edge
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
   * - P1, P2
     - metal3, top edge
     - ports 12, 13
   * - O1, O2
     - metal3, top edge
     - ports 14, 15
   * - RUN, RUNB, MID
     - metal3, top edge
     - ports 16 to 18
   * - N1
     - metal2, line to M6
     - net label
   * - MIR
     - metal2, line from the mirror gates
     - net label
   * - GP, GN
     - metal2, gate lines left of the pair
     - net label
   * - DP, DN
     - metal2, drain bands of the pair
     - net label
   * - DA, DB
     - metal2, drain bands of the mirror
     - net label
   * - VI
     - metal3, loop column at the CI route
     - net label
   * - X
     - metal3, loop column at CI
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

PD (port 7) moves to the top edge on metal3 with the other wake inputs. Benches can probe N1, MIR, NX, CP, TAIL, G7, GP, GN, DP, DN, DA, DB, VI and X on the extraction (``v(xdut.xcore.n1)``, ``v(xdut.xcore.g7)`` and so on). Every other inner net is renamed by the extraction. HD is labelled for the noise bench, which leaves out the kit's unusable terms of the two devices it gates.

Results
-------

Figures are from ``signoff run signoff/mf_core.toml`` on the extracted layout, with wire resistance (``parasitics = "rc"``). DRC finds no error in the KLayout deck or in Magic's full rules, and LVS matches 136 devices (parallel ones as one), 74 nets and 18 ports. The extraction adds 3093 fF of wiring capacitance. The cell covers 35047 um2.

Phase margin of the core alone as a follower (core_stability, Tian probe, W closed, chopper at rest in P1, loop off), in degrees:

.. list-table::
   :header-rows: 1

   * - Corner
     - 5 pF
     - 20 pF
     - 50 pF
   * - tt
     - 89.4
     - 82.1
     - 69.6
   * - ss_cold
     - 95.6
     - 89.1
     - 77.5
   * - ss_hot
     - 90.5
     - 84.3
     - 73.2
   * - ff_hot
     - 84.9
     - 76.9
     - 64.0

The worst case is 64.0 deg at ff_hot with 50 pF, against 68.2 deg before the chopper. The same deck with the loop running (RUN high) or the chopper at rest in P2 moved no figure by more than 0.5 deg. The whole-buffer stability bench was not rerun.

Planted fault
-------------

tests/faults/layout_mirror_gate_open.patch leaves out the via1 between the mirror gate bar and the MIR line. LVS then finds the eight mirror gates on a net of their own, apart from MIR, where CH_OUT and the loop meet them.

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
