module peatag_bist (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    output logic        done,
    output logic        fail,
    output logic [2:0]  fail_element,
    output logic [3:0]  fail_word,
    output logic [15:0] fail_key,
    output logic        macro_rst_n,
    output logic        we,
    output logic        se,
    output logic [3:0]  addr,
    output logic [15:0] din,
    input  logic [15:0] match
);

    // march elements
    localparam logic [2:0] RESET       = 3'd0;
    localparam logic [2:0] WRITE       = 3'd1;
    localparam logic [2:0] FIND        = 3'd2;
    localparam logic [2:0] COMPLEMENT  = 3'd3;
    localparam logic [2:0] NEIGHBOUR   = 3'd4;
    localparam logic [2:0] SOLID_WRITE = 3'd5;
    localparam logic [2:0] SOLID_MISS  = 3'd6;
    localparam logic [2:0] SOLID_MATCH = 3'd7;

    // word pattern: segment s holds word + s, so no pattern is the complement of another
    function automatic logic [15:0] pattern(input logic [3:0] word);
        pattern = {word + 4'd3, word + 4'd2, word + 4'd1, word};
    endfunction

    function automatic logic [15:0] content(input logic inverted, input logic [3:0] word);
        content = inverted ? ~pattern(word) : pattern(word);
    endfunction

    function automatic logic [15:0] key(input logic [2:0] element, input logic inverted,
                                        input logic [3:0] word, input logic [3:0] column);
        case (element)
            WRITE, FIND:              key = content(inverted, word);
            COMPLEMENT:               key = ~content(inverted, word);
            NEIGHBOUR:                key = content(inverted, word) ^ (16'd1 << column);
            SOLID_WRITE, SOLID_MATCH: key = {16{inverted}};
            SOLID_MISS:               key = {16{~inverted}};
            default:                  key = 16'h0000;
        endcase
    endfunction

    function automatic logic [15:0] expected(input logic [2:0] element, input logic [3:0] word);
        case (element)
            FIND:        expected = 16'd1 << word;
            SOLID_MATCH: expected = 16'hffff;
            default:     expected = 16'h0000;
        endcase
    endfunction

    function automatic logic [3:0] lowest(input logic [15:0] bits);
        lowest = 4'd0;
        for (int i = 15; i >= 0; i--)
            if (bits[i]) lowest = 4'(i);
    endfunction

    // step on the macro's inputs now, and the step before it
    logic       running;
    logic       start_q;
    logic [2:0] element, previous_element;
    logic       inverted, previous_inverted;
    logic [3:0] word, previous_word;
    logic [3:0] column, previous_column;

    // MATCH is sampled on CLK falling, in the middle of the cycle that holds it
    logic [15:0] match_q;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) match_q <= 16'h0000;
        else        match_q <= match;
    end

    // MATCH held in a step is the result of the step before, or zero while RST_N is low
    logic [15:0] want;
    logic        last;

    assign want = (element == RESET) ? 16'h0000 : expected(previous_element, previous_word);
    assign last = (element == RESET) && inverted;

    // next step
    logic [2:0] next_element;
    logic       next_inverted;
    logic [3:0] next_word;
    logic [3:0] next_column;

    always_comb begin
        next_element  = element;
        next_inverted = inverted;
        next_word     = word + 4'd1;
        next_column   = 4'd0;

        if (!running) begin
            next_element  = RESET;
            next_inverted = 1'b0;
            next_word     = 4'd0;
        end else begin
            case (element)
                RESET: begin
                    next_element = WRITE;
                    next_word    = 4'd0;
                end
                WRITE, FIND, COMPLEMENT, SOLID_WRITE: begin
                    if (word == 4'd15) next_element = element + 3'd1;
                end
                NEIGHBOUR: begin
                    next_word   = word;
                    next_column = column + 4'd1;
                    if (column == 4'd15) begin
                        next_word = word + 4'd1;
                        if (word == 4'd15) begin
                            next_element  = inverted ? SOLID_WRITE : WRITE;
                            next_inverted = ~inverted;
                        end
                    end
                end
                SOLID_MISS: begin
                    next_element = SOLID_MATCH;
                    next_word    = 4'd0;
                end
                SOLID_MATCH: begin
                    // the final reset follows the all-one match, so MATCH is set when RST_N falls
                    next_element  = inverted ? RESET : SOLID_WRITE;
                    next_inverted = 1'b1;
                    next_word     = 4'd0;
                end
            endcase
        end
    end

    // controller
    logic begin_test;
    assign begin_test = !running && start && !start_q;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            running           <= 1'b0;
            start_q           <= 1'b0;
            element           <= RESET;
            inverted          <= 1'b0;
            word              <= 4'd0;
            column            <= 4'd0;
            previous_element  <= RESET;
            previous_inverted <= 1'b0;
            previous_word     <= 4'd0;
            previous_column   <= 4'd0;
            done              <= 1'b0;
            fail              <= 1'b0;
            fail_element      <= 3'd0;
            fail_word         <= 4'd0;
            fail_key          <= 16'h0000;
            macro_rst_n       <= 1'b0;
            we                <= 1'b0;
            se                <= 1'b0;
            addr              <= 4'd0;
            din               <= 16'h0000;
        end else begin
            start_q <= start;

            if (begin_test || (running && match_q == want && !last)) begin
                running           <= 1'b1;
                element           <= next_element;
                inverted          <= next_inverted;
                word              <= next_word;
                column            <= next_column;
                previous_element  <= element;
                previous_inverted <= inverted;
                previous_word     <= word;
                previous_column   <= column;
                macro_rst_n       <= next_element != RESET;
                we                <= next_element == WRITE || next_element == SOLID_WRITE;
                se                <= next_element == FIND || next_element == COMPLEMENT
                                     || next_element == NEIGHBOUR || next_element == SOLID_MISS
                                     || next_element == SOLID_MATCH;
                addr              <= next_word;
                din               <= key(next_element, next_inverted, next_word, next_column);
            end else begin
                running     <= 1'b0;
                macro_rst_n <= 1'b1;
                we          <= 1'b0;
                se          <= 1'b0;
                addr        <= 4'd0;
                din         <= 16'h0000;
            end

            if (begin_test) begin
                done         <= 1'b0;
                fail         <= 1'b0;
                fail_element <= 3'd0;
                fail_word    <= 4'd0;
                fail_key     <= 16'h0000;
            end else if (running && match_q == want) begin
                if (last) done <= 1'b1;
            end else if (running) begin
                // an unknown MATCH lands here too, since the compare above is not true
                done         <= 1'b1;
                fail         <= 1'b1;
                fail_word    <= lowest(match_q ^ want);
                if (element == RESET) begin
                    fail_element <= RESET;
                    fail_key     <= 16'h0000;
                end else begin
                    fail_element <= previous_element;
                    fail_key     <= key(previous_element, previous_inverted, previous_word, previous_column);
                end
            end
        end
    end

endmodule
