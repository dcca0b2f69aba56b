// Garvane loop control

`timescale 1ps/1ps

module garvane_sync (
    input  logic clk,
    input  logic rst_n,
    input  logic d,
    output logic q
);
    logic meta;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) {q, meta} <= 2'b00;
        else        {q, meta} <= {meta, d};
endmodule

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
    localparam logic [4:0] ADDR_STATUS  = 5'h00;
    localparam logic [4:0] ADDR_BAND    = 5'h01;
    localparam logic [4:0] ADDR_TRIM    = 5'h02;
    localparam logic [4:0] ADDR_ICP     = 5'h03;
    localparam logic [4:0] ADDR_RESIDUE = 5'h05;
    localparam logic [4:0] ADDR_TEST    = 5'h06;
    localparam logic [4:0] ADDR_GAIN    = 5'h07;
    localparam logic [4:0] ADDR_OFFSET  = 5'h08;
    localparam logic [4:0] ADDR_ICP20   = 5'h10;
    localparam logic [4:0] ADDR_ICP31   = 5'h1B;

    localparam logic [4:0] RATIO_MIN   = 5'd20;
    localparam logic [5:0] RATIO_RESET = 6'd28;
    localparam logic [7:0] ICP_NOMINAL = 8'd24;

    function automatic logic [7:0] reset_value(input logic [4:0] address);
        if (address == ADDR_BAND)
            return 8'd8;
        if (address == ADDR_TRIM)
            return 8'd128;
        if (address == ADDR_ICP || (address >= ADDR_ICP20 && address <= ADDR_ICP31))
            return ICP_NOMINAL;
        return 8'd0;
    endfunction

    function automatic logic writable(input logic [4:0] address);
        return !(address == ADDR_STATUS || address == ADDR_GAIN || address == ADDR_OFFSET);
    endfunction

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

    // Register file
    logic [7:0] registers [32];
    logic       test_mode;

    always_ff @(posedge ref_clk or negedge ref_rst_n)
        if (!ref_rst_n) begin
            for (int i = 0; i < 32; i++)
                registers[i] <= reset_value(5'(i));
        end else if (reg_we && writable(reg_addr)) begin
            registers[reg_addr] <= reg_wdata;
        end

    logic       cal_fail, band_fail;

    assign test_mode   = registers[ADDR_TEST][0];
    assign cal_fail    = 1'b0;
    assign band_fail   = 1'b0;

    always_comb
        case (reg_addr)
            ADDR_STATUS:  reg_rdata = {3'b000, move_busy, ratio_clamped, band_fail, cal_fail, lock};
            ADDR_RESIDUE: reg_rdata = {1'b0, code};
            ADDR_OFFSET:  reg_rdata = offset;
            default:      reg_rdata = registers[reg_addr];
        endcase

    // Analog settings
    assign band     = registers[ADDR_BAND][3:0];
    assign trim     = registers[ADDR_TRIM];
    assign icp      = registers[ADDR_ICP][4:0];
    assign offset   = 8'd0;
    assign bb_sel   = 1'b0;
    assign hold_mid = 1'b0;
    assign r0en     = 1'b1;

    // Start-up state
    // hold stays low until the start-up sequence drives it for the band search,
    // so that a preset control voltage survives reset.
    assign hold = 1'b0;

    // Accept a move
    logic       move_go_last;
    logic       move_request;
    logic       move_done;
    logic       move_done_ref;
    logic       move_accept;
    logic [6:0] move_word_held;
    logic [7:0] move_cycles_held;

    assign move_accept = move_go && !move_go_last && lock && !move_busy
                         && move_word != 7'd0 && move_cycles != 8'd0;

    garvane_sync done_sync (.clk(ref_clk), .rst_n(ref_rst_n), .d(move_done), .q(move_done_ref));

    always_ff @(posedge ref_clk or negedge ref_rst_n)
        if (!ref_rst_n) begin
            move_go_last     <= 1'b0;
            move_request     <= 1'b0;
            move_busy        <= 1'b0;
            move_word_held   <= 7'd0;
            move_cycles_held <= 8'd0;
        end else begin
            move_go_last <= move_go;
            move_busy    <= move_accept || (move_busy && move_done_ref != move_request);
            if (move_accept) begin
                move_request     <= !move_request;
                move_word_held   <= move_word;
                move_cycles_held <= move_cycles;
            end
        end

    // Cross into the fb domain
    // The held move and the residue preset are read in the fb domain without
    // synchronizers. Each is written at least one reference cycle before the
    // synchronized toggle or test bit that qualifies it, and stays put while in use.
    logic       move_request_fb, move_request_seen;
    logic       test_mode_fb, test_mode_seen;
    logic       move_start, preset_load;
    logic [6:0] residue_preset;

    garvane_sync request_sync (.clk(fb_clk), .rst_n(fb_rst_n), .d(move_request), .q(move_request_fb));
    garvane_sync test_sync    (.clk(fb_clk), .rst_n(fb_rst_n), .d(test_mode),    .q(test_mode_fb));

    assign move_start     = move_request_fb != move_request_seen;
    assign preset_load    = test_mode_fb && !test_mode_seen;
    assign residue_preset = registers[ADDR_RESIDUE][6:0];

    // Accumulate the move word
    logic [7:0] cycles_left;
    logic [6:0] residue;
    logic [6:0] residue_base;
    logic [6:0] word_now;
    logic [7:0] sum;

    assign word_now     = (move_start || cycles_left != 8'd0) ? move_word_held : 7'd0;
    assign residue_base = preset_load ? residue_preset : residue;
    assign sum          = {1'b0, residue_base} + {1'b0, word_now};

    always_ff @(posedge fb_clk or negedge fb_rst_n)
        if (!fb_rst_n) begin
            move_request_seen <= 1'b0;
            test_mode_seen    <= 1'b0;
            move_done         <= 1'b0;
            cycles_left       <= 8'd0;
            residue           <= 7'd0;
            p                 <= RATIO_RESET;
        end else begin
            move_request_seen <= move_request_fb;
            test_mode_seen    <= test_mode_fb;
            residue           <= sum[6:0];
            p                 <= {1'b0, ratio_used} + {5'd0, sum[7]};

            if (move_start)
                cycles_left <= move_cycles_held - 8'd1;
            else if (cycles_left != 8'd0)
                cycles_left <= cycles_left - 8'd1;

            if ((move_start && move_cycles_held == 8'd1) || (!move_start && cycles_left == 8'd1))
                move_done <= move_request_fb;
        end

    // Bias and lock in test mode
    // Outside test mode the bias stays off until the start-up sequence enables it.
    // In test mode it comes on only once the residue preset has reached the fb
    // domain, so the loop closes with every preset already in force.
    logic test_ready;

    garvane_sync ready_sync (.clk(ref_clk), .rst_n(ref_rst_n), .d(test_mode_seen), .q(test_ready));

    always_ff @(posedge ref_clk or negedge ref_rst_n)
        if (!ref_rst_n) begin
            bias_en <= 1'b0;
            lock    <= 1'b0;
        end else begin
            bias_en <= test_mode && test_ready;
            lock    <= test_mode && test_ready;
        end

    // Load the DAC code
    // The residue crosses from fb to the falling edge of ref without a
    // synchronizer. In lock fb leads ref by at most 1.5 ns, so the path has at
    // least 0.5 ns and is held by a maximum-delay constraint.
    always_ff @(negedge ref_clk or negedge ref_rst_n)
        if (!ref_rst_n) code <= 7'd0;
        else            code <= residue;
endmodule
