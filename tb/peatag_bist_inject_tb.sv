`timescale 1ns / 1ps

module peatag_bist_inject_tb;

    localparam int CYCLE_LIMIT = 1000;

    // fault classes
    localparam int CELL = 0;
    localparam int SEARCH_LINE = 1;
    localparam int NEVER_MATCHES = 2;
    localparam int ALWAYS_MATCHES = 3;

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

    // fault target: for a search line, word 0 names SL and word 1 names SLB
    int   target_class, target_word, target_bit;
    logic target_value;
    event apply, remove;

    for (genvar w = 0; w < 16; w++) begin : g_word_fault
        for (genvar b = 0; b < 16; b++) begin : g_cell_fault
            always @(apply)
                if (target_class == CELL && target_word == w && target_bit == b) begin
                    if (target_value) force dut.g_word[w].stored[b] = 1'b1;
                    else force dut.g_word[w].stored[b] = 1'b0;
                end
            always @(remove) release dut.g_word[w].stored[b];
        end

        always @(apply)
            if (target_word == w && target_class == NEVER_MATCHES) force dut.g_word[w].miss = 1'b1;
            else if (target_word == w && target_class == ALWAYS_MATCHES) force dut.g_word[w].miss = 1'b0;
        always @(remove) release dut.g_word[w].miss;
    end

    for (genvar b = 0; b < 16; b++) begin : g_line_fault
        always @(apply)
            if (target_class == SEARCH_LINE && target_bit == b) begin
                case ({target_word[0], target_value})
                    2'b00: force dut.sl[b] = 1'b0;
                    2'b01: force dut.sl[b] = 1'b1;
                    2'b10: force dut.slb[b] = 1'b0;
                    2'b11: force dut.slb[b] = 1'b1;
                endcase
            end
        always @(remove) begin
            release dut.sl[b];
            release dut.slb[b];
        end
    end

    // one march; a march that never ends is an error of the controller
    int errors = 0;

    task automatic run_march(output logic finished);
        int cycles;
        @(negedge clk) start = 1'b1;
        @(posedge clk);
        #1 start = 1'b0;
        cycles = 0;
        while (done !== 1'b1 && cycles < CYCLE_LIMIT) begin
            @(posedge clk);
            #1 cycles++;
        end
        finished = done === 1'b1 && (fail === 1'b0 || fail === 1'b1);
    endtask

    function automatic string describe(input int fault_class, input int word, input int bit_index, input logic value);
        case (fault_class)
            CELL:          return $sformatf("cell word %0d bit %0d stuck at %0d", word, bit_index, value);
            SEARCH_LINE:   return $sformatf("%s%0d stuck at %0d", word ? "SLB" : "SL", bit_index, value);
            NEVER_MATCHES: return $sformatf("word %0d never matches", word);
            default:       return $sformatf("word %0d always matches", word);
        endcase
    endfunction

    // counts by class
    int injected [4], caught [4], located [4];
    int first_element [4][8];
    int missed_total = 0;
    string names [4] = '{"stuck-at cells", "stuck search lines", "words that never match",
                         "words that always match"};

    task automatic inject(input int fault_class, input int word, input int bit_index, input logic value);
        logic finished;
        target_class = fault_class;
        target_word = word;
        target_bit = bit_index;
        target_value = value;
        -> apply;
        #0.1;
        run_march(finished);
        -> remove;
        #0.1;
        injected[fault_class]++;
        if (!finished) begin
            errors++;
            $display("error: no result with %s", describe(fault_class, word, bit_index, value));
        end else if (fail) begin
            caught[fault_class]++;
            first_element[fault_class][fail_element]++;
            if (fault_class != SEARCH_LINE && fail_word == word) located[fault_class]++;
        end else begin
            missed_total++;
            $display("missed: %s", describe(fault_class, word, bit_index, value));
        end
    endtask

    initial begin
        logic finished;
        int total_injected, total_caught, total_located, locatable;

        #12 rst_n = 1'b1;
        repeat (2) @(posedge clk);

        // the clean macro must pass, or no catch means anything
        run_march(finished);
        if (!finished || fail !== 1'b0) begin
            errors++;
            $display("error: the march fails on the macro without a fault");
        end

        for (int w = 0; w < 16; w++)
            for (int b = 0; b < 16; b++)
                for (int value = 0; value < 2; value++)
                    inject(CELL, w, b, value[0]);
        for (int line = 0; line < 2; line++)
            for (int b = 0; b < 16; b++)
                for (int value = 0; value < 2; value++)
                    inject(SEARCH_LINE, line, b, value[0]);
        for (int w = 0; w < 16; w++) inject(NEVER_MATCHES, w, 0, 1'b1);
        for (int w = 0; w < 16; w++) inject(ALWAYS_MATCHES, w, 0, 1'b0);

        total_injected = 0;
        total_caught = 0;
        total_located = 0;
        locatable = 0;
        for (int c = 0; c < 4; c++) begin
            if (c == SEARCH_LINE)
                $display("%s: %0d injected, %0d caught", names[c], injected[c], caught[c]);
            else
                $display("%s: %0d injected, %0d caught, %0d named by fail_word", names[c], injected[c],
                         caught[c], located[c]);
            $display("%s, caught first by element 0 to 7: %0d %0d %0d %0d %0d %0d %0d %0d", names[c],
                     first_element[c][0], first_element[c][1], first_element[c][2], first_element[c][3],
                     first_element[c][4], first_element[c][5], first_element[c][6], first_element[c][7]);
            total_injected += injected[c];
            total_caught += caught[c];
            if (c != SEARCH_LINE) begin
                total_located += located[c];
                locatable += caught[c];
            end
        end

        $display("injections = %0d", total_injected);
        $display("caught = %0d", total_caught);
        $display("missed = %0d", missed_total);
        $display("located = %0d", total_located);
        $display("locatable = %0d", locatable);
        $display("errors = %0d", errors);
        $finish;
    end

endmodule
