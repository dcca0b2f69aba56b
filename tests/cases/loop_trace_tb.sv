// Loop bench script trace

`timescale 1ps/1ps

module loop_trace_tb;
    localparam int REF_PERIOD = 4000;
    localparam int FB_LEAD    = 150;

    logic       ref_clk = 1'b0;
    logic       fb_clk = 1'b0;
    logic       bb = 1'b0;
    logic [5:0] p_n;
    logic [6:0] code_n;
    logic       r0en_n;
    logic [7:0] offset_n, trim_n;
    logic [4:0] icp_n;
    logic [3:0] band_n;
    logic       hold_n, hold_mid_n, bb_sel_n, bias_en_n, lock, move_busy;

    loop_ctrl bench (
        .ref_clk, .fb_clk, .bb,
        .p_n, .code_n, .r0en_n, .offset_n, .trim_n, .icp_n, .band_n,
        .hold_n, .hold_mid_n, .bb_sel_n, .bias_en_n, .lock, .move_busy
    );

    wire [44:0] outputs = {p_n, code_n, r0en_n, offset_n, trim_n, icp_n, band_n,
                           hold_n, hold_mid_n, bb_sel_n, bias_en_n, lock, move_busy};

    // Print every change of the outputs with its time
    always @(outputs) $display("%0t %b", $time, outputs);

    // Clocks as in lock, and a sampler that flips at random
    initial begin
        #1000;
        forever begin
            #(REF_PERIOD / 2) ref_clk = 1'b1;
            #(REF_PERIOD / 2) ref_clk = 1'b0;
        end
    end

    always @(ref_clk) fb_clk <= #(REF_PERIOD - FB_LEAD) ref_clk;
    always @(posedge ref_clk) bb <= #30 1'($urandom);

    initial #(200 * REF_PERIOD) $finish;
endmodule
