// =============================================================================
// count_harness.sv   Clock sources around troq_count for cocotb
// =============================================================================

`timescale 1ps / 1ps

module count_harness (
    input  logic [31:0] ref_half_ps,
    input  logic [31:0] div4_half_ps,
    input  logic        ref_on,
    input  logic        div4_on,
    input  logic        div4_stuck,
    input  logic        RST_N,
    input  logic        TEST,
    input  logic [3:0]  WIN,
    output logic        REF_CLK,
    output logic        DIV4,
    output logic [24:0] COUNT,
    output logic        DONE,
    output logic        ERR
);

    // Clocks
    // They run in the simulator, not in Python, to keep the long windows fast.
    // Each stops low, as DIV4 does when the divider chain is off.
    logic div4_run = 1'b0;

    initial REF_CLK = 1'b0;

    always begin
        wait (ref_on === 1'b1);
        #(ref_half_ps) REF_CLK = 1'b1;
        #(ref_half_ps) REF_CLK = 1'b0;
    end

    always begin
        wait (div4_on === 1'b1);
        #(div4_half_ps) div4_run = 1'b1;
        #(div4_half_ps) div4_run = 1'b0;
    end

    assign DIV4 = div4_run | (div4_stuck === 1'b1);

    troq_count counter (.*);

endmodule
