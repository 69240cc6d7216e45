module rx_sequencer #(
    parameter int WAKE_WAIT_CLOCKS = 160,
    parameter int WAKE_WAIT_CLOCKS = 80
) (
    input logic clk
);
endmodule
