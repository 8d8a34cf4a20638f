// MATIN-FOLLOWER macromodel for mode 00 (TM[1:0] = 00), SENSE tied to OUT by the user.
//
// Not modelled: modes 01, 10 and 11 (no ATB, no power-down, no TM pins), the IBIAS pin
// (the bias is internal), the S_REF on-resistance, the input common-mode range,
// supply rejection and the supply range. Parameters are
// fitted at one corner by model/fit.py; they do not track VDD or temperature.

`include "constants.vams"
`include "disciplines.vams"

module matin_follower_va(VDD, VSS, VREF, OUT, SENSE);
    inout VDD, VSS, VREF, OUT, SENSE;
    electrical VDD, VSS, VREF, OUT, SENSE;
    electrical n1, nx, mirror, en;

    // INPUT
    parameter real offset = 0.0;                           // V, output minus reference
    parameter real white_density = 15e-9 from (0:inf);     // V/rtHz, input referred
    parameter real flicker_corner = 1e3 from [0:inf);      // Hz
    parameter real flicker_exponent = 1.0 from (0:2];

    // FIRST STAGE
    parameter real gm1 = 200e-6 from (0:inf);              // S
    parameter real r1 = 10e6 from (0:inf);                 // ohm at N1
    parameter real c1 = 0.3e-12 from [0:inf);              // F at N1
    parameter real mirror_pole = 20e6 from (0:inf);        // Hz
    parameter real rise_current = 20e-6 from (0:inf);      // A, drives OUT up
    parameter real fall_current = 20e-6 from (0:inf);      // A, drives OUT down
    parameter real n1_low = 0.8 from (0:inf);              // V below the quiescent N1
    parameter real n1_high = 1.5 from (0:inf);             // V above the quiescent N1

    // COMPENSATION
    parameter real rz = 2e3 from (0:inf);                  // ohm
    parameter real cc = 8e-12 from (0:inf);                // F

    // SECOND STAGE
    parameter real gm2 = 3.5e-3 from (0:inf);              // S
    parameter real r2 = 100e3 from (0:inf);                // ohm at OUT
    parameter real c2 = 0 from [0:inf);                    // F at OUT, without the load
    parameter real source_current = 180e-6 from (0:inf);   // A, M7
    parameter real sink_current = 5e-3 from (0:inf);      // A, beyond the quiescent M6 current
    parameter real bias_current = 25e-6 from [0:inf);      // A, first stage and bias from VDD

    parameter real clamp_conductance = 1e-3 from (0:inf);
    parameter real clamp_knee = 25e-3 from (0:inf);
    localparam real scale = 1e5;                           // ohm, current to voltage on mirror

    real difference, drive, load_current, high_excess, low_excess;

    // Smooth limit with its own ceiling on each side, unit slope at zero.
    analog function real saturate;
        input x, positive, negative;
        real x, positive, negative;
        begin
            if (x > 0)
                saturate = positive * tanh(x / positive);
            else
                saturate = negative * tanh(x / negative);
        end
    endfunction

    analog function real softplus;
        input x, knee;
        real x, knee;
        begin
            if (x / knee > 40)
                softplus = x;
            else
                softplus = knee * ln(1 + exp(x / knee));
        end
    endfunction

    analog begin
        // INPUT NOISE
        // The density is a current into 1 ohm, so V(en) carries it in volts.
        I(en, VSS) <+ V(en, VSS);
        I(en, VSS) <+ white_noise(white_density * white_density, "white");
        I(en, VSS) <+ flicker_noise(white_density * white_density * pow(flicker_corner, flicker_exponent),
                                    flicker_exponent, "flicker");

        // FIRST STAGE
        difference = V(VREF, VSS) + offset + V(en, VSS) - V(SENSE, VSS);
        drive = saturate(gm1 * difference, rise_current, fall_current);
        // Half of it reaches N1 through the mirror, behind the mirror's pole.
        I(mirror, VSS) <+ V(mirror, VSS) / scale + ddt(V(mirror, VSS)) / (2 * `M_PI * mirror_pole * scale);
        I(mirror, VSS) <+ -drive / 2;
        I(n1, VSS) <+ drive / 2 + V(mirror, VSS) / scale;
        I(n1, VSS) <+ V(n1, VSS) / r1 + c1 * ddt(V(n1, VSS));

        // N1 stays within its real swing about its quiescent level.
        high_excess = softplus(V(n1, VSS) - n1_high, clamp_knee);
        low_excess = softplus(-n1_low - V(n1, VSS), clamp_knee);
        I(n1, VSS) <+ clamp_conductance * (high_excess - low_excess);

        // COMPENSATION
        I(n1, nx) <+ V(n1, nx) / rz;
        I(nx, OUT) <+ cc * ddt(V(nx, OUT));

        // SECOND STAGE
        // M7 sources a fixed current and M6 sinks the rest, never less than zero.
        load_current = saturate(-gm2 * V(n1, VSS), source_current, sink_current);
        I(VDD, OUT) <+ source_current;
        I(OUT, VSS) <+ source_current - load_current;
        // r2 returns to the reference so that it draws no quiescent current at any level.
        I(OUT, VSS) <+ V(OUT, VREF) / r2 + c2 * ddt(V(OUT, VSS));

        // QUIESCENT SUPPLY
        I(VDD, VSS) <+ bias_current;
    end
endmodule
