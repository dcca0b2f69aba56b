// Logic bench top

// The bench places model edges to the femtosecond, finer than the logic's own precision.
`timescale 1ps/1fs

module garvane_bench (
    input  logic        ref_clk,
    input  logic        fb_clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [4:0]  ratio,
    input  logic [6:0]  move_word,
    input  logic [7:0]  move_cycles,
    input  logic        move_go,
    input  logic        bb,
    input  logic [4:0]  reg_addr,
    input  logic [7:0]  reg_wdata,
    input  logic        reg_we,
    output logic [7:0]  reg_rdata,
    output logic [52:0] observed
);
    logic [5:0] p;
    logic [6:0] code;
    logic       r0en;
    logic [7:0] offset;
    logic [7:0] trim;
    logic [4:0] icp;
    logic [3:0] band;
    logic       hold, hold_mid, bb_sel, bias_en, lock, move_busy;

    garvane_ctrl ctrl (.*);

    // Pack the outputs for one read a cycle
    assign observed = {reg_rdata, r0en, hold, hold_mid, bb_sel, bias_en, lock, move_busy, band, icp, p, code, trim, offset};
endmodule
