`timescale 1ns / 1ps

module word_tb;

    localparam logic [15:0] PATTERN = 16'ha5c3;

    logic        CLK = 1'b1;
    logic        RST_N = 1'b0;
    logic        WE = 1'b0;
    logic        SE = 1'b0;
    logic [3:0]  ADDR = 4'h0;
    logic [15:0] DIN = 16'h0000;
    wire  [15:0] MATCH;

    // the parameters come from the run folder
    peatag #(
`include "peatag_parameters.svh"
    ) dut (.CLK(CLK), .RST_N(RST_N), .WE(WE), .SE(SE), .ADDR(ADDR), .DIN(DIN), .MATCH(MATCH));

    always #5 CLK = ~CLK;

    // word 0 in the traced searches: PRE falling, MISS rising and MATCH after the capture
    logic    trace_next = 1'b0;
    logic    traced = 1'b0;
    integer  traced_count = 0;
    realtime pre_fall = -1.0;
    realtime miss_rise = -1.0;

    // inputs change 3 ns before CLK falls
    task automatic operation(input logic write, input logic search, input logic [3:0] address,
                             input logic [15:0] data, input logic trace);
        @(posedge CLK);
        #2;
        WE = write;
        SE = search;
        ADDR = address;
        DIN = data;
        trace_next = trace;
    endtask

    // every nibble between 1 and 14, so both all-zero and all-one keys miss all four SMLs
    function automatic logic [15:0] filler(input int word);
        logic [15:0] value;
        for (int s = 0; s < 4; s++) value[4 * s +: 4] = 4'((word + 3 * s) % 14 + 1);
        return value;
    endfunction

    always @(negedge CLK) traced = trace_next;

    always @(negedge dut.pre) begin
        pre_fall = $realtime;
        miss_rise = -1.0;
    end

    always @(posedge dut.g_word[0].miss) miss_rise = $realtime;

    always @(posedge CLK) begin
        if (traced) begin
            #4.5;
            traced_count = traced_count + 1;
            if (miss_rise < 0.0)
                $display("search %0d pre_fall_ns %0.4f miss_ns none match %b", traced_count, pre_fall, MATCH[0]);
            else
                $display("search %0d pre_fall_ns %0.4f miss_ns %0.4f match %b", traced_count, pre_fall,
                         miss_rise, MATCH[0]);
        end
    end

    real    energy_start, energy_end;
    integer count_start;

    initial begin
        #2 RST_N = 1'b1;

        // every word written, word 0 last with the pattern after its complement
        operation(1'b1, 1'b0, 4'd1, filler(1), 1'b0);
        energy_start = dut.energy_pj;
        count_start = dut.writes;
        for (int w = 2; w < 16; w++) operation(1'b1, 1'b0, 4'(w), filler(w), 1'b0);
        operation(1'b1, 1'b0, 4'd0, ~PATTERN, 1'b0);
        operation(1'b1, 1'b0, 4'd0, PATTERN, 1'b0);
        operation(1'b0, 1'b0, 4'd0, PATTERN, 1'b0);
        energy_end = dut.energy_pj;
        $display("writes %0d energy_pj %0.6f", dut.writes - count_start, energy_end - energy_start);

        // the word bench's searches: match, SML0 to SML3, SML0 and SML2, all four SMLs, all bits
        operation(1'b0, 1'b1, 4'd0, PATTERN, 1'b1);
        operation(1'b0, 1'b1, 4'd0, PATTERN ^ 16'h0001, 1'b1);
        operation(1'b0, 1'b1, 4'd0, PATTERN ^ 16'h0010, 1'b1);
        operation(1'b0, 1'b1, 4'd0, PATTERN ^ 16'h0100, 1'b1);
        operation(1'b0, 1'b1, 4'd0, PATTERN ^ 16'h1000, 1'b1);
        operation(1'b0, 1'b1, 4'd0, PATTERN ^ 16'h0101, 1'b1);
        operation(1'b0, 1'b1, 4'd0, PATTERN ^ 16'h1111, 1'b1);
        operation(1'b0, 1'b1, 4'd0, ~PATTERN, 1'b1);

        // all-miss searches with the key alternating between complements, the first two settling
        operation(1'b0, 1'b1, 4'd0, 16'h0000, 1'b0);
        operation(1'b0, 1'b1, 4'd0, 16'hffff, 1'b0);
        operation(1'b0, 1'b1, 4'd0, 16'h0000, 1'b0);
        energy_start = dut.energy_pj;
        count_start = dut.searches;
        for (int n = 0; n < 5; n++) operation(1'b0, 1'b1, 4'd0, n % 2 ? 16'h0000 : 16'hffff, 1'b0);
        operation(1'b0, 1'b0, 4'd0, 16'h0000, 1'b0);
        energy_end = dut.energy_pj;
        $display("searches %0d energy_pj %0.6f", dut.searches - count_start, energy_end - energy_start);

        operation(1'b0, 1'b0, 4'd0, 16'h0000, 1'b0);
        operation(1'b0, 1'b0, 4'd0, 16'h0000, 1'b0);
        $display("window_violations %0d", dut.window_violations);
        $display("done");
        $finish;
    end

endmodule
