Wake window of mf_core
======================

Every mode change now stays inside the loop's linear range. M6's gate is at its operating level when M7's current arrives, and the charge that restores N1 and Cc is delivered while the loop holds OUT. The circuit is mf_wake under mf_core, Cc's switch in mf_core's SPICE, and the wake timer in mf_decoder.

Design
------

- PD is qualified both ways in the decoder. W opens at once when PD asserts and at power-up, and closes three mf_qualify times after PD has fallen with HEAD high.
- A headroom detector (MHT, MHP, MHB, MHR, MHM) compares the current of a tail and pair replica, whose pair device has four times the pair's current density and its own well, with half of it. HEAD is low with no bias, in mode 11 and until the replica steers. MHC delays HEAD by about 0.1 us after the bias returns.
- M7 runs from its own diode MD7, fed by a copy of ICORE once HEAD is high (or W has closed), through MRF, about 100 kOhm against M7's gate, so M7 ramps over a few hundred nanoseconds.
- While W is open, a replica of four M7 units (MRP) drives MR6, M6 scaled by nine, and a transconductor of about 1 mS (MFT to MFN2) holds N1 at VR. N1 is held low until HEAD rises. MSA keeps VR near threshold before M7's current arrives, and MSB returns the image of that current in M6 to OUT.
- Cc's switch opens in step with W, before N1 is pulled down, so the plate CP keeps its level in mode 11. During W a bounded transconductor (MOT to MON2, 20 uA at M7's full current) brings CP to N1, and the switch closes when W closes.
- Four 0.42/20 um PMOS in series keep about 0.2 uA in the tail during mode 11, so the pair's well stays near its operating level.

Failures met on the way
-----------------------

Each was found on the schematic with the decoder's timer built from the existing gates, OUT set by .ic, and traced before the change.

- **Replica current as the follower's bias.** A follower NMOS onto N1 with a sink on VR carried k times M7's current, so it held nothing before M7 started. At ss_cold the tail started while M7 was off, the pair lifted N1 to 0.96 V, M6 drew 168 uA and OUT fell from 0.95 to 0.69 V. The follower became a transconductor with its own tail on VBP.
- **HEAD oscillated.** With M7's gate joined to VBP through a switch, M7's 1 pF of gate pulled VBP up to near VDD on every join, the detector lost its bias, HEAD fell and the switch opened again (ICORE swinging 1.7 to 2.7 V, W never closing). M7 got its own diode fed from a copy of ICORE, so VBP no longer moves.
- **Replica lag.** With M7's gate following its diode in 50 ns, the replica node VR (0.25 pF) charged from a ninth of M7's current and lagged. At 2.2 us M7 gave 8 uA and VR was 13 mV, so M6 was off and OUT rose to 1.03 V. MRF now ramps M7 over about 0.5 us, MSA keeps VR near threshold and MHC holds HEAD until VR has settled.
- **Tail start kick.** In mode 11 the tail node rested at 0.44 V (ss_cold). On a wake it rose to 2.13 V in 70 ns and lifted a floating OUT by 31 mV through the pair's gate to well capacitance, before the loop could act. The tail keeper holds it at 1.96 V, and the kick falls to about 4 mV.
- **Detector at ff_hot.** A diode load on the detector node reached only 1.4 V at ff_hot against the inverter's 1.73 V, so HEAD never rose and M7 stayed off. The detector became a current comparison against half its own current.
- **Entry droop at ss_hot.** With M7's gate pulled up and N1 pulled down by PD, and Cc's switch opened by W a few gate delays later, N1's fall reached OUT through Cc before the switch opened: 35 mV, and 65 mV with a stronger pull-down. M7's pull-up and N1's pull-down now act only once W is open, in step with the switch: 4 to 11 mV.
- **Plate not restored at ss_cold.** With two timer stages W closed after 1.06 us at ss_cold, when CP was still 0.15 V below N1 (plate starting at VSS), and closing the switch lifted OUT by 121 mV and gave 12.4 pC into a held line. A third stage gives 1.6 to 2.3 us.
- **Kit noise of the detector inverter.** MI1N and MHC sit fully on with no current in mode 00, and the kit gives them a NaN thermal term at every corner, which stopped the noise bench. They carry no signal, so the bench names their gate net HD and the script leaves their terms out.

The trade between MSB and the charge into a held line was set on the schematic: with MSB at 11 um the exit charge reached -10.8 pC at ss_hot, and at 20 um the wake-up overshoot reached 25 mV there. 17 um keeps both inside their rows.
