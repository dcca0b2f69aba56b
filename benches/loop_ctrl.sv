// Loop bench control script

`timescale 1ps/1ps

module loop_ctrl #(
    parameter int RATIO       = 28,
    parameter int RESIDUE     = 120,
    parameter int BAND        = 8,
    parameter int TRIM        = 128,
    parameter int ICP         = 24,
    parameter int MOVE_AFTER  = 80,
    parameter int MOVE_WORD   = 8,
    parameter int MOVE_CYCLES = 2
) (
    input  logic       ref_clk,
    input  logic       fb_clk,
    input  logic       bb,
    output logic [5:0] p_n,
    output logic [6:0] code_n,
    output logic       r0en_n,
    output logic [7:0] offset_n,
    output logic [7:0] trim_n,
    output logic [4:0] icp_n,
    output logic [3:0] band_n,
    output logic       hold_n,
    output logic       hold_mid_n,
    output logic       bb_sel_n,
    output logic       bias_en_n,
    output logic       lock,
    output logic       move_busy
);
    localparam int RESET_CYCLES = 1;
    localparam int WRITE_AT     = 3;

    // Read the plusargs
    int ratio, residue, band, trim, icp, move_after, move_word, move_cycles;

    initial begin
        if (!$value$plusargs("ratio=%d", ratio))             ratio       = RATIO;
        if (!$value$plusargs("residue=%d", residue))         residue     = RESIDUE;
        if (!$value$plusargs("band=%d", band))               band        = BAND;
        if (!$value$plusargs("trim=%d", trim))               trim        = TRIM;
        if (!$value$plusargs("icp=%d", icp))                 icp         = ICP;
        if (!$value$plusargs("move_after=%d", move_after))   move_after  = MOVE_AFTER;
        if (!$value$plusargs("move_word=%d", move_word))     move_word   = MOVE_WORD;
        if (!$value$plusargs("move_cycles=%d", move_cycles)) move_cycles = MOVE_CYCLES;
        $display("loop_ctrl: ratio %0d residue %0d band %0d trim %0d icp %0d, move W %0d K %0d %0d cycles after closure",
                 ratio, residue, band, trim, icp, move_word, move_cycles, move_after);
    end

    // Controller outputs
    logic [5:0] p;
    logic [6:0] code;
    logic       r0en;
    logic [7:0] offset;
    logic [7:0] trim_code;
    logic [4:0] icp_code;
    logic [3:0] band_code;
    logic       hold, hold_mid, bb_sel, bias_en;
    logic [7:0] reg_rdata;

    // Run the script on ref
    int         cycle = 0;
    logic       power_up = 1'b1;
    logic       reset_done = 1'b0;
    logic       rst_n;
    logic       move_go = 1'b0;
    logic       reg_we = 1'b0;
    logic [4:0] reg_addr = 5'h00;
    logic [7:0] reg_wdata = 8'h00;

    // Pull rst_n low at 1 ps so the asynchronous resets see an edge before any clock
    initial #1 power_up = 1'b0;

    assign rst_n = power_up || reset_done;

    int closed = 0;

    always @(posedge ref_clk) begin
        cycle      <= cycle + 1;
        reset_done <= cycle >= RESET_CYCLES - 1;
        reg_we     <= 1'b0;

        // Count reference edges from the one that closes the loop
        if (bias_en) closed <= closed + 1;
        move_go <= bias_en && closed == move_after;

        // Write RESIDUE and TEST first, so the synchronizers run while the rest is written
        // Band, trim and pump code follow the registers in test mode, and all are in
        // place edges before the bias comes on.
        case (cycle - WRITE_AT)
            0: begin reg_we <= 1'b1; reg_addr <= 5'h05; reg_wdata <= 8'(residue); end
            1: begin reg_we <= 1'b1; reg_addr <= 5'h06; reg_wdata <= 8'h01;       end
            2: begin reg_we <= 1'b1; reg_addr <= 5'h01; reg_wdata <= 8'(band);    end
            3: begin reg_we <= 1'b1; reg_addr <= 5'h03; reg_wdata <= 8'(icp);     end
            4: begin reg_we <= 1'b1; reg_addr <= 5'h02; reg_wdata <= 8'(trim);    end
            default: ;
        endcase
    end

    // Controller

    garvane_ctrl ctrl (
        .ref_clk, .fb_clk, .rst_n,
        .start(1'b0),
        .ratio(5'(ratio)),
        .move_word(7'(move_word)),
        .move_cycles(8'(move_cycles)),
        .move_go, .bb,
        .reg_addr, .reg_wdata, .reg_we, .reg_rdata,
        .p, .code, .r0en, .offset,
        .trim(trim_code), .icp(icp_code), .band(band_code),
        .hold, .hold_mid, .bb_sel, .bias_en, .lock, .move_busy
    );

    // Invert for the kit inverters on the analog side
    assign p_n        = ~p;
    assign code_n     = ~code;
    assign r0en_n     = ~r0en;
    assign offset_n   = ~offset;
    assign trim_n     = ~trim_code;
    assign icp_n      = ~icp_code;
    assign band_n     = ~band_code;
    assign hold_n     = ~hold;
    assign hold_mid_n = ~hold_mid;
    assign bb_sel_n   = ~bb_sel;
    assign bias_en_n  = ~bias_en;
endmodule
