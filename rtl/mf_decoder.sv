// Test-mode decoder of MATIN-FOLLOWER, the logic view of the transistor cell mf_decoder.
`timescale 1ns / 1ps

module mf_decoder (
    input  logic TM1,
    input  logic TM0,
    output logic EN_REF,
    output logic EN_REF_B,
    output logic EN_IN,
    output logic EN_IN_B,
    output logic EN_OUT,
    output logic EN_OUT_B,
    output logic PD,
    output logic PDB
);

    // SWITCH ENABLES
    // S_REF stays on in power-down so that INP never floats.
    assign EN_REF = ~(TM1 & ~TM0);
    assign EN_IN  = TM1 & ~TM0;
    assign EN_OUT = ~TM1 & TM0;
    assign PD     = TM1 & TM0;

    // COMPLEMENTS
    assign EN_REF_B = ~EN_REF;
    assign EN_IN_B  = ~EN_IN;
    assign EN_OUT_B = ~EN_OUT;
    assign PDB      = ~PD;

endmodule
