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
    // Read the plusargs
    // A value after = must be a number inside the simulator's model line, so the move file
    // is named here and switched on by a bare plusarg.
    localparam string MOVE_FILE = "move_at";

    int    ratio, residue, band, trim, icp, move_after, move_word, move_cycles;
    string move_file;
    logic  open_loop;

    initial begin
        if (!$value$plusargs("ratio=%d", ratio))             ratio       = RATIO;
        if (!$value$plusargs("residue=%d", residue))         residue     = RESIDUE;
        if (!$value$plusargs("band=%d", band))               band        = BAND;
        if (!$value$plusargs("trim=%d", trim))               trim        = TRIM;
        if (!$value$plusargs("icp=%d", icp))                 icp         = ICP;
        if (!$value$plusargs("move_after=%d", move_after))   move_after  = MOVE_AFTER;
        if (!$value$plusargs("move_word=%d", move_word))     move_word   = MOVE_WORD;
        if (!$value$plusargs("move_cycles=%d", move_cycles)) move_cycles = MOVE_CYCLES;
        move_file = $test$plusargs("move_file") ? MOVE_FILE : "";
        open_loop = $test$plusargs("open_loop");
        $display("loop_ctrl: ratio %0d residue %0d band %0d trim %0d icp %0d, move W %0d K %0d at reference edge %0d",
                 ratio, residue, band, trim, icp, move_word, move_cycles, move_after);
        if (move_file.len())
            $display("loop_ctrl: or at the reference edge that %s names", move_file);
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

    // Preset the controller before the analog run's first edge
    // The analog side starts from its operating point with every preset in force, so the
    // controller is reset and written on a clock of its own in the first 40 ps, long before
    // the reference's first edge, and only then follows ref and fb. Meanwhile the outputs
    // hold the presets. The co-simulation steps in whole picoseconds: it stops the run when
    // the analog solver steps back further than that.
    localparam int BOOT_HALF = 1;

    logic       booting = 1'b1;
    logic       boot_clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       reg_we = 1'b0;
    logic [4:0] reg_addr = 5'h00;
    logic [7:0] reg_wdata = 8'h00;

    task automatic boot_cycle();
        #BOOT_HALF boot_clk = 1'b1;
        #BOOT_HALF boot_clk = 1'b0;
    endtask

    task automatic boot_write(input logic [4:0] address, input int value);
        reg_we    = 1'b1;
        reg_addr  = address;
        reg_wdata = 8'(value);
        boot_cycle();
        reg_we    = 1'b0;
    endtask

    initial begin
        // Pull rst_n low so that the asynchronous resets see an edge
        #BOOT_HALF rst_n = 1'b0;
        #BOOT_HALF rst_n = 1'b1;
        repeat (3) boot_cycle();

        // Write RESIDUE and TEST first, then the settings that test mode presets
        // An open loop keeps test mode off, so the bias, pump and DAC stay off.
        boot_write(5'h05, residue);
        if (!open_loop) boot_write(5'h06, 1);
        boot_write(5'h01, band);
        boot_write(5'h03, icp);
        boot_write(5'h02, trim);

        // Carry the test bit to fb, load the residue and bring the bias on
        repeat (8) boot_cycle();
        if (!open_loop && (bias_en !== 1'b1 || code !== 7'(residue) || p !== 6'(ratio) || band_code !== 4'(band)
                           || icp_code !== 5'(icp) || trim_code !== 8'(trim) || hold !== 1'b0))
            $display("Error: loop_ctrl presets not in force after the boot: bias_en %b code %0d p %0d",
                     bias_en, code, p);
        booting = 1'b0;
        $display("loop_ctrl: presets in force at %0t", $realtime);
    end

    // Start the move at a set reference edge, or at the edge a file names
    // The lock run writes the file once the phase has settled, while the simulator waits.
    int   edge_count = 0;
    logic move_go = 1'b0;

    always @(posedge ref_clk) begin
        int fd, wanted;

        edge_count <= edge_count + 1;
        wanted = move_after;
        if (move_file.len()) begin
            fd = $fopen(move_file, "r");
            if (fd) begin
                if ($fscanf(fd, "%d", wanted) != 1)
                    wanted = move_after;
                $fclose(fd);
            end
        end
        move_go <= !booting && edge_count == wanted;
        if (!booting && edge_count == wanted)
            $display("loop_ctrl: move_go after reference edge %0d at %0t", edge_count, $realtime);
    end

    // Controller

    garvane_ctrl ctrl (
        .ref_clk(booting ? boot_clk : ref_clk),
        .fb_clk(booting ? boot_clk : fb_clk),
        .rst_n,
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

    // Invert for the kit inverters on the analog side, with the presets during the boot
    assign p_n        = booting ? ~6'(ratio)        : ~p;
    assign code_n     = booting ? ~(open_loop ? 7'd0 : 7'(residue)) : ~code;
    assign r0en_n     = booting ? 1'b0              : ~r0en;
    assign offset_n   = booting ? 8'hFF             : ~offset;
    assign trim_n     = booting ? ~8'(trim)         : ~trim_code;
    assign icp_n      = booting ? ~5'(icp)          : ~icp_code;
    assign band_n     = booting ? ~4'(band)         : ~band_code;
    assign hold_n     = booting ? 1'b1              : ~hold;
    assign hold_mid_n = booting ? 1'b1              : ~hold_mid;
    assign bb_sel_n   = booting ? 1'b1              : ~bb_sel;
    assign bias_en_n  = booting ? open_loop         : ~bias_en;
endmodule
