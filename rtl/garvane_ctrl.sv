// Garvane loop control

`timescale 1ps/1ps

module garvane_ctrl (
    input  logic       ref_clk,
    input  logic       fb_clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic [4:0] ratio,
    input  logic [6:0] move_word,
    input  logic [7:0] move_cycles,
    input  logic       move_go,
    input  logic       bb,
    input  logic [4:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_we,
    output logic [7:0] reg_rdata,
    output logic [5:0] p,
    output logic [6:0] code,
    output logic       r0en,
    output logic [7:0] offset,
    output logic [7:0] trim,
    output logic [4:0] icp,
    output logic [3:0] band,
    output logic       hold,
    output logic       hold_mid,
    output logic       bb_sel,
    output logic       bias_en,
    output logic       lock,
    output logic       move_busy
);
    localparam logic [4:0] RATIO_MIN     = 5'd20;
    localparam logic [6:0] STATE_B_CODE  = 7'd120;
    localparam logic [7:0] TRIM_NOMINAL  = 8'd128;

    // Reset synchronizers
    logic ref_rst_n, fb_rst_n;

    garvane_sync ref_reset_sync (.clk(ref_clk), .rst_n(rst_n), .d(1'b1), .q(ref_rst_n));
    garvane_sync fb_reset_sync  (.clk(fb_clk),  .rst_n(rst_n), .d(1'b1), .q(fb_rst_n));

    // Clamp the ratio
    logic       ratio_low;
    logic [4:0] ratio_used;
    logic       ratio_clamped;

    assign ratio_low  = ratio < RATIO_MIN;
    assign ratio_used = ratio_low ? RATIO_MIN : ratio;

    garvane_sync ratio_flag_sync (.clk(ref_clk), .rst_n(ref_rst_n), .d(ratio_low), .q(ratio_clamped));

    // Start on start's rising edge or on a restart written to CONTROL
    logic start_ref, start_last, restart_write, restart;

    garvane_sync start_sync (.clk(ref_clk), .rst_n(ref_rst_n), .d(start), .q(start_ref));

    always_ff @(posedge ref_clk or negedge ref_rst_n)
        if (!ref_rst_n) start_last <= 1'b0;
        else            start_last <= start_ref;

    assign restart = (start_ref && !start_last) || restart_write;

    // Register file
    logic [3:0]  state;
    logic [7:0]  status;
    logic [7:0]  trim_register;
    logic [2:0]  overrides;
    logic [7:0]  pairs;
    logic        test_mode;
    logic [6:0]  residue, residue_preset;
    logic [7:0]  wait_units, threshold;
    logic [15:0] nominal_gain;
    logic [4:0]  nominal_code;
    logic        band_write, icp_write, gain_write, trim_write;
    logic [3:0]  band_value;
    logic [4:0]  icp_value;
    logic [11:0] gain_value;
    logic [7:0]  trim_result, offset_result;
    logic        cal_fail, trim_cal_fail, band_fail, lock_fail;

    assign cal_fail = trim_cal_fail || band_fail || lock_fail;
    assign status   = {3'b000, move_busy, ratio_clamped, band_fail, cal_fail, lock};

    garvane_regs register_file (
        .clk(ref_clk), .rst_n(ref_rst_n),
        .address(reg_addr), .write_data(reg_wdata), .write(reg_we), .read_data(reg_rdata),
        .status, .residue(code), .state, .ratio(ratio_used),
        .band_write, .band_value, .icp_write, .icp_value, .gain_write, .gain_value,
        .trim_write, .trim_value(trim_result), .offset_value(offset_result),
        .band, .trim(trim_register), .icp, .overrides, .pairs,
        .restart(restart_write), .test_mode, .residue_preset,
        .wait_units, .threshold, .nominal_gain, .nominal_code
    );

    // Start-up sequencer
    logic        window_restart, long_window, window_end, detect, locked;
    logic [13:0] count;
    logic        trim_enable, trim_go, trimming, trim_done;
    logic        clear_residue, sequence_bias, sequence_lock;

    garvane_startup startup (
        .clk(ref_clk), .rst_n(ref_rst_n),
        .restart, .test_mode, .overrides, .wait_units, .threshold, .nominal_gain, .nominal_code,
        .band, .window_end, .count, .locked, .move_busy, .trim_done,
        .state, .bias_en(sequence_bias), .hold, .hold_mid,
        .window_restart, .long_window, .detect, .trim_enable, .trim_go, .trimming, .clear_residue,
        .band_write, .band_value, .icp_write, .icp_value, .gain_write, .gain_value, .trim_write,
        .band_fail, .lock_fail, .sequence_lock
    );

    garvane_count counter (
        .ref_clk, .fb_clk, .ref_rst_n, .fb_rst_n,
        .restart(window_restart), .long_window, .window_end, .count
    );

    garvane_lock detector (
        .clk(ref_clk), .rst_n(ref_rst_n),
        .enable(detect), .window_end, .count, .locked
    );

    // Two-state trim
    // The trim is held in reset until the band search starts, so every restart clears it.
    logic       bb_sample;
    logic       trim_active, trim_state_b;
    logic [7:0] trim_code, trim_offset;

    garvane_trim trimmer (
        .clk(ref_clk), .rst_n(trim_enable),
        .start(trim_go), .bb(bb_sample),
        .trim_start(trim_register), .pairs,
        .active(trim_active), .state_b(trim_state_b),
        .trim(trim_code), .offset(trim_offset),
        .done(trim_done), .cal_fail(trim_cal_fail),
        .trim_result, .offset_result
    );

    // Accumulator and moves
    logic test_loaded;

    garvane_move mover (
        .ref_clk, .fb_clk, .ref_rst_n, .fb_rst_n,
        .lock, .move_go, .move_word, .move_cycles, .ratio(ratio_used),
        .test_mode, .residue_preset, .clear(clear_residue),
        .move_busy, .test_loaded, .p, .residue
    );

    // Bias and lock
    // In test mode the bias comes on only once the residue preset has reached the fb
    // domain, so the loop closes with every preset already in force.
    logic test_ready;

    garvane_sync ready_sync (.clk(ref_clk), .rst_n(ref_rst_n), .d(test_loaded), .q(test_ready));

    always_ff @(posedge ref_clk or negedge ref_rst_n)
        if (!ref_rst_n) begin
            bias_en <= 1'b0;
            lock    <= 1'b0;
        end else begin
            bias_en <= test_mode ? test_ready : sequence_bias;
            lock    <= test_mode ? test_ready : sequence_lock;
        end

    // Load the DAC, trim and sampler settings on the falling edge of ref
    // The residue crosses from fb to the falling edge of ref without a
    // synchronizer. In lock fb leads ref by at most 1.5 ns, so the path has at
    // least 0.5 ns and is held by a maximum-delay constraint. bb is taken here
    // too, half a cycle after the sampler's edge. The trim's own code stays in
    // use after its pairs, while it takes the mean, until TRIM holds its result.
    always_ff @(negedge ref_clk or negedge ref_rst_n)
        if (!ref_rst_n) begin
            code      <= 7'd0;
            r0en      <= 1'b1;
            offset    <= 8'd0;
            trim      <= TRIM_NOMINAL;
            bb_sel    <= 1'b0;
            bb_sample <= 1'b0;
        end else begin
            code      <= trim_active ? (trim_state_b ? STATE_B_CODE : 7'd0) : residue;
            r0en      <= !trim_active || trim_state_b;
            offset    <= trim_active ? trim_offset : 8'd0;
            trim      <= trimming ? trim_code : trim_register;
            bb_sel    <= trim_active && trim_state_b;
            bb_sample <= bb;
        end
endmodule
