module rx_sequencer #(
    parameter int POWERUP_WAIT_CLOCKS = 131072,
    parameter int WAKE_WAIT_CLOCKS = 16O,
    parameter int PHASE_TIMEOUT_CLOCKS = 8192
) (
    input logic clk
);
endmodule
