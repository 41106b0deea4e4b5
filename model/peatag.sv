`timescale 1ns / 1ps

module peatag #(
    // interlock, PRE falling to EVAL rising
    parameter real T_INTERLOCK = 0.25,
    // EVAL rising to the far search line at VDD/2
    parameter real T_SEARCH_LINE = 0.25,
    // search line at VDD/2 to the missed SML at the pull-down threshold
    parameter real T_SML = 0.20,
    // SML at the threshold to FML at VDD/2, one pull-down
    parameter real T_FML = 0.40,
    // CLK falling to PRE falling
    parameter real T_CLK_PRE = 0.20,
    // CLK rising to the capture pulse closing
    parameter real T_CAPTURE = 0.30,
    // CLK rising to MATCH valid
    parameter real T_CLK_MATCH = 0.60,
    // input window around CLK falling
    parameter real T_SETUP = 0.5,
    parameter real T_HOLD = 0.3,
    // energy of each operation in pJ, by group
    parameter real E_WORD_MISS = 0.0,
    parameter real E_SEARCH_LINES = 0.0,
    parameter real E_TIMING = 0.0,
    parameter real E_LATCHES = 0.0,
    parameter real E_WRITE = 0.0,
    parameter real E_IDLE = 0.0
) (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        WE,
    input  logic        SE,
    input  logic [3:0]  ADDR,
    input  logic [15:0] DIN,
    output logic [15:0] MATCH
);

    localparam real T_MATCH_DELAY = T_INTERLOCK + T_SEARCH_LINE + T_SML + T_FML;

    // input latches, closed by CLK falling
    logic        write_q, search_q;
    logic [3:0]  addr_q;
    logic [15:0] key_q;
    realtime     last_input_change = -1.0e9;
    realtime     last_fall = -1.0e9;
    integer      window_violations = 0;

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
            write_q  = WE;
            search_q = SE && !WE;
            addr_q   = ADDR;
            key_q    = DIN;
        end
    end

    // evaluate phase: search lines carry the key while EVAL is high
    logic        eval = 1'b0;
    wire  [15:0] sl  = eval ? key_q : 16'h0000;
    wire  [15:0] slb = eval ? ~key_q : 16'h0000;

    always @(negedge CLK) begin
        #(T_CLK_PRE + T_INTERLOCK) if (search_q && RST_N) eval = 1'b1;
    end

    always @(posedge CLK) eval = 1'b0;

    // words
    logic [15:0] miss_q;
    logic        searched_q;

    for (genvar w = 0; w < 16; w++) begin : g_word
        logic [15:0] bits;
        wire  [15:0] stored = bits;
        wire  [15:0] mismatch = (sl & ~stored) | (slb & stored);
        logic        miss = 1'b0;

        always @(negedge CLK)
            #(T_CLK_PRE) if (write_q && addr_q == w) bits = key_q;

        // the SML resets end a late miss when EVAL falls; a word never written misses as x
        always @(posedge eval)
            #(T_SEARCH_LINE + T_SML + T_FML) if (eval && |mismatch !== 1'b0) miss = |mismatch;

        always @(posedge CLK) miss <= #(T_CAPTURE) 1'b0;
    end

    // capture just after CLK rising, MATCH = SEARCHQ and not MISSQ
    wire [15:0] miss_now;
    for (genvar w = 0; w < 16; w++) begin : g_miss
        assign miss_now[w] = g_word[w].miss;
    end

    always @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            searched_q <= 1'b0;
            miss_q     <= 16'h0000;
        end else begin
            searched_q <= search_q;
            if (search_q) miss_q <= miss_now;
        end
    end

    always @(searched_q or miss_q) MATCH <= #(T_CLK_MATCH) {16{searched_q}} & ~miss_q;

    // energy, in pJ
    real energy_pj = 0.0;
    integer searches = 0;
    integer writes = 0;

    always @(posedge CLK) begin
        if (search_q) begin
            searches = searches + 1;
            energy_pj = energy_pj + E_SEARCH_LINES + E_TIMING + E_LATCHES
                + E_WORD_MISS * $countones(miss_now);
        end else if (write_q) begin
            writes = writes + 1;
            energy_pj = energy_pj + E_WRITE;
        end else begin
            energy_pj = energy_pj + E_IDLE;
        end
    end

endmodule
