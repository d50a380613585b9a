// =============================================================================
// test_count_rtl.sv   Self-checking Icarus bench for troq_count
// =============================================================================

`timescale 1ps / 1ps

module test_count_rtl;

    // Inputs start unknown, as at power-up, so that applying the reset is an
    // edge. A reset held low from time 0 gives the simulator no edge to act on.
    logic        REF_CLK = 1'b0;
    logic        RST_N;
    logic        TEST;
    logic [3:0]  WIN;
    logic        DIV4;
    logic [24:0] COUNT;
    logic        DONE;
    logic        ERR;

    troq_count dut (.*);

    // =========================================================================
    // Stimulus
    // =========================================================================

    // Clocks
    // Both run only while enabled and stop low, as DIV4 does when the chain is off.
    longint ref_half  = 5000;
    longint div4_half = 741;
    logic   ref_on    = 1'b0;
    logic   div4_on   = 1'b0;
    logic   div4_osc  = 1'b0;
    logic   div4_high = 1'b0;

    always begin
        wait (ref_on);
        #(ref_half) REF_CLK = 1'b1;
        #(ref_half) REF_CLK = 1'b0;
    end

    always begin
        wait (div4_on);
        #(div4_half) div4_osc = 1'b1;
        #(div4_half) div4_osc = 1'b0;
    end

    assign DIV4 = div4_osc | div4_high;

    // Event times
    realtime t_release, t_open, t_close, t_done;

    always @(posedge dut.ref_run_n) t_release = $realtime;
    always @(posedge dut.window)    t_open    = $realtime;
    always @(negedge dut.window)    t_close   = $realtime;
    always @(posedge DONE)          t_done    = $realtime;

    // Unknown outputs
    // Checked on every reference edge once the first reset has been applied.
    // Icarus 13 can return 1 from $isunknown on a concatenation of known
    // values after a clock edge, so the reduction XOR is used instead.
    function automatic bit unknown(logic [26:0] value);
        return (^value) === 1'bx;
    endfunction

    int  unknowns = 0;
    logic checking = 1'b0;

    always @(posedge REF_CLK or negedge REF_CLK)
        if (checking && unknown({COUNT, DONE, ERR})) begin
            if (unknowns == 0) $display("first unknown output at %.0f ns", $realtime / 1e3);
            unknowns++;
        end

    // =========================================================================
    // Bookkeeping
    // =========================================================================

    int passed = 0;
    int failed = 0;

    function automatic void judge(string name, bit ok, string detail);
        if (ok) begin
            passed++;
            $display("pass  %-34s %s", name, detail);
        end else begin
            failed++;
            $display("MISS  %-34s %s", name, detail);
        end
    endfunction

    function automatic real distance(real a, real b);
        return (a > b) ? a - b : b - a;
    endfunction

    function automatic real ref_period();
        return 2.0 * ref_half;
    endfunction

    function automatic real div4_period();
        return 2.0 * div4_half;
    endfunction

    // Test mode off, outputs cleared and the divider stopped
    task automatic test_off();
        TEST    = 1'b0;
        div4_on = 1'b0;
        div4_high = 1'b0;
        wait (!div4_osc);
        #(4 * ref_half);
    endtask

    // Start a measurement. The divider starts a few ns after TEST, as the chain does.
    task automatic test_on(bit start_divider);
        repeat (3) @(posedge REF_CLK);
        t_release = 0; t_open = 0; t_close = 0; t_done = 0;
        #(ref_half / 3) TEST = 1'b1;
        if (start_divider) #3000 div4_on = 1'b1;
    endtask

    // Wait for DONE, at most the time-out plus a margin
    task automatic wait_done(output bit seen);
        realtime limit;
        limit = $realtime + (20.0 + 16.0 + 2.0 ** WIN + 40.0) * ref_period();
        seen = 1'b0;
        while (!seen && $realtime < limit) begin
            @(posedge REF_CLK);
            seen = DONE;
        end
        #1;
    endtask

    // One measurement that must give a count
    task automatic count_case(string name, int win, longint ref_half_ps, longint div4_half_ps);
        bit      seen;
        real     expected, window_len;
        string   detail;

        test_off();
        ref_half  = ref_half_ps;
        div4_half = div4_half_ps;
        WIN       = 4'(win);
        test_on(1'b1);
        wait_done(seen);

        window_len = t_close - t_open;
        expected   = window_len / div4_period();
        detail = $sformatf("COUNT %0d, window/period %.3f, DONE %b ERR %b", COUNT, expected, DONE, ERR);
        judge({name, " count"}, seen && !ERR && (distance(real'(COUNT), expected) <= 1.0), detail);
        judge({name, " timing"},
              (t_open - t_release == 16.0 * ref_period()) && (window_len == (2.0 ** win) * ref_period()) &&
              (t_done - t_open <= (2.0 ** win + 32.0) * ref_period()),
              $sformatf("open %.0f ns after release, window %.0f ns, DONE %.0f ns after open",
                        (t_open - t_release) / 1e3, window_len / 1e3, (t_done - t_open) / 1e3));
    endtask

    // One measurement that must end in the time-out: DONE, ERR and COUNT 0
    task automatic error_case(string name);
        bit seen;
        real after_open;

        wait_done(seen);
        after_open = (t_done - t_open) / ref_period();
        judge(name, seen && ERR && COUNT == 0 && after_open == 2.0 ** WIN + 32.0,
              $sformatf("DONE %b ERR %b COUNT %0d, DONE %.0f cycles after open", DONE, ERR, COUNT, after_open));
    endtask

    // =========================================================================
    // Cases
    // =========================================================================

    bit seen;
    int first_count;

    initial begin
        // Reset with no clock running
        #1000;
        RST_N = 1'b0;
        TEST  = 1'b0;
        WIN   = 4'd2;
        #1000;
        judge("reset without clocks", !unknown({COUNT, DONE, ERR}) && {COUNT, DONE, ERR} == '0,
              $sformatf("COUNT %0d DONE %b ERR %b", COUNT, DONE, ERR));
        checking = 1'b1;
        ref_on   = 1'b1;
        #20000 RST_N = 1'b1;
        #20000;

        // Counts
        count_case("band low, WIN 2, 100 MHz",      2,   5000,  847);
        count_case("band high, WIN 2, 100 MHz",     2,   5000,  800);
        count_case("675 MHz, WIN 2, 100 MHz",       2,   5000,  741);
        count_case("WIN 0, 100 MHz",                0,   5000,  800);
        count_case("WIN 7, 27 MHz",                 7,  18519,  725);
        count_case("DIV4 at REF_CLK, WIN 4",        4,   5000, 5000);
        count_case("WIN 10, 1 MHz",                10, 500000,  889);
`ifdef LONG_CASES
        count_case("WIN 15, 10 MHz",               15,  50000,  725);
        count_case("WIN 15, 1 MHz, 675 MHz",       15, 500000,  741);
`endif

        // No DIV4 edge at all (EN low or no IREF)
        test_off();
        ref_half = 5000; WIN = 4'd2;
        test_on(1'b0);
        error_case("DIV4 stopped");

        // DIV4 held high from TEST on
        test_off();
        test_on(1'b0);
        div4_high = 1'b1;
        error_case("DIV4 stuck high");

        // DIV4 too slow to hand back within the time-out
        test_off();
        div4_half = 20000;
        test_on(1'b1);
        error_case("DIV4 at REF_CLK/4");

        // DIV4 dies inside the window
        test_off();
        div4_half = 800; WIN = 4'd4;
        test_on(1'b1);
        wait (t_open != 0);
        #(3 * ref_period()) div4_on = 1'b0;
        error_case("DIV4 stops inside the window");

        // DIV4 starts inside the window
        test_off();
        test_on(1'b0);
        wait (t_open != 0);
        #(3 * ref_period()) div4_on = 1'b1;
        error_case("DIV4 starts inside the window");

        // TEST falls inside the window, then a new measurement
        test_off();
        div4_half = 800; WIN = 4'd4;
        test_on(1'b1);
        wait (t_open != 0);
        #(5 * ref_period()) TEST = 1'b0;
        #1;
        judge("TEST falls inside the window", {COUNT, DONE, ERR} == '0 && !dut.window,
              $sformatf("COUNT %0d DONE %b ERR %b", COUNT, DONE, ERR));
        count_case("after an aborted window", 4, 5000, 700);

        // TEST falls after DONE
        TEST = 1'b0;
        #1;
        judge("TEST falls after DONE", {COUNT, DONE, ERR} == '0,
              $sformatf("COUNT %0d DONE %b ERR %b", COUNT, DONE, ERR));

        // A short low pulse on TEST restarts the measurement
        test_off();
        div4_half = 800; WIN = 4'd3;
        test_on(1'b1);
        wait (t_open != 0);
        #(2 * ref_period() + 1234) TEST = 1'b0;
        #500 TEST = 1'b1;
        t_open = 0;
        wait_done(seen);
        judge("short TEST pulse restarts", seen && !ERR &&
              distance(real'(COUNT), (t_close - t_open) / div4_period()) <= 1.0,
              $sformatf("COUNT %0d, window/period %.3f", COUNT, (t_close - t_open) / div4_period()));

        // RST_N inside the window with TEST high: clears, then a new measurement
        test_off();
        div4_half = 800; WIN = 4'd4;
        test_on(1'b1);
        wait (t_open != 0);
        #(4 * ref_period()) RST_N = 1'b0;
        #1;
        judge("RST_N inside the window", {COUNT, DONE, ERR} == '0 && !dut.window,
              $sformatf("COUNT %0d DONE %b ERR %b", COUNT, DONE, ERR));
        #(3 * ref_period()) RST_N = 1'b1;
        t_open = 0;
        wait_done(seen);
        judge("measurement after RST_N", seen && !ERR &&
              distance(real'(COUNT), (t_close - t_open) / div4_period()) <= 1.0,
              $sformatf("COUNT %0d, window/period %.3f", COUNT, (t_close - t_open) / div4_period()));

        // WIN changed after the window opens is ignored
        test_off();
        div4_half = 800; WIN = 4'd3;
        test_on(1'b1);
        wait (t_open != 0);
        WIN = 4'd9;
        wait_done(seen);
        judge("WIN changed inside the window", seen && !ERR && (t_close - t_open) == 8.0 * ref_period() &&
              distance(real'(COUNT), (t_close - t_open) / div4_period()) <= 1.0,
              $sformatf("COUNT %0d, window %.0f ns", COUNT, (t_close - t_open) / 1e3));

        // Results hold while TEST stays high
        first_count = COUNT;
        #(200 * ref_period());
        judge("result holds", DONE && COUNT == first_count, $sformatf("COUNT %0d", COUNT));

        test_off();
        judge("no unknown output", unknowns == 0, $sformatf("%0d reference edges with x or z", unknowns));

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "troq_count bench: %0d checks missed", failed);
        $finish;
    end

endmodule
