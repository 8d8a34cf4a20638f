// Self-checking testbench of mf_decoder against its own copy of the modes table.
`timescale 1ns / 1ps

module mf_decoder_tb;

    logic TM1, TM0;
    logic EN_REF, EN_REF_B, EN_IN, EN_IN_B, EN_OUT, EN_OUT_B, PD, PDB;

    mf_decoder dut (.*);

    localparam time SETTLE = 10ns;

    int failures = 0;
    int unknowns = 0;
    bit inputs_known = 0;

    logic [7:0] outputs;
    assign outputs = {EN_REF, EN_REF_B, EN_IN, EN_IN_B, EN_OUT, EN_OUT_B, PD, PDB};

    function automatic string name(input int position);
        case (position)
            7: return "EN_REF";
            6: return "EN_REF_B";
            5: return "EN_IN";
            4: return "EN_IN_B";
            3: return "EN_OUT";
            2: return "EN_OUT_B";
            1: return "PD";
            default: return "PDB";
        endcase
    endfunction

    // MODES
    // Each row holds S_REF S_IN S_OUT PD for one code TM1 TM0.
    function automatic logic [3:0] mode(input logic [1:0] code);
        case (code)
            2'b00: return 4'b1000;    // normal
            2'b01: return 4'b1010;    // OUT drives the ATB
            2'b10: return 4'b0100;    // INP from the ATB
            default: return 4'b1001;  // power-down
        endcase
    endfunction

    function automatic logic [7:0] expected(input logic [1:0] code);
        logic [3:0] switches = mode(code);
        return {switches[3], ~switches[3], switches[2], ~switches[2],
                switches[1], ~switches[1], switches[0], ~switches[0]};
    endfunction

    task automatic drive(input logic [1:0] code);
        {TM1, TM0} = code;
        inputs_known = 1;
        #SETTLE;
    endtask

    task automatic float_pins(input logic tm1, input logic tm0);
        inputs_known = 0;
        TM1 = tm1;
        TM0 = tm0;
        #SETTLE;
    endtask

    task automatic check(input logic [1:0] code, input string step);
        logic [7:0] want = expected(code);
        for (int i = 7; i >= 0; i--) begin
            if ($isunknown(outputs[i])) begin
                unknowns++;
                $display("unknown: %s is %b in code %b (%s)", name(i), outputs[i], code, step);
            end
            if (outputs[i] !== want[i]) begin
                failures++;
                $display("wrong: %s is %b, want %b in code %b (%s)",
                         name(i), outputs[i], want[i], code, step);
            end
        end
    endtask

    // UNKNOWN WATCH
    // Catches an output that turns unknown between two checks. It looks 1 ps after each
    // change, because the complements pass through x for a delta cycle within one time slot.
    always @(outputs) begin
        #1ps;
        if (inputs_known && $isunknown(outputs)) begin
            unknowns++;
            $display("unknown: outputs %b at %0t with TM %b%b", outputs, $time, TM1, TM0);
        end
    end

    initial begin
        // START-UP
        // The pins come up unknown or floating, then settle on each code in turn.
        for (int code = 0; code < 4; code++) begin
            float_pins(1'bx, 1'bz);
            float_pins(1'bz, 1'bx);
            drive(code);
            check(code, "start-up");
        end

        // CODES AND CHANGES
        // All twelve ordered changes between two codes, each code checked before and after.
        for (int from = 0; from < 4; from++) begin
            for (int to = 0; to < 4; to++) begin
                if (from == to) continue;
                drive(from);
                check(from, $sformatf("before %b to %b", 2'(from), 2'(to)));
                drive(to);
                check(to, $sformatf("after %b to %b", 2'(from), 2'(to)));
            end
        end

        $display("failures = %0d", failures);
        $display("unknowns = %0d", unknowns);
        $finish;
    end

endmodule
