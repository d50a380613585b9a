// =============================================================================
// troq_count_cosim.sv   troq_count wrapped for ngspice d_cosim
// =============================================================================

// d_cosim maps element 0 of each port list to the most significant bit of the
// vector, so both vectors are listed here in the order of the deck's brackets.
`timescale 1ps / 1ps

module troq_count_cosim (
    input  logic [7:0]  pins_in,   // REF_CLK RST_N TEST WIN[3:0] DIV4
    output logic [27:0] pins_out   // DONE ERR WINDOW COUNT[24:0]
);

    // The co-simulation sets every input to 0 before time 0 without an event,
    // so an asynchronous reset held from the start would be missed. The inputs
    // are delayed by 1 ps to turn those start values into events.
    logic       ref_clk, rst_n, test, div4;
    logic [3:0] win;

    assign #1 {ref_clk, rst_n, test, win, div4} = pins_in;

    logic [24:0] count;
    logic        done, err;

    troq_count counter (
        .REF_CLK (ref_clk),
        .RST_N   (rst_n),
        .TEST    (test),
        .WIN     (win),
        .DIV4    (div4),
        .COUNT   (count),
        .DONE    (done),
        .ERR     (err)
    );

    assign pins_out = {done, err, counter.window, count};

endmodule
