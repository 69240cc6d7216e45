module rx_offset_cal #(
    parameter int SETTLE_WORDS = 8,
    parameter int COUNT_WORDS = 16,
    parameter int STEP_TIMEOUT = 64
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic        start,
    input  logic        clear,
    input  logic        live,
    input  logic [15:0] data_word,
    input  logic [15:0] err_word,
    output logic        done,
    output logic        fail,
    output logic        timeout,
    output logic [2:0]  fail_index,
    output logic        pick,
    output logic        code_write,
    output logic [6:0]  code_pa,
    output logic [6:0]  code_na,
    output logic [6:0]  code_pb,
    output logic [6:0]  code_nb,
    output logic [6:0]  code_ea,
    output logic [6:0]  code_eb
);

    // slicer index: 0 pa, 1 na, 2 pb, 3 nb, 4 ea, 5 eb
    // the first pass trims the P data slicers and both error slicers, the second the N data slicers
    typedef enum logic [2:0] {IDLE, SETTLE, COUNT, DECIDE, CHECK} phase_t;

    phase_t      phase;
    logic        second_pass;
    logic [2:0]  bit_index;
    logic [6:0]  result_a, result_b, result_ea, result_eb;
    logic [6:0]  trial_a, trial_b, trial_ea, trial_eb;
    logic [6:0]  next_a, next_b, next_ea, next_eb;
    logic [7:0]  ones_a, ones_b, ones_ea, ones_eb;
    logic [4:0]  words;
    logic [6:0]  step_words;
    logic [3:0]  count_a, count_b, count_ea, count_eb;
    logic [3:0]  word_a, word_b, word_ea, word_eb;
    logic        tally;
    logic [7:0]  total_a, total_b, total_ea, total_eb;
    logic [7:0]  step_bit;

    assign step_bit = 8'(1) << bit_index;
    assign trial_a  = result_a | step_bit[6:0];
    assign trial_b  = result_b | step_bit[6:0];
    assign trial_ea = result_ea | step_bit[6:0];
    assign trial_eb = result_eb | step_bit[6:0];

    always_comb begin
        count_a  = '0;
        count_b  = '0;
        count_ea = '0;
        count_eb = '0;
        for (int k = 0; k < 16; k += 2) begin
            count_a  = count_a + 4'(data_word[k]);
            count_b  = count_b + 4'(data_word[k + 1]);
            count_ea = count_ea + 4'(err_word[k]);
            count_eb = count_eb + 4'(err_word[k + 1]);
        end
    end

    // the ones of a word are added a word clock after it, the last word's in DECIDE
    assign total_a  = ones_a + 8'(word_a);
    assign total_b  = ones_b + 8'(word_b);
    assign total_ea = ones_ea + 8'(word_ea);
    assign total_eb = ones_eb + 8'(word_eb);

    assign pick = !second_pass;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase       <= IDLE;
            second_pass <= 1'b0;
            bit_index   <= '0;
            result_a    <= '0;
            result_b    <= '0;
            result_ea   <= '0;
            result_eb   <= '0;
            ones_a      <= '0;
            ones_b      <= '0;
            ones_ea     <= '0;
            ones_eb     <= '0;
            word_a      <= '0;
            word_b      <= '0;
            word_ea     <= '0;
            word_eb     <= '0;
            tally       <= 1'b0;
            next_a      <= '0;
            next_b      <= '0;
            next_ea     <= '0;
            next_eb     <= '0;
            words       <= '0;
            step_words  <= '0;
            done        <= 1'b0;
            fail        <= 1'b0;
            timeout     <= 1'b0;
            fail_index  <= '0;
            code_write  <= 1'b0;
            code_pa     <= '0;
            code_na     <= '0;
            code_pb     <= '0;
            code_nb     <= '0;
            code_ea     <= '0;
            code_eb     <= '0;
        end else begin
            done       <= 1'b0;
            code_write <= 1'b0;

            if (clear) begin
                fail       <= 1'b0;
                timeout    <= 1'b0;
                fail_index <= '0;
            end

            tally <= 1'b0;
            if (tally) begin
                ones_a  <= total_a;
                ones_b  <= total_b;
                ones_ea <= total_ea;
                ones_eb <= total_eb;
            end

            case (phase)
                IDLE: begin
                    if (start) begin
                        second_pass <= 1'b0;
                        fail        <= 1'b0;
                        timeout     <= 1'b0;
                        fail_index  <= '0;
                        result_a    <= '0;
                        result_b    <= '0;
                        result_ea   <= '0;
                        result_eb   <= '0;
                        bit_index   <= 3'd6;
                        phase       <= SETTLE;
                        words       <= '0;
                        step_words  <= '0;
                        code_write  <= 1'b1;
                        code_pa     <= 7'h00;
                        code_pb     <= 7'h00;
                        code_ea     <= 7'h00;
                        code_eb     <= 7'h00;
                        code_na     <= 7'h00;
                        code_nb     <= 7'h00;
                    end
                end

                SETTLE, COUNT: begin
                    step_words <= step_words + 7'd1;
                    if (step_words == 7'(STEP_TIMEOUT - 1)) begin
                        fail       <= 1'b1;
                        timeout    <= 1'b1;
                        fail_index <= second_pass ? 3'd1 : 3'd0;
                        phase      <= IDLE;
                    end else if (live) begin
                        if (phase == SETTLE) begin
                            if (words == 5'(SETTLE_WORDS - 1)) begin
                                words   <= '0;
                                ones_a  <= '0;
                                ones_b  <= '0;
                                ones_ea <= '0;
                                ones_eb <= '0;
                                phase   <= COUNT;
                            end else begin
                                words <= words + 5'd1;
                            end
                        end else begin
                            word_a  <= count_a;
                            word_b  <= count_b;
                            word_ea <= count_ea;
                            word_eb <= count_eb;
                            tally   <= 1'b1;
                            if (words == 5'(COUNT_WORDS - 1))
                                phase <= DECIDE;
                            else
                                words <= words + 5'd1;
                        end
                    end
                end

                // more ones than zeros puts the threshold below zero, so the trial bit stays
                DECIDE: begin
                    next_a  <= (total_a > 8'd64) ? trial_a : result_a;
                    next_b  <= (total_b > 8'd64) ? trial_b : result_b;
                    next_ea <= (total_ea > 8'd64) ? trial_ea : result_ea;
                    next_eb <= (total_eb > 8'd64) ? trial_eb : result_eb;
                    phase   <= CHECK;
                end

                CHECK: begin
                    result_a  <= next_a;
                    result_b  <= next_b;
                    result_ea <= next_ea;
                    result_eb <= next_eb;
                    words      <= '0;
                    step_words <= '0;
                    code_write <= 1'b1;

                    // offset binary to two's complement: flip the top bit
                    // the code carries the next trial bit, which is zero after the last step
                    if (second_pass) begin
                        code_na <= (next_a | step_bit[7:1]) ^ 7'h40;
                        code_nb <= (next_b | step_bit[7:1]) ^ 7'h40;
                    end else begin
                        code_pa <= (next_a | step_bit[7:1]) ^ 7'h40;
                        code_pb <= (next_b | step_bit[7:1]) ^ 7'h40;
                        code_ea <= (next_ea | step_bit[7:1]) ^ 7'h40;
                        code_eb <= (next_eb | step_bit[7:1]) ^ 7'h40;
                    end

                    if (bit_index != 3'd0) begin
                        bit_index <= bit_index - 3'd1;
                        phase     <= SETTLE;
                    end else begin
                        // a result at either end of the range means the offset is out of reach
                        if (next_a == 7'h00 || next_a == 7'h7f) begin
                            fail       <= 1'b1;
                            fail_index <= second_pass ? 3'd1 : 3'd0;
                            phase      <= IDLE;
                        end else if (next_b == 7'h00 || next_b == 7'h7f) begin
                            fail       <= 1'b1;
                            fail_index <= second_pass ? 3'd3 : 3'd2;
                            phase      <= IDLE;
                        end else if (!second_pass && (next_ea == 7'h00 || next_ea == 7'h7f)) begin
                            fail       <= 1'b1;
                            fail_index <= 3'd4;
                            phase      <= IDLE;
                        end else if (!second_pass && (next_eb == 7'h00 || next_eb == 7'h7f)) begin
                            fail       <= 1'b1;
                            fail_index <= 3'd5;
                            phase      <= IDLE;
                        end else if (!second_pass) begin
                            second_pass <= 1'b1;
                            result_a    <= '0;
                            result_b    <= '0;
                            bit_index   <= 3'd6;
                            phase       <= SETTLE;
                        end else begin
                            done  <= 1'b1;
                            phase <= IDLE;
                        end
                    end
                end

                default: phase <= IDLE;
            endcase

            // The sequencer left calibration, so a step in progress must not write codes or raise a flag
            // any more. Only the outputs are held here, to keep the enable out of the datapath.
            if (!enable) begin
                phase       <= IDLE;
                second_pass <= second_pass;
                code_write  <= 1'b0;
                done        <= 1'b0;
                fail        <= fail && !clear;
                timeout     <= timeout && !clear;
                fail_index  <= clear ? 3'd0 : fail_index;
            end
        end
    end

endmodule
