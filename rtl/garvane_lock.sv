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

    logic [1:0] agreeing;

    // Four windows of 256 declare lock, and any other count loses it
    // The count is captured on ref's falling edge, half a cycle from fb in lock, so a carry's
    // VCO period never moves an fb edge into the next window and needs no allowance here.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            locked   <= 1'b0;
            agreeing <= '0;
        end else if (!enable) begin
            locked   <= 1'b0;
            agreeing <= '0;
        end else if (window_end) begin
            if (locked) begin
                if (count != WINDOW) locked <= 1'b0;
                agreeing <= '0;
            end else if (count == WINDOW) begin
                agreeing <= agreeing + 2'd1;
                if (agreeing == 2'd3) locked <= 1'b1;
            end else begin
                agreeing <= '0;
            end
        end
endmodule
