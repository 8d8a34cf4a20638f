// Vector ports around mf_decoder, so that ngspice's d_cosim keeps the bit order.
`timescale 1ns / 1ps

module mf_decoder_cosim (
    input  logic [1:0] tm,      // TM1 TM0
    output logic [7:0] enable   // EN_REF EN_REF_B EN_IN EN_IN_B EN_OUT EN_OUT_B PD PDB
);

    mf_decoder decoder (
        .TM1(tm[1]),
        .TM0(tm[0]),
        .EN_REF(enable[7]),
        .EN_REF_B(enable[6]),
        .EN_IN(enable[5]),
        .EN_IN_B(enable[4]),
        .EN_OUT(enable[3]),
        .EN_OUT_B(enable[2]),
        .PD(enable[1]),
        .PDB(enable[0])
    );

endmodule
