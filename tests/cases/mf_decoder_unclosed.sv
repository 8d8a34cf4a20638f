// Decoder with its module left unclosed, for the testbench runner's compile check.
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

    assign EN_REF = ~(TM1 & ~TM0);
