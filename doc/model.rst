Verilog-A model
===============

model/matin_follower.va is a macromodel of the buffer in mode 00, with SENSE tied to OUT. It is written as the circuit it stands for: the pair as a transconductor that saturates at the tail current, the mirror, N1, the series Rz and Cc from N1 to OUT, and the second stage as a transconductor between a fixed PMOS source current and an NMOS sink. ``make model`` compiles it with OpenVAF into build/model/matin_follower.osdi.

The model has no ideal limiter. Every limit is a tanh or a soft-plus, so that Newton converges in large steps and kicks, and the file uses no event or delay function.

Equations
---------

With V1 the deviation of N1 from its quiescent level:

- Input difference: vd = V(VREF) + offset + en - V(SENSE), where en has the density S(f) = white_density^2 (1 + (flicker_corner / f)^flicker_exponent).
- Pair current: id = rise_current tanh(gm1 vd / rise_current) for vd > 0, and fall_current tanh(gm1 vd / fall_current) below. A positive id drives OUT up.
- Mirror: half of id reaches N1 directly, and half through the mirror, im (1 + s / (2 pi mirror_pole)) = id / 2.
- N1: c1 dV1/dt + V1 / r1 + (V1 - VX) / rz + iclamp = -(id / 2 + im). The clamp holds V1 between -n1_low and +n1_high.
- Compensation: cc d(VX - VOUT)/dt = (V1 - VX) / rz.
- Second stage: io = source_current tanh(-gm2 V1 / source_current) when it sources, and sink_current tanh(-gm2 V1 / sink_current) when it sinks. source_current flows from VDD into OUT and source_current - io from OUT to VSS, so that the sink current never goes negative.
- OUT: the load sees io - (VOUT - VREF) / r2 - c2 dVOUT/dt plus the current through Cc. r2 returns to VREF so that it draws no quiescent current at any reference level.
- Supply: bias_current flows from VDD to VSS besides source_current.

Linearised with C2 = c2 + CL, the open loop from vd to OUT is

   H(s) = gm1 (gm2 + s cc (gm2 rz - 1)) / D(s) x (1 + s / (2 wm)) / (1 + s / wm)

   D(s) = (1/r1 + s c1)(1/r2 + s C2)(1 + s rz cc) + s cc (1/r1 + 1/r2 + gm2 + s (c1 + C2))

so the compensation zero is at -gm2 / (cc (gm2 rz - 1)), in the left half-plane while rz is above 1/gm2. The pole splitting and the third pole of rz and c1 come from D(s), not from separate parameters.

Parameters
----------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Unit
     - Meaning
     - Taken from
   * - offset
     - V
     - Output minus reference
     - Operating point at 0.95 V
   * - white_density, flicker_corner, flicker_exponent
     - V/rtHz, Hz, 1
     - Input-referred noise
     - .noise of the noise bench's own deck, less its 1 kOhm source
   * - gm1
     - S
     - Pair transconductance
     - Open loop, OUT and N1
   * - r1, c1
     - ohm, F
     - N1 to ground
     - Impedance at N1 with OUT held
   * - mirror_pole
     - Hz
     - Mirror pole (doublet with its zero at twice the pole)
     - Open loop, OUT and N1
   * - rise_current, fall_current
     - A
     - Pair current limits, driving OUT up and down
     - Large step, 20 to 80 % slope of each edge
   * - n1_low, n1_high
     - V
     - N1 swing below and above its quiescent level
     - Operating points with OUT forced
   * - rz, cc
     - ohm, F
     - Nulling resistor and compensation capacitor
     - Impedance at N1 with OUT held
   * - gm2, r2
     - S, ohm
     - Second stage transconductance and output resistance
     - Open loop, OUT and N1
   * - c2
     - F
     - OUT's own capacitance, without the load
     - Not fitted, left at 0
   * - source_current, sink_current
     - A
     - Output current limits
     - Operating points with OUT forced
   * - bias_current
     - A
     - Supply current besides source_current
     - Quiescent supply current

Fit
---

model/fit.py is the model bench (command bench ``model`` of signoff/matin_follower.toml, row model_agreement). At the corner being run it writes its decks in the run folder, each including $SIGNOFF_HEADER, $SIGNOFF_NETLIST and spice/matin_follower.spice, so mf_core is its extraction and the other cells are their schematics. The transistor runs are:

- Operating points: the offset at 0.95 V, the supply current and N1, then OUT forced at 0.95 V with the reference 200 mV above and below it for the output limits and the N1 swing.
- Open loop at 0.65 V and 20 pF: a voltage injected between OUT and SENSE, with OUT and N1 taken over V(INP) - V(SENSE).
- Impedance at N1: a current into N1 with OUT held by 1 F.
- A step from 0.6 to 1.3 V and back through 1 kOhm with 2 ns edges, into 20 pF.
- The noise bench's own deck (benches/noise.sp), read by scripts/switch_noise.py with every conducting switch taken as 4kT gds.
- The settle bench's conditions: a 100 mV step from 0.6 V through 1 kOhm with 2 ns edges, 20 pF, both edges, timed from the step midpoint to within 0.5 mV by scripts/settle_time.py.

The N1 impedance gives r1, c1, rz and cc. With those held, the open loop at OUT and N1 gives gm1, gm2, r2 and the mirror pole. Both fits are Levenberg-Marquardt on the log of the complex response, up to 200 MHz and 20 MHz. The noise is fitted to a + b / f^e from 10 Hz to 100 kHz, where the closed-loop gain is one. The slew currents start at slope times cc and are scaled until the model's own large step gives the transistors' slopes within 1 %. The model then runs the settle bench's conditions, and settle_error_pct is the worse edge of |t_model - t_transistor| / t_transistor. The bench also prints each fitted parameter and the loop's poles, zero and phase margin at 20 pF.

The bench exits non-zero when a simulation fails, a file is missing, or a fit leaves more than 0.1 rms of log error or does not converge. It takes about a minute a corner.

Results
-------

From ``signoff sim signoff/matin_follower.toml model --corner tt,ss_cold,ss_hot,ff_hot --out build/sim-model -j 2``. The transistor side is mf_core extracted (wire resistance and capacitance) with mf_bias, mf_switch and mf_decoder from their schematics. Every model figure is the model fitted at that corner.

The model was refitted by the CI run of the second release, on the core with its wake circuit and Cc's switch in series with a shorter Rz, every block extracted (mf_core with capacitance). settle_error_pct is 0.29, 3.35, 0.68 and 1.36 % at tt, ss_cold, ss_hot and ff_hot, the GBW 3.67, 4.01, 2.82 and 3.57 MHz and the zero 17.1, 12.9, 12.7 and 23.4 MHz, so z/GBW is 3.2 at ss_cold. The datasheet gives every fitted parameter of that run. The table below is from the first release's core and was not rerun.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - Settling, transistors (ns)
     - 226.9
     - 243.4
     - 308.0
     - 200.6
   * - Settling, model (ns)
     - 228.3
     - 243.1
     - 307.7
     - 202.6
   * - settle_error_pct (at most 15)
     - 1.90
     - 1.18
     - 1.04
     - 2.37
   * - gbw_mhz, gm1/(2 pi cc)
     - 3.63
     - 3.93
     - 2.79
     - 3.53
   * - unity_gain_mhz at 20 pF
     - 3.60
     - 4.03
     - 2.76
     - 3.42
   * - phase_margin_deg at 20 pF
     - 86.0
     - 93.9
     - 88.2
     - 80.2
   * - dc_gain_db
     - 86.5
     - 85.2
     - 79.4
     - 83.5
   * - pole1_hz
     - 171
     - 214
     - 293
     - 235
   * - pole2_mhz, pole3_mhz
     - 23.6, 78.5
     - 47.0, 47.0 (a complex pair)
     - 21.5, 66.4
     - 18.1, 98.3
   * - zero_mhz
     - 16.1
     - 12.0
     - 12.3
     - 22.5
   * - mirror_pole_mhz
     - 18.9
     - 22.7
     - 16.4
     - 16.5
   * - gm1_us, gm2_ms
     - 194, 2.74
     - 235, 3.55
     - 166, 2.40
     - 168, 2.34
   * - r1_mohm, c1_pf
     - 0.639, 1.23
     - 0.652, 1.23
     - 0.658, 1.22
     - 0.602, 1.23
   * - rz_kohm, cc_pf
     - 1.53, 8.51
     - 1.68, 9.51
     - 1.77, 9.51
     - 1.36, 7.56
   * - r2_kohm
     - 61.9
     - 33.3
     - 35.6
     - 63.1
   * - slew_rise_v_us, slew_fall_v_us
     - 2.13, 2.30
     - 1.88, 2.03
     - 1.89, 2.04
     - 2.40, 2.59
   * - rise_current_ua, fall_current_ua
     - 18.5, 20.0
     - 18.2, 19.7
     - 18.6, 20.2
     - 18.6, 20.2
   * - source_current_ua, sink_current_ma
     - 182, 18.2
     - 184, 24.8
     - 186, 14.0
     - 184, 14.0
   * - n1_low_v, n1_high_v
     - 0.856, 1.08
     - 0.967, 1.15
     - 0.824, 1.04
     - 0.754, 1.02
   * - bias_current_ua
     - 28.4
     - 30.6
     - 30.7
     - 28.7
   * - offset_mv
     - -0.042
     - 0.029
     - 0.051
     - -0.142
   * - noise_white_nv, noise_corner_hz
     - 16.0, 30200
     - 13.0, 39000
     - 19.0, 24700
     - 18.7, 25500
   * - Output noise at 100 kHz through 1 kOhm, model / transistors (nV/rtHz)
     - 19.03 / 19.02
     - 16.13 / 16.00
     - 21.91 / 21.98
     - 21.68 / 21.74

The fitted flicker exponent is 0.89 at every corner. cc comes out above the drawn 8.05 pF because the fit lumps the gate-drain capacitance of M6 and the wiring from N1 to OUT into it. The model's phase margin at tt and 20 pF (86.0 deg) agrees with the stability bench's 85.9 deg on the extracted core. Without the mirror doublet the same fit gave 90.1 deg and left 5 % of rms error in the loop, so the mirror is kept.

Planted fault
-------------

The fault fault_circuit_model (tests/faults/circuit_tail_half.patch) builds the tail M5 from two of its four units in the schematic and the layout alike. On a copy of the project with the patch applied and ``make netlists layout model`` run, ``signoff sim signoff/matin_follower.toml settle --corner ss_hot`` gave 608 ns (vbase 1.2 V) and 594 ns (vbase 0.6 V) against the specification's 500 ns, and ``signoff run signoff/mf_core.toml --only lvs,drc`` passed both. The model bench at ss_hot on the same copy followed the fault:

.. list-table::
   :header-rows: 1

   * - Figure at ss_hot
     - Design
     - Half tail
   * - gbw_mhz
     - 2.79
     - 1.42
   * - gm1_us
     - 166
     - 85.0
   * - slew_rise_v_us, slew_fall_v_us
     - 1.89, 2.04
     - 0.958, 1.01
   * - rise_current_ua
     - 18.6
     - 9.39
   * - settle_transistor_ns, settle_model_ns
     - 308.0, 307.7
     - 593.9, 585.5
   * - settle_error_pct
     - 1.04
     - 1.40

Chopped parameter set
---------------------

The model stays continuous-time. For the chopped mode it takes a parameter set of its own, fitted from the CI run of the chopped configuration (``signoff run signoff/matin_follower_chopped.toml``, every block's capacitance extraction). The loop and slew parameters are those of the unchopped fit at the same corner, because the chopper is not modelled.

- white_density is the chopped noise estimate at 100 kHz (chop_noise_density).
- flicker_corner takes flicker_exponent = 1 and puts the rest of the estimate's 10 Hz to 10 kHz noise (chop_noise_low) into the 1/f term: corner = (I^2 - w^2 (10 kHz - 10 Hz)) / (w^2 ln 1000), with I the integrated noise and w the white density.
- offset is the chopped mean at tt over the 30 seeds of chop_offset, 0.46 mV with a sigma of 0.37 mV.

.. list-table::
   :header-rows: 1

   * - Parameter (chopped)
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - white_density (nV/rtHz)
     - 18.8
     - 15.6
     - 22.6
     - 21.7
   * - flicker_corner (Hz)
     - 1760
     - 2140
     - 1380
     - 1550
   * - flicker_exponent
     - 1
     - 1
     - 1
     - 1

These come from an estimate, .noise in the static chopper states with the pair's and mirror's flicker left out and the ripple-reduction loop's own flicker kept, so the corner is the loop's. The model carries no ripple: the chopped ripple at OUT (1.4 to 3.9 mV peak to peak on the extraction) is not met and is listed in signoff/pending.

Using the model
---------------

ngspice loads the compiled model before it reads the netlist, from .spiceinit or with ``pre_osdi`` in an interactive session::

   osdi /path/to/build/model/matin_follower.osdi

The model bench leaves model_card.spice in its run folder (build/sim-model/spec/model/CORNER/), a .model card of type matin_follower_va named matin_follower_fitted with every fitted parameter. An OSDI instance name starts with N:

.. code-block:: spice

   .include model_card.spice
   ndut vdd 0 vref out out matin_follower_fitted

The ports are VDD, VSS, VREF, OUT and SENSE. ``.noise`` sees the input noise as the terms white and flicker of the instance (onoise_ndut_white and onoise_ndut_flicker).

SAR kick train
--------------

``make model-records`` fits the model at the four corners with the model bench (into build/model-records/fit), then runs model/kick_train.py on each corner's fitted model. The train assumes a 12-bit binary-weighted DAC of 4096 units of 1 fF (4.1 pF), a 1.0 V reference through 1 kOhm and 20 pF on OUT, 1 MS/s with 200 ns of sampling and twelve 66.7 ns bit cycles. Each bit trial moves the bottom plate of its capacitor from VSS to the reference and draws C_k x 1.0 V from OUT in a 2 ns pulse (2.05 pC for the MSB). A rejected bit returns its capacitor to VSS and draws nothing, so the charge does not depend on the code and the 1000 conversions are alike. The error is OUT 1 ns before the next trial against OUT before the first trial.

The transistors (mf_core extracted, the other cells from their schematics) run the first three conversions of the same train at each corner as a check on the model's response to a load step, which the fit does not compare.

.. list-table::
   :header-rows: 1

   * - Corner
     - Worst error, model, 1000 conversions
     - LSB decision, model
     - Worst error, transistors, 3 conversions
   * - tt
     - +6.76 mV
     - 4.5 uV
     - +7.66 mV
   * - ss_cold
     - +4.39 mV
     - 3.0 uV
     - +5.24 mV
   * - ss_hot
     - +7.23 mV
     - 8.0 uV
     - +8.05 mV
   * - ff_hot
     - +9.52 mV
     - 5.9 uV
     - +10.43 mV

The figures come from ``make model-records`` (logs in build/model-records). The worst error is at the MSB decision at every corner and is positive, an overshoot while the loop recovers from the 100 mV dip. The model reads 9 to 16 % below the transistors there (ss_cold is the widest gap), so the model's figures are not a bound. These errors are far above a 12-bit LSB (244 uV at 1.0 V). A SAR converter on this buffer needs a conversion timing that leaves each decision its recovery time. The load must stay within 5 to 50 pF, because the phase margin falls fast above it (40.2 deg at ff_hot and 200 pF, load_range record of ``make records``, every block extracted), so a larger capacitor on OUT is not a remedy.

What the model leaves out
-------------------------

- Modes 01, 10 and 11, the TM pins, the ATB and power-down.
- The IBIAS pin. The bias is internal and bias_current stands for it.
- The on-resistance of S_REF. Its noise is in the fitted input noise.
- Input common-mode range, supply rejection and any dependence on VDD or temperature. A card holds for its own corner only.
- Mismatch. The offset is the systematic part.
- OUT's own capacitance (c2 is 0), which the fit cannot tell from the 20 pF load.
- The fit compares settling into 20 pF alone. Other loads rely on the same parameters, and the kick train is checked against the transistors for three conversions only.
