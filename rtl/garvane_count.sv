// fb window counter

`timescale 1ps/1ps

module garvane_count (
    input  logic        ref_clk,
    input  logic        fb_clk,
    input  logic        ref_rst_n,
    input  logic        fb_rst_n,
    input  logic        restart,
    input  logic        long_window,
    output logic        window_end,
    output logic [13:0] count
);
    localparam logic [11:0] SHORT_WINDOW = 12'd256;
    localparam logic [11:0] LONG_WINDOW  = 12'd2048;

    // Count fb in Gray code
    logic [13:0] fb_binary, fb_next, fb_gray;

    assign fb_next = fb_binary + 14'd1;

    always_ff @(posedge fb_clk or negedge fb_rst_n)
        if (!fb_rst_n) begin
            fb_binary <= '0;
            fb_gray   <= '0;
        end else begin
            fb_binary <= fb_next;
            fb_gray   <= fb_next ^ (fb_next >> 1);
        end

    // Capture the count on the falling edge of ref
    // In lock fb rises within 1.5 ns of ref's rising edge, so the falling edge finds the count
    // settled. Out of lock it can catch one Gray bit changing; the half cycle to the rising edge
    // resolves it, and the edge that is missed is counted in the next window.
    logic [13:0] gray_fall, gray_ref, fb_count;

    always_ff @(negedge ref_clk or negedge ref_rst_n)
        if (!ref_rst_n) gray_fall <= '0;
        else            gray_fall <= fb_gray;

    always_ff @(posedge ref_clk or negedge ref_rst_n)
        if (!ref_rst_n) gray_ref <= '0;
        else            gray_ref <= gray_fall;

    always_comb
        for (int i = 0; i < 14; i++)
            fb_count[i] = ^(gray_ref >> i);

    // Time the windows
    // A restart marks a change of band or hold at this edge. The next window opens at the
    // capture half a cycle after it, which the count reads two edges later.
    logic [11:0] cycle;
    logic        settling;
    logic [13:0] first;

    assign window_end = cycle == (long_window ? LONG_WINDOW : SHORT_WINDOW);
    assign count      = fb_count - first;

    always_ff @(posedge ref_clk or negedge ref_rst_n)
        if (!ref_rst_n) begin
            cycle    <= '0;
            settling <= 1'b1;
            first    <= '0;
        end else if (restart) begin
            cycle    <= '0;
            settling <= 1'b1;
        end else if (cycle == '0 && settling) begin
            settling <= 1'b0;
        end else if (cycle == '0 || window_end) begin
            cycle <= 12'd1;
            first <= fb_count;
        end else begin
            cycle <= cycle + 12'd1;
        end
endmodule
