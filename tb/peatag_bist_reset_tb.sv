`timescale 1ns / 1ps

module peatag_bist_reset_tb;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        start = 1'b0;
    logic [15:0] match = 16'hxxxx;
    logic        clock_on = 1'b0;
    logic        done, fail;
    logic [2:0]  fail_element;
    logic [3:0]  fail_word;
    logic [15:0] fail_key;
    logic        macro_rst_n, we, se;
    logic [3:0]  addr;
    logic [15:0] din;

    always #5 if (clock_on) clk = ~clk;

    peatag_bist bist (
        .clk, .rst_n, .start, .done, .fail, .fail_element, .fail_word, .fail_key,
        .macro_rst_n, .we, .se, .addr, .din, .match
    );

    wire [47:0] outputs = {done, fail, fail_element, fail_word, fail_key, macro_rst_n, we, se, addr, din};

    // each output bit counts once, however often it is seen unknown or wrong
    logic [47:0] unknown = '0;
    logic [47:0] wrong = '0;
    int          stopped_wrong = 0;

    task automatic check_known(input string where);
        for (int i = 0; i < 48; i++)
            if (outputs[i] === 1'bx || outputs[i] === 1'bz) begin
                if (!unknown[i]) $display("unknown: output bit %0d %s", i, where);
                unknown[i] = 1'b1;
            end
    endtask

    task automatic check_reset(input string where);
        check_known(where);
        for (int i = 0; i < 48; i++)
            if (outputs[i] !== 1'b0) begin
                if (!wrong[i]) $display("wrong reset value: output bit %0d reads %b %s", i, outputs[i], where);
                wrong[i] = 1'b1;
            end
    endtask

    initial begin
        // reset with no clock edge
        #1 rst_n = 1'b0;
        #1 check_reset("with reset asserted before any clock edge");

        // reset held over clock edges, MATCH unknown
        clock_on = 1'b1;
        repeat (3) begin
            @(posedge clk);
            #1 check_reset("with reset held over a rising edge");
            @(negedge clk);
            #1 check_reset("with reset held over a falling edge");
        end

        // idle after reset
        rst_n = 1'b1;
        repeat (5) begin
            @(posedge clk);
            #1 check_known("idle after reset");
        end

        // a test started while MATCH is unknown must stop with fail, all outputs known
        start = 1'b1;
        repeat (4) begin
            @(posedge clk);
            #1 check_known("in a test with MATCH unknown");
        end
        start = 1'b0;
        if (done !== 1'b1 || fail !== 1'b1) begin
            $display("wrong: done %b fail %b after a test with MATCH unknown", done, fail);
            stopped_wrong = 1;
        end

        // reset in the middle of a test, away from any clock edge
        match = 16'h0000;
        @(negedge clk) start = 1'b1;
        repeat (10) @(posedge clk);
        start = 1'b0;
        #3 rst_n = 1'b0;
        #0.5 check_reset("with reset asserted during a test");
        @(posedge clk);
        #1 check_reset("with reset held after a test was cut short");

        $display("unknown_outputs = %0d", $countones(unknown));
        $display("reset_errors = %0d", $countones(wrong) + stopped_wrong);
        $finish;
    end

endmodule
