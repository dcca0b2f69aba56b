// Accumulator and move sequencer

`timescale 1ps/1ps

module garvane_move (
    input  logic       ref_clk,
    input  logic       fb_clk,
    input  logic       ref_rst_n,
    input  logic       fb_rst_n,
    input  logic       lock,
    input  logic       move_go,
    input  logic [6:0] move_word,
    input  logic [7:0] move_cycles,
    input  logic [4:0] ratio,
    input  logic       test_mode,
    input  logic [6:0] residue_preset,
    input  logic       clear,
    output logic       move_busy,
    output logic       test_loaded,
    output logic [5:0] p,
    output logic [6:0] residue
);
    localparam logic [5:0] RATIO_RESET = 6'd28;

    // Accept a move
    logic       move_go_last;
    logic       move_request;
    logic       move_done;
    logic       move_done_ref;
    logic       move_accept;
    logic       clear_request;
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
            clear_request    <= 1'b0;
        end else begin
            move_go_last <= move_go;
            move_busy    <= move_accept || (move_busy && move_done_ref != move_request);
            if (move_accept) begin
                move_request     <= !move_request;
                move_word_held   <= move_word;
                move_cycles_held <= move_cycles;
            end
            if (clear)
                clear_request <= !clear_request;
        end

    // Cross into the fb domain
    // The held move and the residue preset are read in the fb domain without
    // synchronizers. Each is written at least one reference cycle before the
    // synchronized toggle or test bit that qualifies it, and stays put while in use.
    logic move_request_fb, move_request_seen;
    logic clear_request_fb, clear_request_seen;
    logic test_mode_fb;
    logic move_start, preset_load, clear_load;

    garvane_sync request_sync (.clk(fb_clk), .rst_n(fb_rst_n), .d(move_request),  .q(move_request_fb));
    garvane_sync clear_sync   (.clk(fb_clk), .rst_n(fb_rst_n), .d(clear_request), .q(clear_request_fb));
    garvane_sync test_sync    (.clk(fb_clk), .rst_n(fb_rst_n), .d(test_mode),     .q(test_mode_fb));

    assign move_start  = move_request_fb != move_request_seen;
    assign preset_load = test_mode_fb && !test_loaded;
    assign clear_load  = clear_request_fb != clear_request_seen;

    // Accumulate the move word
    logic [7:0] cycles_left;
    logic [6:0] residue_base;
    logic [6:0] word_now;
    logic [7:0] sum;

    assign word_now     = (move_start || cycles_left != 8'd0) ? move_word_held : 7'd0;
    assign residue_base = preset_load ? residue_preset : clear_load ? 7'd0 : residue;
    assign sum          = {1'b0, residue_base} + {1'b0, word_now};

    always_ff @(posedge fb_clk or negedge fb_rst_n)
        if (!fb_rst_n) begin
            move_request_seen  <= 1'b0;
            clear_request_seen <= 1'b0;
            test_loaded        <= 1'b0;
            move_done          <= 1'b0;
            cycles_left        <= 8'd0;
            residue            <= 7'd0;
            p                  <= RATIO_RESET;
        end else begin
            move_request_seen  <= move_request_fb;
            clear_request_seen <= clear_request_fb;
            test_loaded        <= test_mode_fb;
            residue            <= sum[6:0];
            p                  <= {1'b0, ratio} + {5'd0, sum[7]};

            if (move_start)
                cycles_left <= move_cycles_held - 8'd1;
            else if (cycles_left != 8'd0)
                cycles_left <= cycles_left - 8'd1;

            if ((move_start && move_cycles_held == 8'd1) || (!move_start && cycles_left == 8'd1))
                move_done <= move_request_fb;
        end
endmodule
