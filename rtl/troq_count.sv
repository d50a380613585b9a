// =============================================================================
// troq_count.sv   Test-mode counter of the VCO divided by 4
// =============================================================================

`timescale 1ps / 1ps

module troq_count (
    input  logic        REF_CLK,
    input  logic        RST_N,
    input  logic        TEST,
    input  logic [3:0]  WIN,
    input  logic        DIV4,
    output logic [24:0] COUNT,
    output logic        DONE,
    output logic        ERR
);

    localparam int SETTLE_CYCLES = 16;
    localparam int TIMEOUT_EXTRA = 32;
    localparam int FLUSH_CYCLES  = 6;

    // TEST and RST_N together reset both clock domains. Each domain sees the
    // reset asserted at once and released through its own two-stage synchroniser.
    logic run_n;
    assign run_n = TEST & RST_N;

    // Crossings
    logic        window;
    logic        word_toggle;
    logic [24:0] word;

    // =========================================================================
    // Reference domain
    // =========================================================================

    logic [1:0] ref_run_sync;
    logic       ref_run_n;

    always_ff @(posedge REF_CLK or negedge run_n)
        if (!run_n) ref_run_sync <= '0;
        else        ref_run_sync <= {ref_run_sync[0], 1'b1};

    assign ref_run_n = ref_run_sync[1];

    typedef enum logic [1:0] {SETTLE, OPEN, WAIT, FINISHED} phase_t;

    phase_t      phase;
    logic [15:0] timer;
    logic [3:0]  window_log;
    logic [1:0]  toggle_sync;
    logic        toggle_seen;
    logic [15:0] window_last;
    logic [15:0] timeout_last;
    logic        handed_back;

    assign window_last  = (16'd1 << window_log) - 16'd1;
    assign timeout_last = (16'd1 << window_log) + 16'(TIMEOUT_EXTRA - 1);
    assign handed_back  = toggle_sync[1] ^ toggle_seen;

    // Sequencer
    // The timer runs from the window opening to the time-out, so the window
    // and the time-out both count from the same edge.
    always_ff @(posedge REF_CLK or negedge ref_run_n)
        if (!ref_run_n) begin
            phase      <= SETTLE;
            timer      <= '0;
            window_log <= '0;
            window     <= 1'b0;
            COUNT      <= '0;
            DONE       <= 1'b0;
            ERR        <= 1'b0;
        end else begin
            case (phase)
                SETTLE: begin
                    window_log <= WIN;
                    if (timer == 16'(SETTLE_CYCLES - 1)) begin
                        phase  <= OPEN;
                        timer  <= '0;
                        window <= 1'b1;
                    end else begin
                        timer <= timer + 16'd1;
                    end
                end
                OPEN: begin
                    timer <= timer + 16'd1;
                    if (timer == window_last) begin
                        phase  <= WAIT;
                        window <= 1'b0;
                    end
                end
                WAIT: begin
                    timer <= timer + 16'd1;
                    if (handed_back) begin
                        phase <= FINISHED;
                        COUNT <= word;
                        DONE  <= 1'b1;
                    end else if (timer == timeout_last) begin
                        phase <= FINISHED;
                        DONE  <= 1'b1;
                        ERR   <= 1'b1;
                    end
                end
                FINISHED: ;
            endcase
        end

    // Hand-back toggle synchroniser
    always_ff @(posedge REF_CLK or negedge ref_run_n)
        if (!ref_run_n) begin
            toggle_sync <= '0;
            toggle_seen <= 1'b0;
        end else begin
            toggle_sync <= {toggle_sync[0], word_toggle};
            toggle_seen <= toggle_sync[1];
        end

    // =========================================================================
    // DIV4 domain
    // =========================================================================

    logic [1:0] div_run_sync;
    logic       div_run_n;

    always_ff @(posedge DIV4 or negedge run_n)
        if (!run_n) div_run_sync <= '0;
        else        div_run_sync <= {div_run_sync[0], 1'b1};

    assign div_run_n = div_run_sync[1];

    // Window synchroniser
    // It is preset so that it reads "open" until a closed window has passed
    // through. A DIV4 that starts inside the window then counts nothing.
    logic [1:0] window_sync;
    logic       window_div;

    always_ff @(posedge DIV4 or negedge div_run_n)
        if (!div_run_n) window_sync <= '1;
        else            window_sync <= {window_sync[0], window};

    assign window_div = window_sync[1];

    // Window tracking
    // enable is registered and equals armed & window_div of the same cycle,
    // which keeps a gate out of the counter's carry path.
    logic       armed;
    logic       enable;
    logic       opened;
    logic [2:0] flush;

    always_ff @(posedge DIV4 or negedge div_run_n)
        if (!div_run_n) begin
            armed       <= 1'b0;
            enable      <= 1'b0;
            opened      <= 1'b0;
            flush       <= '0;
            word_toggle <= 1'b0;
        end else begin
            armed  <= armed | ~window_div;
            enable <= (armed | ~window_div) & window_sync[0];
            opened <= opened | enable;
            if (opened && !window_div && flush != 3'(FLUSH_CYCLES + 1))
                flush <= flush + 3'd1;
            if (flush == 3'(FLUSH_CYCLES))
                word_toggle <= ~word_toggle;
        end

    // Counter
    // Six 4-bit sections and a top bit, with registered carries between them.
    // The top bit settles six cycles after the last count, so the word is
    // handed back only after the flush above.
    logic [3:0] section [6];
    logic       top;
    logic [5:0] carry;

    always_ff @(posedge DIV4 or negedge div_run_n)
        if (!div_run_n) begin
            for (int i = 0; i < 6; i++) section[i] <= '0;
            top   <= 1'b0;
            carry <= '0;
        end else begin
            if (enable) section[0] <= section[0] + 4'd1;
            for (int i = 1; i < 6; i++)
                if (carry[i-1]) section[i] <= section[i] + 4'd1;
            if (carry[5]) top <= ~top;

            carry[0] <= enable & (&section[0]);
            for (int i = 1; i < 6; i++)
                carry[i] <= carry[i-1] & (&section[i]);
        end

    assign word = {top, section[5], section[4], section[3], section[2], section[1], section[0]};

endmodule
