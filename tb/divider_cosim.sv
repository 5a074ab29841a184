`timescale 1ns / 1fs

// The divider as a channel bench runs it in ngspice through d_cosim: its netlist of kit cells behind the chip's
// master clock and its reset and select registers. Both registers change just after a master rising edge, as
// flip-flops on that clock do, so nothing reaches the divider through an analog bridge.
module divider_cosim #(
    parameter real MASTER_NS = 976.5625,
    parameter integer RELEASE_EDGE = 26,
    parameter integer SELECT_EDGE = 61
) (
    output wire clk_core,
    output reg slow
);
    localparam real CLOCK_TO_Q_NS = 0.3;

    reg master = 1'b0;
    reg reset = 1'b1;
    integer edges = 0;

    initial slow = 1'b0;

    always #(MASTER_NS / 2) master = ~master;

    // reset through RELEASE_EDGE, then the 2 kHz setting from SELECT_EDGE
    always @(posedge master) begin
        edges = edges + 1;
        if (edges == RELEASE_EDGE) reset <= #(CLOCK_TO_Q_NS) 1'b0;
        if (edges == SELECT_EDGE) slow <= #(CLOCK_TO_Q_NS) 1'b1;
    end

    clock_divider_core divider (.clk(master), .reset(reset), .slow(slow), .clk_core(clk_core));
endmodule
