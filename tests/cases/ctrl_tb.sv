// Control logic testbench

`timescale 1ps/1ps

module ctrl_tb;
    localparam int REF_PERIOD = 4000;
    localparam int WINDOW     = 143;

    localparam logic [4:0] ADDR_STATUS  = 5'h00;
    localparam logic [4:0] ADDR_BAND    = 5'h01;
    localparam logic [4:0] ADDR_TRIM    = 5'h02;
    localparam logic [4:0] ADDR_ICP     = 5'h03;
    localparam logic [4:0] ADDR_CONTROL = 5'h04;
    localparam logic [4:0] ADDR_RESIDUE = 5'h05;
    localparam logic [4:0] ADDR_TEST    = 5'h06;
    localparam logic [4:0] ADDR_GAIN    = 5'h07;
    localparam logic [4:0] ADDR_OFFSET  = 5'h08;
    localparam logic [4:0] ADDR_GAIN_HIGH = 5'h0B;
    localparam logic [4:0] ADDR_STATE   = 5'h0E;
    localparam logic [4:0] ADDR_ICP20   = 5'h10;

    // Stimulus
    logic       ref_clk = 1'b0;
    logic       fb_clk = 1'b0;
    logic       rst_n = 1'b1;
    logic [4:0] ratio = 5'd28;
    logic [6:0] move_word = 7'd0;
    logic [7:0] move_cycles = 8'd0;
    logic       move_go = 1'b0;
    logic       reg_we = 1'b0;
    logic [4:0] reg_addr = 5'h00;
    logic [7:0] reg_wdata = 8'h00;

    logic [7:0] reg_rdata;
    logic [5:0] p;
    logic [6:0] code;
    logic       r0en;
    logic [7:0] offset;
    logic [7:0] trim;
    logic [4:0] icp;
    logic [3:0] band;
    logic       hold, hold_mid, bb_sel, bias_en, lock, move_busy;

    garvane_ctrl dut (
        .ref_clk, .fb_clk, .rst_n,
        .start(1'b0),
        .ratio, .move_word, .move_cycles, .move_go,
        .bb(1'b0),
        .reg_addr, .reg_wdata, .reg_we, .reg_rdata,
        .p, .code, .r0en, .offset, .trim, .icp, .band,
        .hold, .hold_mid, .bb_sel, .bias_en, .lock, .move_busy
    );

    wire [52:0] outputs = {reg_rdata, p, code, r0en, offset, trim, icp, band,
                           hold, hold_mid, bb_sel, bias_en, lock, move_busy};

    // Clocks
    // fb is ref delayed by one period less the lead, as in lock.
    bit ref_on = 1'b0;
    bit fb_on = 1'b0;
    int fb_lead = 150;

    always #(REF_PERIOD / 2) if (ref_on) ref_clk = !ref_clk;
    always @(ref_clk) fb_clk <= #(REF_PERIOD - fb_lead) ref_clk && fb_on;

    // Count results
    int passed = 0;
    int failed = 0;

    task automatic check(input bit condition, input string what);
        if (condition) begin
            passed++;
        end else begin
            failed++;
            $display("ctrl_tb: FAIL at %0t ps: %s", $time, what);
        end
    endtask

    // Watch the outputs
    bit   watching = 1'b0;
    int   unknown_outputs = 0;
    int   code_off_edge = 0;
    int   code_in_window = 0;
    int   code_not_residue = 0;
    int   p_off_edge = 0;
    time  last_ref_fall = 0;
    time  last_fb_rise = 0;

    always @(negedge ref_clk) last_ref_fall = $time;

    always @(posedge ref_clk or negedge ref_clk)
        if (watching && $isunknown(outputs)) unknown_outputs++;

    always @(code)
        if (watching && $time != last_ref_fall) code_off_edge++;

    always @(p)
        if (watching && $time != last_fb_rise) p_off_edge++;

    // Check the window rule
    // At fb edge k+1 the code must be r[k], the residue written at edge k.
    always @(posedge fb_clk) begin
        logic [6:0] code_at_edge;
        last_fb_rise = $time;
        code_at_edge = code;
        if (watching && code !== dut.residue) code_not_residue++;
        #(WINDOW);
        if (watching && code !== code_at_edge) code_in_window++;
    end

    // Track the phase law
    // Each fb edge adds w = 128*c[k] + r[k] - r[k-1], read from p and code.
    bit tracking = 1'b0;
    int ratio_used = 28;
    int residue_last;
    int word_expected;
    int edges, adds, carries, wrong_words, bad_ratios, first_add, last_add;
    time go_time, first_add_time, previous_edge;

    always @(posedge fb_clk)
        if (tracking) begin
            int carry, word;
            carry = int'(p) - ratio_used;
            word = 128 * carry + int'(code) - residue_last;
            edges++;
            if (carry < 0 || carry > 1) bad_ratios++;
            if (word != 0) begin
                adds++;
                if (word != word_expected) wrong_words++;
                if (first_add < 0) begin
                    first_add = edges;
                    first_add_time = previous_edge;
                end
                last_add = edges;
            end
            carries += carry;
            residue_last = code;
            previous_edge = $time;
        end

    // Change the fb lead with fb stopped, to avoid a short fb pulse
    task automatic set_lead(input int lead);
        @(negedge ref_clk) fb_on = 1'b0;
        ref_cycles(2);
        fb_lead = lead;
        @(negedge ref_clk) fb_on = 1'b1;
        ref_cycles(2);
    endtask

    // Register access
    task automatic ref_cycles(input int count);
        repeat (count) @(posedge ref_clk);
    endtask

    task automatic write_register(input logic [4:0] address, input logic [7:0] data);
        @(posedge ref_clk);
        reg_addr <= address;
        reg_wdata <= data;
        reg_we <= 1'b1;
        @(posedge ref_clk);
        reg_we <= 1'b0;
    endtask

    task automatic read_register(input logic [4:0] address, output logic [7:0] data);
        @(posedge ref_clk);
        reg_addr <= address;
        @(posedge ref_clk);
        #1 data = reg_rdata;
    endtask

    task automatic fire_move(input int word, input int cycles);
        @(posedge ref_clk);
        move_word <= 7'(word);
        move_cycles <= 8'(cycles);
        move_go <= 1'b1;
        @(posedge ref_clk);
        move_go <= 1'b0;
    endtask

    // Run one move against the law
    task automatic check_move(input int word, input int cycles, input string name);
        int start_residue, total, busy_seen;
        bit accepted;
        ref_cycles(4);
        start_residue = code;
        residue_last = code;
        word_expected = word;
        {edges, adds, carries, wrong_words, bad_ratios} = '0;
        first_add = -1;
        last_add = -1;
        previous_edge = $time;
        accepted = lock && word != 0 && cycles != 0;
        tracking = 1'b1;
        fire_move(word, cycles);
        go_time = $time;
        busy_seen = 0;
        repeat (4) begin
            @(posedge ref_clk);
            if (move_busy) busy_seen = 1;
        end
        while (move_busy) @(posedge ref_clk);
        ref_cycles(6);
        tracking = 1'b0;

        total = start_residue + word * cycles;
        if (!accepted) begin
            check(!busy_seen, {name, ": no busy flag"});
            check(adds == 0, {name, ": no word added"});
            check(carries == 0, {name, ": no carry"});
            check(code == start_residue, {name, ": residue unchanged"});
        end else begin
            check(busy_seen == 1, {name, ": busy flag raised"});
            check(adds == cycles, $sformatf("%s: %0d adds for K = %0d", name, adds, cycles));
            check(wrong_words == 0, $sformatf("%s: %0d adds other than W = %0d", name, wrong_words, word));
            check(last_add - first_add + 1 == adds, {name, ": adds on consecutive fb edges"});
            check(carries == total / 128, $sformatf("%s: %0d carries, law gives %0d", name, carries, total / 128));
            check(code == total % 128, $sformatf("%s: residue %0d, law gives %0d", name, code, total % 128));
            check(128 * carries + int'(code) - start_residue == word * cycles,
                  {name, ": advance of K*W/128 cycles"});
            check(bad_ratios == 0, {name, ": p within N and N + 1"});
            $display("ctrl_tb: %s from residue %0d: %0d carries, residue %0d, first add at fb edge %0.2f ref cycles after move_go is sampled",
                     name, start_residue, carries, code, real'(first_add_time - go_time) / REF_PERIOD);
        end
    endtask

    // Summarise the watchers
    task automatic check_watchers(input string name);
        check(unknown_outputs == 0, $sformatf("%s: %0d samples with unknown outputs", name, unknown_outputs));
        check(code_off_edge == 0, $sformatf("%s: code changed %0d times off the ref falling edge", name, code_off_edge));
        check(code_in_window == 0, $sformatf("%s: code changed inside %0d windows", name, code_in_window));
        check(code_not_residue == 0, $sformatf("%s: %0d windows without r[k]", name, code_not_residue));
        check(p_off_edge == 0, $sformatf("%s: p changed %0d times off the fb rising edge", name, p_off_edge));
        {unknown_outputs, code_off_edge, code_in_window, code_not_residue, p_off_edge} = '0;
    endtask

    // Loop bench script on the same clocks
    logic [5:0] bench_p_n;
    logic [6:0] bench_code_n;
    logic       bench_r0en_n;
    logic [7:0] bench_offset_n;
    logic [7:0] bench_trim_n;
    logic [4:0] bench_icp_n;
    logic [3:0] bench_band_n;
    logic       bench_hold_n, bench_hold_mid_n, bench_bb_sel_n, bench_bias_en_n, bench_lock, bench_move_busy;
    int         bench_carries = 0;

    loop_ctrl bench (
        .ref_clk, .fb_clk, .bb(1'b0),
        .p_n(bench_p_n), .code_n(bench_code_n), .r0en_n(bench_r0en_n), .offset_n(bench_offset_n),
        .trim_n(bench_trim_n), .icp_n(bench_icp_n), .band_n(bench_band_n),
        .hold_n(bench_hold_n), .hold_mid_n(bench_hold_mid_n), .bb_sel_n(bench_bb_sel_n),
        .bias_en_n(bench_bias_en_n), .lock(bench_lock), .move_busy(bench_move_busy)
    );

    always @(posedge fb_clk)
        if (~bench_p_n == 6'd29) bench_carries++;

    initial begin
        wait (bench.edge_count == 80);
        check(bench_lock && bench_code_n == ~7'd120 && bench_p_n == ~6'd28,
              "loop script: test mode at residue 120 and p = 28 before the move");
        check(bench_band_n == ~4'd8 && bench_trim_n == ~8'd128 && bench_icp_n == ~5'd24,
              "loop script: band, trim and icp presets, inverted");
        check(bench_hold_n && bench_hold_mid_n && !bench_bias_en_n && bench_r0en_n == 1'b0
              && bench_bb_sel_n && bench_offset_n == 8'hFF,
              "loop script: hold, hold_mid, bias_en, r0en, bb_sel and offset, inverted");
        wait (bench.edge_count == 110);
        check(bench_carries == 1 && bench_code_n == ~7'd8 && bench_p_n == ~6'd28 && !bench_move_busy,
              $sformatf("loop script: move W 8 K 2 made %0d carries and left residue %0d", bench_carries, ~bench_code_n));
    end

    logic [7:0] value;
    int         ratio_settings[6] = '{5, 19, 20, 31, 0, 28};
    int         leads[2] = '{150, 1500};

    initial begin
        // Reset with no clocks
        $display("ctrl_tb: reset");
        #10 rst_n = 1'b0;
        #100;
        check(!$isunknown(outputs), "outputs known in reset before any clock");
        check(p == 6'd28 && code == 7'd0 && bias_en == 1'b0 && hold == 1'b0 && lock == 1'b0,
              "reset values of p, code, bias_en, hold and lock");

        // Release reset
        ref_on = 1'b1;
        fb_on = 1'b1;
        ref_cycles(3);
        check(!$isunknown(outputs), "outputs known in reset with clocks running");
        rst_n = 1'b0;
        @(negedge ref_clk) rst_n = 1'b1;
        watching = 1'b1;
        ref_cycles(8);
        check(!$isunknown(outputs), "outputs known after reset");
        check(band == 4'd8 && trim == 8'd128 && icp == 5'd24, "band 8, trim 128 and icp 24 after reset");
        check(offset == 8'd0 && bb_sel == 1'b0 && r0en == 1'b1 && hold_mid == 1'b0, "offset, bb_sel, r0en and hold_mid");
        check(bias_en == 1'b0 && hold == 1'b0 && lock == 1'b0 && move_busy == 1'b0, "bias off and vctrl free until the start-up sequence, no lock");
        check(p == 6'd28, "p is the ratio after reset");
        for (int address = 0; address < 12; address++) begin
            read_register(ADDR_ICP20 + 5'(address), value);
            check(value == 8'd24, $sformatf("ICP%0d resets to 24", 20 + address));
        end
        read_register(ADDR_STATUS, value);
        check(value == 8'h00, "STATUS clear after reset");
        read_register(ADDR_CONTROL, value);
        check(value == 8'h80, "CONTROL resets to 128 pairs and no overrides");
        read_register(5'h09, value);
        check(value == 8'd240, "THRESHOLD resets to 240");
        read_register(5'h0A, value);
        check(value == 8'd64, "WAIT resets to 64");
        read_register(5'h0C, value);
        check(value == 8'h89, "NOMINAL resets to 0x89");
        read_register(5'h0D, value);
        check(value == 8'h2C, "NOMINAL_HIGH resets to 0x2C");
        check_watchers("reset");

        // Register file
        $display("ctrl_tb: register file");
        write_register(ADDR_BAND, 8'd3);
        write_register(ADDR_TRIM, 8'd97);
        write_register(ADDR_ICP, 8'd21);
        write_register(ADDR_CONTROL, 8'h57);
        write_register(5'h1E, 8'hC3);
        write_register(5'h0F, 8'h3C);
        write_register(ADDR_ICP20 + 5'd7, 8'd12);
        write_register(ADDR_STATUS, 8'hFF);
        write_register(ADDR_GAIN, 8'hFF);
        write_register(ADDR_OFFSET, 8'hFF);
        write_register(ADDR_GAIN_HIGH, 8'hFF);
        write_register(ADDR_STATE, 8'hFF);
        ref_cycles(1);
        check(band == 4'd3 && trim == 8'd97 && icp == 5'd21, "band, trim and icp follow their registers");
        read_register(ADDR_TRIM, value);
        check(value == 8'd97, "TRIM reads back");
        read_register(ADDR_CONTROL, value);
        check(value == 8'h57, "CONTROL reads back");
        read_register(5'h1E, value);
        check(value == 8'hC3, "spare register 0x1E reads back");
        read_register(5'h0F, value);
        check(value == 8'h3C, "spare register 0x0F reads back");
        read_register(ADDR_ICP20 + 5'd7, value);
        check(value == 8'd12, "ICP27 reads back");
        read_register(ADDR_STATUS, value);
        check(value == 8'h00, "STATUS is read only");
        read_register(ADDR_GAIN, value);
        check(value == 8'h00, "GAIN is read only");
        read_register(ADDR_OFFSET, value);
        check(value == 8'h00, "OFFSET is read only");
        read_register(ADDR_GAIN_HIGH, value);
        check(value == 8'h00, "GAIN_HIGH is read only");
        read_register(ADDR_STATE, value);
        check(value == 8'h00, "STATE is read only and idle");
        check(bias_en == 1'b0 && hold == 1'b0, "writing CONTROL without restart leaves the sequencer idle");
        write_register(ADDR_CONTROL, 8'h80);
        check_watchers("register file");

        // Ratio clamp
        $display("ctrl_tb: ratio clamp");
        foreach (ratio_settings[i]) begin
            logic [4:0] setting;
            setting = 5'(ratio_settings[i]);
            ratio = setting;
            ref_cycles(5);
            read_register(ADDR_STATUS, value);
            check(p == (setting < 20 ? 6'd20 : 6'(setting)), $sformatf("ratio %0d gives p = %0d", setting, p));
            check(value[3] == (setting < 20), $sformatf("ratio %0d flag %0d", setting, value[3]));
        end
        check_watchers("ratio clamp");

        // Moves before lock
        $display("ctrl_tb: move before lock");
        check_move(8, 2, "move before lock");
        check(lock == 1'b0 && code == 7'd0, "no lock and residue 0 outside test mode");
        check_watchers("move before lock");

        // Test mode
        $display("ctrl_tb: test mode");
        write_register(ADDR_RESIDUE, 8'd120);
        write_register(ADDR_TEST, 8'd1);
        check(bias_en == 1'b0, "bias still off as test mode is written");
        wait (bias_en == 1'b1);
        check(code == 7'd120, "bias comes on only once the preset residue is in force");
        ref_cycles(6);
        check(lock == 1'b1 && hold == 1'b0 && hold_mid == 1'b0, "test mode marks lock and releases vctrl");
        check(code == 7'd120, "test mode presets the residue");
        read_register(ADDR_RESIDUE, value);
        check(value == 8'd120, "RESIDUE reads the residue in use");
        read_register(ADDR_STATUS, value);
        check(value == 8'h01, "STATUS shows lock");
        check_watchers("test mode");

        // Moves on the law
        foreach (leads[i]) begin
            set_lead(leads[i]);
            $display("ctrl_tb: moves with fb leading ref by %0d ps", fb_lead);
            check_move(8, 2, "W 8 K 2");
            check_move(1, 1, "W 1 K 1");
            check_move(64, 4, "W 64 K 4");
            check_move(100, 3, "W 100 K 3");
            check_move(127, 255, "W 127 K 255");
            check_move(0, 5, "W 0");
            check_move(5, 0, "K 0");
            check_watchers($sformatf("moves at %0d ps lead", fb_lead));
        end

        // A second move_go during a move
        $display("ctrl_tb: move_go during a move");
        fork
            check_move(10, 40, "W 10 K 40 with a second move_go");
            begin
                ref_cycles(15);
                check(move_busy == 1'b1, "move still running at the second move_go");
                fire_move(50, 3);
            end
        join
        check_watchers("move_go during a move");

        // Ratio with a carry
        $display("ctrl_tb: moves at the ratio ends");
        ratio = 5'd31;
        ratio_used = 31;
        check_move(90, 6, "N 31");
        ratio = 5'd3;
        ratio_used = 20;
        check_move(90, 6, "N 20 clamped");
        ratio = 5'd28;
        ratio_used = 28;
        check_watchers("ratio ends");

        // Leave test mode
        $display("ctrl_tb: leave test mode");
        write_register(ADDR_TEST, 8'd0);
        ref_cycles(4);
        check(lock == 1'b0 && hold == 1'b0, "leaving test mode drops lock");
        check_move(8, 2, "move after test mode");
        check_watchers("leave test mode");

        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

    initial begin
        #50_000_000;
        $display("ctrl_tb: FAIL timeout");
        $display("%0d passed, %0d failed", passed, failed + 1);
        $finish;
    end
endmodule
