module rx_prbs7 #(
    parameter int LOCK_WORDS = 2,
    parameter int LOSS_ERRORS = 6
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic        clear,
    input  logic [15:0] word,
    output logic        locked,
    output logic [15:0] errors
);

    // reference is the expected next word, from b[k] = b[k-7] xor b[k-6]
    logic [15:0]      reference;
    logic [22:0]      word_run, reference_run;
    logic             history_valid;
    logic [6:0]       previous_tail;
    logic [22:0]      received;
    logic [15:0]      self_errors;
    logic [15:0]      bit_errors;
    logic [1:0][3:0]  word_errors;
    logic             checked, counted;
    logic [4:0]       error_total;
    logic [5:0]       low_sum;
    logic [10:0]      high_next;
    logic             saturate;
    logic             losing;
    logic [2:0]       clean_words, hunt_words;
    logic             clean;

    function automatic logic [22:0] extend(input logic [6:0] seed);
        logic [22:0] bits;
        bits[6:0] = seed;
        for (int k = 0; k < 16; k++)
            bits[k + 7] = bits[k] ^ bits[k + 1];
        return bits;
    endfunction

    function automatic logic [3:0] ones(input logic [7:0] bits);
        logic [2:0] low, high;
        low  = (3'(bits[0]) + 3'(bits[1])) + (3'(bits[2]) + 3'(bits[3]));
        high = (3'(bits[4]) + 3'(bits[5])) + (3'(bits[6]) + 3'(bits[7]));
        return 4'(low) + 4'(high);
    endfunction

    // the self-check always runs on the word before, which is also the history while hunting
    assign received      = {word, previous_tail};
    assign word_run      = extend(word[15:9]);
    assign reference_run = extend(reference[15:9]);

    always_comb
        for (int k = 0; k < 16; k++)
            self_errors[k] = received[k + 7] ^ received[k] ^ received[k + 1];

    assign bit_errors = word ^ reference;

    // the all-zero stream satisfies the recurrence, so it never counts as clean
    assign clean = history_valid && (self_errors == '0) && (received != '0);

    // the errors of a word are counted and judged a word clock after it
    assign error_total = 5'(word_errors[0]) + 5'(word_errors[1]);
    assign losing      = checked && (error_total >= 5'(LOSS_ERRORS));
    assign hunt_words  = losing ? '0 : clean_words;

    // the upper bits take the carry of the lower ones from a ready incremented copy
    assign low_sum   = 6'(errors[4:0]) + 6'(word_errors[0]) + 6'(word_errors[1]);
    assign high_next = low_sum[5] ? errors[15:5] + 11'd1 : errors[15:5];
    assign saturate  = low_sum[5] && (errors[15:5] == 11'h7ff);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reference     <= '0;
            history_valid <= 1'b0;
            previous_tail <= '0;
            word_errors   <= '0;
            checked       <= 1'b0;
            counted       <= 1'b0;
            clean_words   <= '0;
            locked        <= 1'b0;
            errors        <= '0;
        end else begin
            previous_tail  <= word[15:9];
            word_errors[0] <= ones(bit_errors[7:0]);
            word_errors[1] <= ones(bit_errors[15:8]);
            checked        <= enable && locked && !losing;
            counted        <= enable && locked && !losing && !clear;

            if (clear)
                errors <= '0;
            else if (counted)
                errors <= saturate ? 16'hffff : {high_next, low_sum[4:0]};

            if (!enable) begin
                history_valid <= 1'b0;
                clean_words   <= '0;
                locked        <= 1'b0;
            end else if (!locked || losing) begin
                // a word that loses the lock is followed by a hunting word, as if the lock had dropped at once
                reference     <= word_run[22:7];
                history_valid <= 1'b1;
                locked        <= 1'b0;
                if (!clean)
                    clean_words <= '0;
                else if (hunt_words == 3'(LOCK_WORDS - 1))
                    locked <= 1'b1;
                else
                    clean_words <= hunt_words + 3'd1;
            end else begin
                // the reference runs free once locked, so each wrong bit counts once
                reference <= reference_run[22:7];
            end
        end
    end

endmodule
