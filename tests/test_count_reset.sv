// =============================================================================
// test_count_reset.sv   Reset test of troq_count in Icarus
// =============================================================================

`timescale 1ps / 1ps

module test_count_reset;

    localparam int UNITS = 4;

    // Four counters from power-up, each reset in its own way
    //   0  RST_N low, then TEST low
    //   1  TEST low, then RST_N low
    //   2  RST_N low alone, TEST high and DIV4 running
    //   3  TEST low alone, RST_N high and DIV4 stopped
    logic        REF_CLK = 1'b0;
    logic        DIV4    = 1'b0;
    logic        div4_on = 1'b0;
    logic [3:0]  WIN     = 4'd2;
    logic        RST_N [UNITS];
    logic        TEST  [UNITS];
    logic [24:0] COUNT [UNITS];
    logic        DONE  [UNITS];
    logic        ERR   [UNITS];

    for (genvar unit = 0; unit < UNITS; unit++) begin : units
        troq_count counter (
            .REF_CLK (REF_CLK),
            .RST_N   (RST_N[unit]),
            .TEST    (TEST[unit]),
            .WIN     (WIN),
            .DIV4    (DIV4 & div4_on),
            .COUNT   (COUNT[unit]),
            .DONE    (DONE[unit]),
            .ERR     (ERR[unit])
        );
    end

    // Clocks
    always #5000 REF_CLK = ~REF_CLK;
    always #800  DIV4    = ~DIV4;

    // =========================================================================
    //  Unknown outputs
    // =========================================================================

    // Icarus 13 can return 1 from $isunknown on known values after a clock
    // edge, so each bit is tested with a reduction XOR.
    logic [26:0] unknown_mask [UNITS];
    bit          watching = 1'b0;
    int          checks   = 0;
    int          missed   = 0;

    function automatic logic [26:0] unknown_bits(int unit);
        logic [26:0] value, mask;
        value = {COUNT[unit], DONE[unit], ERR[unit]};
        for (int i = 0; i < 27; i++) mask[i] = (^value[i]) === 1'bx;
        return mask;
    endfunction

    task automatic check(string name);
        logic [26:0] mask;
        for (int unit = 0; unit < UNITS; unit++) begin
            mask = unknown_bits(unit);
            unknown_mask[unit] |= mask;
            checks++;
            if (mask != '0) missed++;
            $display("%s  unit %0d %-34s %0d unknown outputs", mask == '0 ? "pass" : "MISS", unit, name,
                     $countones(mask));
        end
    endtask

    // Once every counter has been reset, each reference edge is watched
    always @(posedge REF_CLK or negedge REF_CLK)
        if (watching)
            for (int unit = 0; unit < UNITS; unit++) unknown_mask[unit] |= unknown_bits(unit);

    // =========================================================================
    //  Sequence
    // =========================================================================

    int unknowns;

    initial begin
        for (int unit = 0; unit < UNITS; unit++) begin
            RST_N[unit] = 1'bx;
            TEST[unit]  = 1'bx;
            unknown_mask[unit] = '0;
        end

        // Power-up with both inputs high, so nothing is reset yet
        #20000;
        RST_N[2] = 1'b1; TEST[2] = 1'b1;
        RST_N[3] = 1'b1; TEST[3] = 1'b1;
        div4_on  = 1'b1;
        #20000;

        // Reset in each order
        RST_N[0] = 1'b0;
        TEST[1]  = 1'b0;
        RST_N[2] = 1'b0;
        #3000;
        TEST[0]  = 1'b0;
        RST_N[1] = 1'b0;
        div4_on  = 1'b0;
        #3000;
        TEST[3]  = 1'b0;
        #1000;
        check("just after reset");
        watching = 1'b1;
        #50000;
        check("50 ns into reset");

        // Release in each order, then a measurement of WIN 2
        RST_N[0] = 1'b1;
        TEST[1]  = 1'b1;
        #7000;
        TEST[0]  = 1'b1;
        RST_N[1] = 1'b1;
        RST_N[2] = 1'b1;
        TEST[3]  = 1'b1;
        #3000 div4_on = 1'b1;
        #600000;
        check("after a measurement");

        // Reset again with the result held
        for (int unit = 0; unit < UNITS; unit++)
            if (unit % 2) TEST[unit] = 1'b0; else RST_N[unit] = 1'b0;
        #1000;
        check("reset with a result held");
        #50000;

        unknowns = 0;
        for (int unit = 0; unit < UNITS; unit++) unknowns += $countones(unknown_mask[unit]);
        $display("reset checks %0d, failed %0d, outputs unknown after reset %0d", checks, missed, unknowns);
        if (missed != 0 || unknowns != 0) $fatal(1, "troq_count reset test: %0d outputs unknown", unknowns);
        $finish;
    end

endmodule
