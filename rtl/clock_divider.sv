// Divides the 1.024 MHz master clock by 4 (256 kHz, 4 kHz corner) or, with slow set, by 8 (128 kHz, 2 kHz
// corner) at 50 % duty for clock_phases. A period begins with a rising edge of clk_out and slow is taken only
// at that edge, which keeps every high and low half at two master periods or more. Reset is synchronous and
// puts the divider at the start of a fast low half whatever slow does, and the first rising edge follows on
// the second clock edge after release. Only a high half that reset itself cuts off can be shorter.

module clock_divider (
    input  logic clk,
    input  logic reset,
    input  logic slow,
    output logic clk_out
);

    logic [1:0] count;
    logic       slow_period;
    logic       period_end;
    logic       slow_half;

    assign period_end = count == 2'd0 && !clk_out;
    assign slow_half  = period_end ? slow : slow_period;

    always_ff @(posedge clk) begin
        if (reset) begin
            clk_out     <= 1'b0;
            count       <= 2'd1;
            slow_period <= 1'b0;
        end else begin
            // select only at the end of a period
            if (period_end)
                slow_period <= slow;

            // half-period count
            if (count != 2'd0) begin
                count <= count - 2'd1;
            end else begin
                clk_out <= !clk_out;
                count   <= slow_half ? 2'd3 : 2'd1;
            end
        end
    end

endmodule
