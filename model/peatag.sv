`timescale 1ns / 1ps

module peatag #(
    // the defaults are typical-corner figures of the model bench, which overrides them all

    // timing block, ns
    parameter real T_CLK_PRE = 0.49,        // CLK falling to PRE falling, in a search
    parameter real T_INTERLOCK = 0.25,      // PRE falling to EVAL rising
    parameter real T_EVAL_FALL = 0.23,      // CLK rising to EVAL falling
    parameter real T_CAPTURE = 0.88,        // CLK rising to the close of the MISS capture pulse
    parameter real T_PRE_RISE = 1.09,       // CLK rising to PRE rising
    parameter real T_CLK_MATCH = 1.06,      // CLK rising to MATCH settled
    parameter real T_CLK_WL = 0.53,         // CLK falling to the word-line enable, in a write

    // match path, ns
    parameter real T_SEARCH_LINE = 0.15,    // EVAL rising to the search line at VDD/2
    parameter real T_SML = 0.20,            // search line at VDD/2 to the missed SML at 0.3 V
    parameter real T_FML = 0.51,            // SML at 0.3 V to FML at VDD/2 through one pull-down

    // input window around CLK falling, ns
    parameter real T_SETUP = 0.5,
    parameter real T_HOLD = 0.3,

    // energy, pJ
    parameter real E_TIMING_SEARCH = 1.15,  // timing block, one search
    parameter real E_TIMING_WRITE = 0.62,   // timing block, one write
    parameter real E_TIMING_IDLE = 0.37,    // timing block, one idle cycle
    parameter real E_LATCHES = 0.032,       // input and capture latches, every cycle
    parameter real E_CAPTURE = 0.014,       // MISS capture, in a search
    parameter real E_TOGGLE = 0.012,        // each input bit that changes, with its drivers' inputs
    parameter real E_LINE = 0.043,          // one search-line driver and its line, every cell matching
    parameter real E_CELL = 0.0043,         // each mismatched cell, whose compare node the line charges
    parameter real E_WORD_MATCH = 0.0,      // a matching word
    parameter real E_WORD_MISS = 0.065,     // a word with one missed SML: SML, FML and MML refill
    parameter real E_SML_MISS = 0.012,      // each further missed SML of the same word
    parameter real E_WRITE = 0.64,          // bitline drivers, word line and row, no cell flipped
    parameter real E_WRITE_FLIP = 0.012     // each cell that flips in a write
) (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        WE,
    input  logic        SE,
    input  logic [3:0]  ADDR,
    input  logic [15:0] DIN,
    output logic [15:0] MATCH
);

    // PRE falling to FML at VDD/2 with one missed SML, the slowest miss
    localparam real T_MATCH = T_INTERLOCK + T_SEARCH_LINE + T_SML + T_FML;
    localparam real T_MATCH_OUT = T_CLK_MATCH > T_CAPTURE ? T_CLK_MATCH - T_CAPTURE : 0.0;

    // input latches, closed by CLK falling
    logic        write_q, search_q;
    logic [3:0]  addr_q;
    logic [15:0] key_q;
    integer      toggles_q = 0;
    realtime     last_input_change = -1.0e9;
    realtime     last_fall = -1.0e9;
    integer      window_violations = 0;

    logic pre = 1'b1;
    logic eval = 1'b0;
    logic lines_on = 1'b0;
    logic wl_enable = 1'b0;

    always @(WE or SE or ADDR or DIN) begin
        last_input_change = $realtime;
        if ($realtime - last_fall < T_HOLD && last_fall >= 0.0)
            window_violations = window_violations + 1;
    end

    always @(negedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            write_q  = 1'b0;
            search_q = 1'b0;
        end else begin
            last_fall = $realtime;
            if ($realtime - last_input_change < T_SETUP)
                window_violations = window_violations + 1;
            // an unknown old bit counts as a toggle, since $countones of x is not repeatable
            toggles_q = 0;
            for (int b = 0; b < 16; b++)
                if (DIN[b] !== key_q[b]) toggles_q = toggles_q + 1;
            write_q   = WE;
            search_q  = SE && !WE;
            addr_q    = ADDR;
            key_q     = DIN;
            if (search_q) pre <= #(T_CLK_PRE) 1'b0;
            if (write_q) wl_enable <= #(T_CLK_WL) 1'b1;
        end
    end

    // timing block
    always @(negedge pre) eval <= #(T_INTERLOCK) 1'b1;

    always @(posedge CLK) begin
        eval <= #(T_EVAL_FALL) 1'b0;
        pre <= #(T_PRE_RISE) 1'b1;
        wl_enable <= 1'b0;
    end

    // search lines, both low outside the evaluate window
    always @(eval) lines_on <= #(T_SEARCH_LINE) eval;

    wire [15:0] sl  = lines_on ? key_q : 16'h0000;
    wire [15:0] slb = lines_on ? ~key_q : 16'h0000;

    // words
    wire  [15:0] word_mismatch [16];
    wire  [15:0] miss_now;
    integer      flips = 0;

    for (genvar w = 0; w < 16; w++) begin : g_word
        logic [15:0] bits;
        wire  [15:0] stored = bits;
        wire  [15:0] mismatch = (sl & ~stored) | (slb & stored);
        logic        miss = 1'b0;

        assign word_mismatch[w] = mismatch;
        assign miss_now[w] = miss;

        // an unknown old bit counts as a flip
        always @(posedge wl_enable) begin
            if (addr_q == w) begin
                flips = 0;
                for (int b = 0; b < 16; b++)
                    if (bits[b] !== key_q[b]) flips = flips + 1;
                bits = key_q;
            end
        end

        // a never-written word misses as x
        always @(negedge pre) begin
            #(T_MATCH);
            if (!pre && |mismatch !== 1'b0) miss = |mismatch;
        end

        // the FML precharge clears MISS
        always @(posedge pre) miss = 1'b0;
    end

    // capture, MATCH = SEARCHQ and not MISSQ
    logic        searched_q;
    logic [15:0] miss_q;

    always @(posedge CLK) begin
        #(T_CAPTURE);
        if (!RST_N) begin
            searched_q = 1'b0;
            miss_q     = 16'h0000;
        end else begin
            searched_q = search_q;
            if (search_q) miss_q = miss_now;
        end
    end

    // RST_N falling clears at once, and a reset held from the start clears at the next capture
    always @(negedge RST_N) begin
        searched_q = 1'b0;
        miss_q     = 16'h0000;
    end

    always @(searched_q or miss_q) MATCH <= #(T_MATCH_OUT) {16{searched_q}} & ~miss_q;

    // energy, in pJ, booked at the end of each evaluate phase
    real    energy_pj = 0.0;
    integer searches = 0;
    integer writes = 0;

    always @(posedge CLK) begin : account
        real    cycle_pj;
        integer smls;

        if (RST_N) begin
            cycle_pj = E_LATCHES + E_TOGGLE * toggles_q;
            if (search_q) begin
                searches = searches + 1;
                cycle_pj = cycle_pj + E_TIMING_SEARCH + E_CAPTURE + 16 * E_LINE;
                for (int w = 0; w < 16; w++) begin
                    smls = 0;
                    for (int s = 0; s < 4; s++)
                        if ($countones(word_mismatch[w][4 * s +: 4]) != 0) smls = smls + 1;
                    cycle_pj = cycle_pj + E_CELL * $countones(word_mismatch[w]);
                    cycle_pj = cycle_pj + (smls == 0 ? E_WORD_MATCH : E_WORD_MISS + E_SML_MISS * (smls - 1));
                end
            end else if (write_q) begin
                writes = writes + 1;
                cycle_pj = cycle_pj + E_TIMING_WRITE + E_WRITE + E_WRITE_FLIP * flips;
            end else begin
                cycle_pj = cycle_pj + E_TIMING_IDLE;
            end
            energy_pj = energy_pj + cycle_pj;
        end
    end

endmodule
