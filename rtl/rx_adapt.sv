module rx_adapt #(
    parameter int PERIOD_WORDS = 2,
    parameter int COARSE_UPDATES = 384,
    parameter int TOTAL_UPDATES = 640,
    parameter int FRACTION = 3,
    parameter int END_UPDATES = 64
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic        start,
    input  logic        clear,
    input  logic        live,
    input  logic [6:0]  h1_start,
    input  logic [7:0]  dlev_start,
    input  logic [15:0] data_word,
    input  logic [15:0] err_word,
    output logic        done,
    output logic        fail_h1,
    output logic        fail_dlev,
    output logic        code_write,
    output logic [6:0]  h1,
    output logic [7:0]  dlev
);

    localparam int H1_BITS = 7 + FRACTION;
    localparam int DLEV_BITS = 8 + FRACTION;
    localparam int COARSE = 1 << FRACTION;

    logic [H1_BITS-1:0]   h1_acc;
    logic [DLEV_BITS-1:0] dlev_acc;
    logic                 previous_bit;
    logic [15:0]          previous_data;
    logic [7:0]           up_a, down_a, up_b, down_b;
    logic [1:0][3:0]      count_a, count_b;
    logic                 count_seen_a, count_seen_b;
    logic                 counted, closing;
    logic                 period_open, judging;
    logic signed [5:0]    base_a, base_b;
    logic signed [5:0]    sum_a, sum_b;
    logic                 seen_a, seen_b;
    logic signed [1:0]    sign_a, sign_b, step_dlev, step_h1;
    logic                 stalled;
    logic                 update, update_stalled, update_coarse;
    logic signed [1:0]    update_dlev, update_h1;
    logic                 checking;
    logic [1:0]           period;
    logic [9:0]           updates;
    logic [6:0]           h1_pushes, dlev_pushes;
    logic                 running;
    logic                 h1_outward, dlev_outward;
    logic [H1_BITS:0]     h1_up, h1_down;
    logic [DLEV_BITS:0]   dlev_up, dlev_down;
    logic [H1_BITS-1:0]   h1_raised, h1_lowered, h1_acc_next;
    logic [DLEV_BITS-1:0] dlev_raised, dlev_lowered, dlev_acc_next;

    function automatic logic [2:0] ones(input logic [3:0] bits);
        return (3'(bits[0]) + 3'(bits[1])) + (3'(bits[2]) + 3'(bits[3]));
    endfunction

    function automatic logic signed [1:0] sign_of(input logic signed [6:0] value);
        if (value > 0)
            return 2'sd1;
        else if (value < 0)
            return -2'sd1;
        else
            return 2'sd0;
    endfunction

    // error slicer A counts on (d[k-1], d[k]) = (1, 1) at even k, B on (0, 1) at odd k
    assign previous_data = {data_word[14:0], previous_bit};

    always_comb
        for (int k = 0; k < 8; k++) begin
            up_a[k]   = previous_data[2 * k] && data_word[2 * k] && err_word[2 * k];
            down_a[k] = previous_data[2 * k] && data_word[2 * k] && !err_word[2 * k];
            up_b[k]   = !previous_data[2 * k + 1] && data_word[2 * k + 1] && err_word[2 * k + 1];
            down_b[k] = !previous_data[2 * k + 1] && data_word[2 * k + 1] && !err_word[2 * k + 1];
        end

    // period sums
    assign base_a = period_open ? sum_a : '0;
    assign base_b = period_open ? sum_b : '0;

    // signs of a finished period
    always_comb begin
        sign_a    = sign_of(7'(sum_a));
        sign_b    = sign_of(7'(sum_b));
        step_dlev = sign_of(7'(sign_a) + 7'(sign_b));
        step_h1   = sign_of(7'(sign_a) - 7'(sign_b));
        stalled   = !(seen_a || seen_b);
    end

    // both step sizes are added at once and the registered step picks one
    // a carry or borrow out of the top bit saturates
    assign h1_up     = update_coarse ? {1'b0, h1_acc} + (H1_BITS + 1)'(COARSE) : {1'b0, h1_acc} + 1'b1;
    assign h1_down   = update_coarse ? {1'b0, h1_acc} - (H1_BITS + 1)'(COARSE) : {1'b0, h1_acc} - 1'b1;
    assign dlev_up   = update_coarse ? {1'b0, dlev_acc} + (DLEV_BITS + 1)'(COARSE) : {1'b0, dlev_acc} + 1'b1;
    assign dlev_down = update_coarse ? {1'b0, dlev_acc} - (DLEV_BITS + 1)'(COARSE) : {1'b0, dlev_acc} - 1'b1;

    assign h1_raised    = h1_up[H1_BITS] ? '1 : h1_up[H1_BITS-1:0];
    assign h1_lowered   = h1_down[H1_BITS] ? '0 : h1_down[H1_BITS-1:0];
    assign dlev_raised  = dlev_up[DLEV_BITS] ? '1 : dlev_up[DLEV_BITS-1:0];
    assign dlev_lowered = dlev_down[DLEV_BITS] ? '0 : dlev_down[DLEV_BITS-1:0];

    always_comb begin
        h1_acc_next   = h1_acc;
        dlev_acc_next = dlev_acc;
        if (update_stalled || update_h1 < 0)
            h1_acc_next = h1_lowered;
        else if (update_h1 > 0)
            h1_acc_next = h1_raised;
        if (!update_stalled && update_dlev < 0)
            dlev_acc_next = dlev_lowered;
        else if (!update_stalled && update_dlev > 0)
            dlev_acc_next = dlev_raised;
    end

    // An update pushes a code outward when it leaves the code at an end of its range with its step pointing
    // past that end. h1 pushed down at zero is not counted, because the unsigned code cancels no negative h1, so
    // zero is then the best code and dlev must go on adapting. A stalled period at h1 = 0 is counted: the DFE
    // cannot hold a 1010 cycle with h1 at zero, so the lane itself delivers no qualifying pattern.
    assign h1_outward   = (h1 == 7'h7f && update_h1 > 0) || (h1 == 7'h00 && update_stalled);
    assign dlev_outward = (dlev == 8'hff && update_dlev > 0) || (dlev == 8'h00 && update_dlev < 0);

    // The counts, sums, signs, code update and end check of a period follow each other a word clock
    // apart. PERIOD_WORDS must stay at 2 or more, so that one update is checked before the next.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            h1_acc         <= '0;
            dlev_acc       <= '0;
            previous_bit   <= 1'b0;
            count_a        <= '0;
            count_b        <= '0;
            count_seen_a   <= 1'b0;
            count_seen_b   <= 1'b0;
            counted        <= 1'b0;
            closing        <= 1'b0;
            period_open    <= 1'b0;
            judging        <= 1'b0;
            sum_a          <= '0;
            sum_b          <= '0;
            seen_a         <= 1'b0;
            seen_b         <= 1'b0;
            update         <= 1'b0;
            update_stalled <= 1'b0;
            update_coarse  <= 1'b0;
            update_h1      <= '0;
            update_dlev    <= '0;
            checking       <= 1'b0;
            period         <= '0;
            updates        <= '0;
            h1_pushes      <= '0;
            dlev_pushes    <= '0;
            fail_h1        <= 1'b0;
            fail_dlev      <= 1'b0;
            done           <= 1'b0;
            code_write     <= 1'b0;
            running        <= 1'b0;
        end else begin
            done       <= 1'b0;
            code_write <= 1'b0;

            if (clear) begin
                fail_h1   <= 1'b0;
                fail_dlev <= 1'b0;
            end

            if (!enable) begin
                running <= 1'b0;
            end else if (start) begin
                // start half a code up, so that the first fine steps move the code as readily down as up
                h1_acc         <= {h1_start, 1'b1, {(FRACTION - 1){1'b0}}};
                dlev_acc       <= {dlev_start, 1'b1, {(FRACTION - 1){1'b0}}};
                counted        <= 1'b0;
                period_open    <= 1'b0;
                judging        <= 1'b0;
                update         <= 1'b0;
                checking       <= 1'b0;
                period         <= '0;
                updates        <= '0;
                h1_pushes      <= '0;
                dlev_pushes    <= '0;
                fail_h1        <= 1'b0;
                fail_dlev      <= 1'b0;
                running        <= 1'b1;
            end else if (running) begin
                // counts of the word
                counted <= live;
                closing <= (period == 2'(PERIOD_WORDS - 1));
                for (int half = 0; half < 2; half++) begin
                    count_a[half] <= 4'(ones(up_a[4 * half +: 4])) - 4'(ones(down_a[4 * half +: 4]));
                    count_b[half] <= 4'(ones(up_b[4 * half +: 4])) - 4'(ones(down_b[4 * half +: 4]));
                end
                count_seen_a <= (up_a | down_a) != '0;
                count_seen_b <= (up_b | down_b) != '0;
                if (live) begin
                    previous_bit <= data_word[15];
                    period       <= (period == 2'(PERIOD_WORDS - 1)) ? '0 : period + 2'd1;
                end

                // sums of the period
                judging <= counted && closing;
                if (counted) begin
                    sum_a       <= base_a + 6'(signed'(count_a[0])) + 6'(signed'(count_a[1]));
                    sum_b       <= base_b + 6'(signed'(count_b[0])) + 6'(signed'(count_b[1]));
                    seen_a      <= (period_open && seen_a) || count_seen_a;
                    seen_b      <= (period_open && seen_b) || count_seen_b;
                    period_open <= !closing;
                end

                // signs and step of the period
                update <= judging;
                if (judging) begin
                    update_h1      <= step_h1;
                    update_dlev    <= step_dlev;
                    update_stalled <= stalled;

                    // a period without any counted pattern means the loop sits in a 1010 cycle, which
                    // only an h1 beyond the main cursor allows, so h1 steps down
                    update_coarse  <= (updates < 10'(COARSE_UPDATES)) || stalled;
                end

                // code update
                checking <= update;
                if (update) begin
                    h1_acc     <= h1_acc_next;
                    dlev_acc   <= dlev_acc_next;
                    code_write <= 1'b1;
                    updates    <= updates + 10'd1;
                end

                // END_UPDATES consecutive updates pushing a code outward stop the loop, any other update
                // clears the count
                if (checking) begin
                    h1_pushes   <= h1_outward ? h1_pushes + 7'd1 : '0;
                    dlev_pushes <= dlev_outward ? dlev_pushes + 7'd1 : '0;
                    if (h1_pushes == 7'(END_UPDATES - 1) && h1_outward) begin
                        fail_h1 <= 1'b1;
                        running <= 1'b0;
                        done    <= 1'b1;
                    end
                    if (dlev_pushes == 7'(END_UPDATES - 1) && dlev_outward) begin
                        fail_dlev <= 1'b1;
                        running   <= 1'b0;
                        done      <= 1'b1;
                    end
                    if (updates == 10'(TOTAL_UPDATES)) begin
                        running <= 1'b0;
                        done    <= 1'b1;
                    end
                end
            end
        end
    end

    assign h1   = h1_acc[H1_BITS-1:FRACTION];
    assign dlev = dlev_acc[DLEV_BITS-1:FRACTION];

endmodule
