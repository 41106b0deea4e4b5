`timescale 1ns / 1ps

module peatag_bist_tb;

    localparam int MARCH_CYCLES = 646;
    localparam int CYCLE_LIMIT = 1000;
    localparam int PRINT_LIMIT = 20;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        start = 1'b0;
    logic        done, fail;
    logic [2:0]  fail_element;
    logic [3:0]  fail_word;
    logic [15:0] fail_key;
    logic        macro_rst_n, we, se;
    logic [3:0]  addr;
    logic [15:0] din, match;

    always #5 clk = ~clk;

    peatag_bist bist (
        .clk, .rst_n, .start, .done, .fail, .fail_element, .fail_word, .fail_key,
        .macro_rst_n, .we, .se, .addr, .din, .match
    );

    peatag dut (
        .CLK(clk), .RST_N(macro_rst_n), .WE(we), .SE(se), .ADDR(addr), .DIN(din), .MATCH(match)
    );

    int failures = 0;
    int printed = 0;

    task automatic failure(input string text);
        failures++;
        printed++;
        if (printed <= PRINT_LIMIT) $display("failure: %s", text);
    endtask

    // word-level reference of the macro, read from its ports
    logic        watching = 1'b0;
    logic [15:0] stored [16];
    logic [15:0] written;
    logic        searched;
    logic [15:0] searched_key;
    logic [15:0] result;
    logic [15:0] found_zero [16], found_one [16];
    logic [15:0] complement_zero [16], complement_one [16];
    logic [15:0] neighbour_zero [16], neighbour_one [16];
    logic        solid_match [2], solid_miss [2];
    logic        reset_first, reset_after_hit;

    always @(negedge clk) begin
        if (watching) begin
            searched = 1'b0;
            if (macro_rst_n !== 1'b1) begin
                if (written == 16'h0000) reset_first = 1'b1;
            end else if (we) begin
                stored[addr] = din;
                written[addr] = 1'b1;
            end else if (se) begin
                searched = 1'b1;
                searched_key = din;
                for (int w = 0; w < 16; w++) result[w] = written[w] && stored[w] == din;
            end
        end
    end

    // coverage of the march, from the reference
    task automatic clear_coverage;
        for (int w = 0; w < 16; w++) begin
            found_zero[w] = 16'h0000;
            found_one[w] = 16'h0000;
            complement_zero[w] = 16'h0000;
            complement_one[w] = 16'h0000;
            neighbour_zero[w] = 16'h0000;
            neighbour_one[w] = 16'h0000;
        end
        solid_match = '{1'b0, 1'b0};
        solid_miss = '{1'b0, 1'b0};
        reset_first = 1'b0;
        reset_after_hit = 1'b0;
    endtask

    task automatic cover_search;
        logic [15:0] difference;
        logic [15:0] ones, zeros;
        ones = 16'hffff;
        zeros = 16'h0000;
        for (int w = 0; w < 16; w++) begin
            ones &= stored[w];
            zeros |= stored[w];
        end
        for (int w = 0; w < 16; w++) begin
            difference = searched_key ^ stored[w];
            if (difference == 16'h0000 && result == 16'd1 << w) begin
                found_zero[w] |= ~stored[w];
                found_one[w] |= stored[w];
            end
            if (difference == 16'hffff && !result[w]) begin
                complement_zero[w] |= ~stored[w];
                complement_one[w] |= stored[w];
            end
            if ($countones(difference) == 1 && !result[w]) begin
                neighbour_zero[w] |= difference & ~stored[w];
                neighbour_one[w] |= difference & stored[w];
            end
        end
        if (written == 16'hffff && zeros == 16'h0000) begin
            if (searched_key == 16'h0000 && result == 16'hffff) solid_match[0] = 1'b1;
            if (searched_key == 16'hffff && result == 16'h0000) solid_miss[0] = 1'b1;
        end
        if (written == 16'hffff && ones == 16'hffff) begin
            if (searched_key == 16'hffff && result == 16'hffff) solid_match[1] = 1'b1;
            if (searched_key == 16'h0000 && result == 16'h0000) solid_miss[1] = 1'b1;
        end
    endtask

    // MATCH against the reference, once it is valid in every cycle
    logic [15:0] want;
    int unknown_cycles = 0;

    always @(posedge clk) begin
        if (watching) begin
            #4;
            want = (macro_rst_n !== 1'b1 || !searched) ? 16'h0000 : result;
            if (match !== want)
                failure($sformatf("MATCH %h where the reference gives %h at %0t", match, want, $time));
            else if (searched) cover_search();
            if (macro_rst_n !== 1'b1 && searched && result != 16'h0000) reset_after_hit = 1'b1;
        end
    end

    // Icarus keeps $isunknown of a concatenation true once it has been, so the xor reduction is used
    always @(posedge clk) begin
        #1;
        if (watching && ^{done, fail, fail_element, fail_word, fail_key, macro_rst_n, we, se, addr, din} === 1'bx)
            unknown_cycles++;
    end

    // one march from start to done
    int cycles;

    task automatic run_march;
        @(negedge clk) start = 1'b1;
        @(posedge clk);
        #1 start = 1'b0;
        cycles = 0;
        while (done !== 1'b1 && cycles < CYCLE_LIMIT) begin
            @(posedge clk);
            #1 cycles++;
        end
        if (done !== 1'b1) failure($sformatf("done not asserted within %0d cycles", CYCLE_LIMIT));
    endtask

    task automatic check_clean(input string name);
        int violations;
        violations = dut.window_violations;
        written = 16'h0000;
        searched = 1'b0;
        clear_coverage();
        unknown_cycles = 0;
        watching = 1'b1;
        run_march();
        @(posedge clk);
        #3 watching = 1'b0;

        if (fail !== 1'b0)
            failure($sformatf("%s: fail asserted, element %0d, word %0d, key %h", name, fail_element, fail_word, fail_key));
        if (cycles != MARCH_CYCLES)
            failure($sformatf("%s: march took %0d cycles, %0d expected", name, cycles, MARCH_CYCLES));
        if (dut.window_violations != violations)
            failure($sformatf("%s: %0d input window violations in the macro", name, dut.window_violations - violations));
        if (unknown_cycles != 0)
            failure($sformatf("%s: unknown controller outputs in %0d cycles", name, unknown_cycles));
        if ({we, se, macro_rst_n} !== 3'b001)
            failure($sformatf("%s: WE SE RST_N read %b after done", name, {we, se, macro_rst_n}));
        if (written != 16'hffff)
            failure($sformatf("%s: words %h never written", name, ~written));
        for (int w = 0; w < 16; w++) begin
            if (found_zero[w] != 16'hffff || found_one[w] != 16'hffff)
                failure($sformatf("%s: word %0d not found alone holding 0 in bits %h, 1 in bits %h",
                                  name, w, ~found_zero[w], ~found_one[w]));
            if (complement_zero[w] != 16'hffff || complement_one[w] != 16'hffff)
                failure($sformatf("%s: word %0d missing a complement search in either content", name, w));
            if (neighbour_zero[w] != 16'hffff || neighbour_one[w] != 16'hffff)
                failure($sformatf("%s: word %0d missing single-bit neighbours over 0 in bits %h, over 1 in bits %h",
                                  name, w, ~neighbour_zero[w], ~neighbour_one[w]));
        end
        for (int value = 0; value < 2; value++)
            if (!solid_match[value] || !solid_miss[value])
                failure($sformatf("%s: all-%0d words not searched with both solid keys", name, value));
        if (!reset_first) failure($sformatf("%s: RST_N not asserted before the first write", name));
        if (!reset_after_hit) failure($sformatf("%s: RST_N never asserted over a search hit", name));
        $display("%s: %0d cycles, fail %b", name, cycles, fail);
    endtask

    // a planted macro fault and the signature it must leave
    task automatic check_signature(input string name, input logic [2:0] element, input logic [3:0] word,
                                   input logic [15:0] key);
        run_march();
        if ({fail, fail_element, fail_word, fail_key} !== {1'b1, element, word, key})
            failure($sformatf("%s: fail %b element %0d word %0d key %h, expected fail 1 element %0d word %0d key %h",
                              name, fail, fail_element, fail_word, fail_key, element, word, key));
        else
            $display("%s: element %0d, word %0d, key %h", name, fail_element, fail_word, fail_key);
    endtask

    initial begin
        #12 rst_n = 1'b1;
        repeat (2) @(posedge clk);

        check_clean("first march");
        check_clean("second march");

        force dut.g_word[5].miss = 1'b1;
        check_signature("word 5 never matches", 3'd2, 4'd5, 16'h8765);
        release dut.g_word[5].miss;

        force dut.sl[9] = 1'b0;
        check_signature("SL9 stuck at 0", 3'd4, 4'd2, 16'h5632);
        release dut.sl[9];

        force dut.RST_N = 1'b1;
        check_signature("RST_N stuck high", 3'd0, 4'd0, 16'h0000);
        release dut.RST_N;

        check_clean("march after the faults");

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
