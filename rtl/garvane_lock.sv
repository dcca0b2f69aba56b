// Lock detector

`timescale 1ps/1ps

module garvane_lock (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic        window_end,
    input  logic [13:0] count,
    output logic        locked
);
    localparam logic [13:0] WINDOW = 14'd256;

    // Miss of the window, held to -2 to 2
    logic signed [14:0] miss_wide;
    logic signed [2:0]  miss, previous;
    logic signed [3:0]  pair;
    logic [1:0]         agreeing;
    logic               lost;

    assign miss_wide = $signed({1'b0, count}) - $signed({1'b0, WINDOW});
    assign miss      = miss_wide < -15'sd2 ? -3'sd2 : miss_wide > 15'sd2 ? 3'sd2 : miss_wide[2:0];
    assign pair      = {miss[2], miss} + {previous[2], previous};
    assign lost      = miss <= -3'sd2 || miss >= 3'sd2 || pair <= -4'sd2 || pair >= 4'sd2;

    // Four windows of 256 declare lock; a large miss, or two that add up, lose it
    // A carry moves one fb edge into the next window, so 255 then 257 keeps lock.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            locked   <= 1'b0;
            agreeing <= '0;
            previous <= '0;
        end else if (!enable) begin
            locked   <= 1'b0;
            agreeing <= '0;
            previous <= '0;
        end else if (window_end) begin
            previous <= miss;
            if (locked) begin
                if (lost) locked <= 1'b0;
                agreeing <= '0;
            end else if (count == WINDOW) begin
                agreeing <= agreeing + 2'd1;
                if (agreeing == 2'd3) locked <= 1'b1;
            end else begin
                agreeing <= '0;
            end
        end
endmodule
