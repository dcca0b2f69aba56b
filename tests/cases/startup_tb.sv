// Start-up sequencer testbench

`timescale 1ps/1fs

module startup_tb;
    localparam int  REF_PERIOD = 4000;
    localparam real FB_SETTLED = 150.0;

    localparam logic [4:0] ADDR_STATUS    = 5'h00;
    localparam logic [4:0] ADDR_BAND      = 5'h01;
    localparam logic [4:0] ADDR_TRIM      = 5'h02;
    localparam logic [4:0] ADDR_ICP       = 5'h03;
    localparam logic [4:0] ADDR_CONTROL   = 5'h04;
    localparam logic [4:0] ADDR_TEST      = 5'h06;
    localparam logic [4:0] ADDR_GAIN      = 5'h07;
    localparam logic [4:0] ADDR_OFFSET    = 5'h08;
    localparam logic [4:0] ADDR_THRESHOLD = 5'h09;
    localparam logic [4:0] ADDR_WAIT      = 5'h0A;
    localparam logic [4:0] ADDR_GAIN_HIGH = 5'h0B;
    localparam logic [4:0] ADDR_STATE     = 5'h0E;
    localparam logic [4:0] ADDR_ICP20     = 5'h10;

    localparam int IDLE = 0, SETTLE = 1, SEARCH = 2, GAIN_LOW = 3, GAIN_MID = 4, PUMP = 5, LOCKING = 6,
                   TRIM = 7, LOCKED = 8, FAILED = 9;

    // Stimulus
    logic       ref_clk = 1'b0;
    logic       fb_clk;
    logic       rst_n = 1'b1;
    logic       start = 1'b0;
    logic [4:0] ratio = 5'd28;
    logic [6:0] move_word = 7'd0;
    logic [7:0] move_cycles = 8'd0;
    logic       move_go = 1'b0;
    logic       bb = 1'b0;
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
        .ref_clk, .fb_clk, .rst_n, .start,
        .ratio, .move_word, .move_cycles, .move_go, .bb,
        .reg_addr, .reg_wdata, .reg_we, .reg_rdata,
        .p, .code, .r0en, .offset, .trim, .icp, .band,
        .hold, .hold_mid, .bb_sel, .bias_en, .lock, .move_busy
    );

    wire [3:0] state = dut.state;

    // Count results
    int passed = 0;
    int failed = 0;

    task automatic check(input bit condition, input string what);
        if (condition) begin
            passed++;
        end else begin
            failed++;
            $display("startup_tb: FAIL at %0t ps: %s", $time, what);
        end
    endtask

    // Behavioural ring and divider
    // Held at vlow or vmid, fb runs free at the band's count over 256 reference
    // cycles. Released, it follows ref with a fixed lead, or runs free when the
    // loop is made to slip.
    real band_count [16];
    real mid_extra = 22.3;
    real slip_count = 0.0;
    bit  ring_fails = 1'b0;
    real fb_period;
    bit  closed;
    logic fb_free = 1'b0;
    logic fb_follow = 1'b0;
    int  drop_edges = 0;
    int  extra_edges = 0;

    function automatic real period_now();
        if (!bias_en)
            return 256.0 * REF_PERIOD / 200.0;
        if (hold)
            return 256.0 * REF_PERIOD / band_count[band];
        if (hold_mid)
            return 256.0 * REF_PERIOD / (band_count[band] + mid_extra);
        if (ring_fails || slip_count > 0.0)
            return 256.0 * REF_PERIOD / (slip_count > 0.0 ? slip_count : 300.0);
        return REF_PERIOD;
    endfunction

    always @* closed = bias_en && !hold && !hold_mid && !ring_fails && slip_count == 0.0;

    // Start off the reference's grid, so that no fb edge meets a ref edge in time
    always begin
        if ($realtime < 137.3) #137.3;
        fb_period = period_now();
        #(fb_period / 2.0) fb_free = 1'b1;
        #(fb_period / 2.0) fb_free = 1'b0;
    end

    always @(posedge ref_clk)
        if (drop_edges > 0) begin
            drop_edges--;
        end else begin
            fb_follow <= #(REF_PERIOD - FB_SETTLED) 1'b1;
            fb_follow <= #(REF_PERIOD - FB_SETTLED + REF_PERIOD / 2) 1'b0;
            if (extra_edges > 0) begin
                extra_edges--;
                fb_follow <= #(2600) 1'b1;
                fb_follow <= #(3000) 1'b0;
            end
        end

    assign fb_clk = closed ? fb_follow : fb_free;

    // Behavioural sampler
    // State A reads the offset leg against its null, state B the trim against its own.
    int trim_null = 150;
    int offset_null = -20;

    always @(posedge ref_clk)
        bb <= #(50) bb_sel ? int'(trim) > trim_null : $signed(offset) > offset_null;

    // Count fb as the windows see it
    int fb_total = 0;
    int fb_at_fall [$];

    always @(posedge fb_clk) fb_total++;
    always @(negedge ref_clk) fb_at_fall.push_back(fb_total);

    // Check every window's count against fb's own edges
    int window_errors = 0;
    int windows_seen = 0;

    always @(posedge ref_clk)
        if (rst_n && dut.window_end) begin
            int last, length, expected;
            length = dut.long_window ? 2048 : 256;
            last = fb_at_fall.size() - 2;
            expected = last >= length ? fb_at_fall[last] - fb_at_fall[last - length] : -1;
            windows_seen++;
            if (int'(dut.count) != expected) begin
                window_errors++;
                if (window_errors <= 5)
                    $display("startup_tb: window of %0d counts %0d at %0t ps in state %0d, fb's own edges give %0d",
                             length, dut.count, $time, state, expected);
            end
        end

    // Record the time spent in each state and the bands tried
    int  state_cycles [10];
    int  bands_tried [$];
    int  band_cycles [16];

    always @(posedge ref_clk) begin
        state_cycles[state]++;
        if (state == SEARCH) begin
            if (bands_tried.size() == 0 || band != bands_tried[bands_tried.size() - 1])
                bands_tried.push_back(band);
            band_cycles[band]++;
        end
    end

    task automatic clear_records();
        foreach (state_cycles[i]) state_cycles[i] = 0;
        foreach (band_cycles[i]) band_cycles[i] = 0;
        bands_tried.delete();
    endtask

    // Watch the DAC and trim outputs change only on ref's falling edge
    int off_edge_changes = 0;
    time last_fall = 0;

    always @(negedge ref_clk) last_fall = $time;
    always @(code or r0en or offset or trim or bb_sel)
        if (rst_n && $time != last_fall && $time > 0) off_edge_changes++;

    // Register access
    logic [7:0] control_value = 8'h10;
    // Read after the edge's updates
    task automatic ref_cycles(input int count);
        repeat (count) @(posedge ref_clk);
        #1;
    endtask

    task automatic next_window();
        do @(posedge ref_clk); while (!dut.window_end);
    endtask

    task automatic window_lock(output int counted, output bit locked_after);
        next_window();
        counted = int'(dut.count);
        ref_cycles(2);
        locked_after = lock;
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

    // Restart and return once the bias wait has begun
    task automatic restart();
        write_register(ADDR_CONTROL, 8'h08 | control_value);
        ref_cycles(1);
    endtask

    task automatic wait_state(input int wanted, input int most, output bit reached);
        int waited = 0;
        while (state != wanted && waited < most) begin
            @(posedge ref_clk);
            waited++;
        end
        #1 reached = state == wanted;
    endtask

    task automatic fire_move(input int word, input int cycles);
        @(posedge ref_clk);
        move_word <= 7'(word);
        move_cycles <= 8'(cycles);
        move_go <= 1'b1;
        @(posedge ref_clk);
        move_go <= 1'b0;
    endtask

    // Pump rule of the loop model, for a gain count at N = ratio and 0.7 V
    function automatic int model_pump_code(input int gain, input int ratio_used);
        real kvco, units;
        int rounded;
        kvco = gain * ratio_used * 250.0e6 / 2048.0 / (0.2 * 0.7);
        units = 78.125 * 4.349e9 / kvco * ratio_used / 28.0 / 3.125;
        rounded = $rtoi(units + 0.5) - 1;
        return rounded < 16 ? 16 : rounded > 31 ? 31 : rounded;
    endfunction

    // Run a whole start-up to lock and check its steps

    task automatic full_start(input string name, input int found_band, input int trim_pairs);
        bit reached;
        logic [7:0] value, gain_low, gain_high;
        int gain, expected_code, settle_expected;

        clear_records();
        restart();
        wait_state(LOCKED, 2_000_000, reached);
        check(reached, {name, ": the sequencer reaches LOCKED"});
        ref_cycles(2);
        check(lock == 1'b1, {name, ": lock after the trim"});

        settle_expected = 256 * int'(dut.wait_units) + 1;
        check(state_cycles[SETTLE] == settle_expected,
              $sformatf("%s: bias wait of %0d cycles, WAIT gives %0d", name, state_cycles[SETTLE], settle_expected));
        check(bands_tried.size() == 16 - found_band && bands_tried[0] == 15 && bands_tried[bands_tried.size() - 1] == found_band,
              $sformatf("%s: %0d bands tried from %0d down to %0d", name, bands_tried.size(),
                        bands_tried.size() ? bands_tried[0] : -1, bands_tried.size() ? bands_tried[bands_tried.size() - 1] : -1));
        foreach (bands_tried[i])
            check(band_cycles[bands_tried[i]] == 258, $sformatf("%s: band %0d searched for %0d cycles", name,
                                                                bands_tried[i], band_cycles[bands_tried[i]]));
        check(state_cycles[GAIN_LOW] == 2050 && state_cycles[GAIN_MID] == 2050,
              $sformatf("%s: gain windows of %0d and %0d cycles", name, state_cycles[GAIN_LOW],
                        state_cycles[GAIN_MID]));
        check(band == 4'(found_band), $sformatf("%s: band %0d kept", name, band));

        read_register(ADDR_GAIN, gain_low);
        read_register(ADDR_GAIN_HIGH, gain_high);
        gain = {gain_high[3:0], gain_low};
        expected_code = model_pump_code(gain, 28);
        check(gain >= 177 && gain <= 180, $sformatf("%s: gain count %0d for 22.3 edges a 256-cycle window", name, gain));
        check(icp == 5'(expected_code), $sformatf("%s: pump code %0d, the model's rule gives %0d for gain %0d",
                                                   name, icp, expected_code, gain));
        check(state_cycles[LOCKING] == 4 * 256 + 3, $sformatf("%s: lock after %0d cycles", name,
                                                             state_cycles[LOCKING]));
        check(state_cycles[TRIM] >= trim_pairs * 640, $sformatf("%s: trim ran %0d cycles for %0d pairs", name,
                                                               state_cycles[TRIM], trim_pairs));

        read_register(ADDR_TRIM, value);
        check(value == dut.trim_result && trim == value, {name, ": TRIM and trim take the trim's result"});
        read_register(ADDR_OFFSET, value);
        check(value == dut.offset_result, {name, ": OFFSET takes the offset leg found"});
        check(offset == 8'd0 && r0en == 1'b1 && bb_sel == 1'b0 && code == 7'd0,
              {name, ": offset leg off, r0 on, sampler on fb and residue 0 after the trim"});
        read_register(ADDR_STATUS, value);
        check(value[0] == 1'b1 && value[1] == dut.trim_cal_fail && value[2] == 1'b0,
              $sformatf("%s: STATUS 0x%02h", name, value));
        $display("startup_tb: %s: wait %0d, search %0d, gain %0d + %0d, pump %0d, lock %0d, trim %0d cycles; band %0d, gain %0d, icp %0d, trim %0d, offset %0d, cal_fail %0d",
                 name, state_cycles[SETTLE], state_cycles[SEARCH], state_cycles[GAIN_LOW], state_cycles[GAIN_MID],
                 state_cycles[PUMP], state_cycles[LOCKING], state_cycles[TRIM], band, gain, icp, trim,
                 $signed(dut.offset_result), dut.trim_cal_fail);
    endtask

    // Trim sequence seen at the outputs
    int pair_changes = 0;
    int state_b_wrong = 0;

    always @(negedge ref_clk)
        if (dut.trim_active)
            #1 if ((bb_sel && (code != 7'd120 || !r0en)) || (!bb_sel && (code != 7'd0 || r0en)))
                state_b_wrong++;

    always @(bb_sel) if (rst_n) pair_changes++;

    // After the pairs trim stays within a code of the last pair's until the result
    int   trim_jumps = 0;
    int   pair_trim;

    always @(negedge ref_clk) begin
        #1;
        if (dut.trim_active)
            pair_trim = int'(trim);
        else if (state == TRIM && (int'(trim) > pair_trim + 1 || int'(trim) < pair_trim - 1)
                 && !(dut.trim_done && trim == dut.trim_result))
            trim_jumps++;
    end

    bit         reached;
    logic [7:0] value;
    int         lost_at;
    logic [4:0] read_only [5] = '{ADDR_STATUS, ADDR_GAIN, ADDR_OFFSET, ADDR_GAIN_HIGH, ADDR_STATE};
    logic [7:0] kept [5];

    initial begin
        foreach (band_count[i]) band_count[i] = 100.0 + 20.0 * i;

        $display("startup_tb: reset");
        #10 rst_n = 1'b0;
        #(3 * REF_PERIOD) rst_n = 1'b1;
        ref_cycles(4);
        check(state == IDLE && !bias_en && !hold && !lock, "idle after reset, bias off, vctrl free");

        // Whole start-up with the default wait and trim length
        $display("startup_tb: start-up with the default wait and trim");
        control_value = 8'h80;
        full_start("default start-up", 7, 128);
        check(window_errors == 0, $sformatf("default start-up: %0d of %0d windows miscounted", window_errors,
                                            windows_seen));
        check(state_b_wrong == 0, $sformatf("default start-up: %0d cycles with a state's code, r0 or sampler wrong",
                                            state_b_wrong));
        check(pair_changes == 2 * 128, $sformatf("default start-up: sampler select changed %0d times in 128 pairs",
                                                 pair_changes));
        check(!dut.trim_cal_fail && trim >= 8'(trim_null - 2) && trim <= 8'(trim_null + 2),
              $sformatf("default start-up: trim %0d for a null at %0d, cal_fail %0d", trim, trim_null,
                        dut.trim_cal_fail));
        check(trim_jumps == 0, $sformatf("default start-up: trim left its last pair's code by more than one %0d times",
                                         trim_jumps));
        check(off_edge_changes == 0, $sformatf("default start-up: %0d output changes off ref's falling edge",
                                               off_edge_changes));

        // Read-only registers once they hold results
        $display("startup_tb: writes to read-only registers");
        foreach (read_only[i]) read_register(read_only[i], kept[i]);
        foreach (read_only[i]) write_register(read_only[i], ~kept[i]);
        foreach (read_only[i]) begin
            read_register(read_only[i], value);
            check(value == kept[i], $sformatf("register 0x%02h keeps 0x%02h against a write of 0x%02h",
                                              read_only[i], kept[i], ~kept[i]));
        end
        check(state == LOCKED && lock, "the writes leave the sequencer locked");

        // Moves once locked
        $display("startup_tb: moves after the trim");
        fire_move(16, 1);
        ref_cycles(10);
        check(code == 7'd16 && !move_busy, $sformatf("a move after lock is accepted, residue %0d", code));

        // Short runs from here on
        write_register(ADDR_WAIT, 8'd0);
        control_value = 8'h10;
        restart();
        read_register(ADDR_CONTROL, value);
        check(value == 8'h10, $sformatf("CONTROL reads 0x%02h after a restart written as 0x18", value));
        wait_state(LOCKED, 200_000, reached);

        // Start pin
        $display("startup_tb: start pin");
        ref_cycles(3);
        start = 1'b1;
        ref_cycles(4);
        check((state == SETTLE || state == SEARCH) && hold && bias_en && !lock,
              "start's rising edge restarts the sequence");
        wait_state(LOCKED, 200_000, reached);
        check(reached && lock, "start pin: lock again");
        start = 1'b0;
        ref_cycles(300);
        check(state == LOCKED, "start's falling edge does nothing");

        // Threshold and ratio's pump register
        $display("startup_tb: threshold, ICPn and a clamped ratio");
        write_register(ADDR_THRESHOLD, 8'd170);
        ratio = 5'd3;
        write_register(ADDR_ICP20, 8'd20);
        clear_records();
        restart();
        ref_cycles(4);
        check(icp == 5'd20, $sformatf("a clamped ratio starts the pump at ICP20 (%0d)", icp));
        wait_state(LOCKED, 200_000, reached);
        check(reached && band == 4'd3, $sformatf("threshold 170 keeps band %0d", band));
        read_register(ADDR_GAIN, value);
        begin
            int units;
            units = (21 * 11401 * 2 + value * 64) / (value * 128);
            units = units < 17 ? 17 : units > 32 ? 32 : units;
            check(icp == 5'(units - 1), $sformatf("ICP20 of 20 scales to %0d for gain %0d, expected %0d", icp, value,
                                                   units - 1));
        end
        read_register(ADDR_STATUS, value);
        check(value[3] == 1'b1, "ratio 3 flagged as clamped");
        ratio = 5'd28;
        write_register(ADDR_THRESHOLD, 8'd240);
        write_register(ADDR_ICP20, 8'd24);

        // Overrides
        $display("startup_tb: overrides");
        write_register(ADDR_BAND, 8'd11);
        write_register(ADDR_ICP, 8'd19);
        write_register(ADDR_TRIM, 8'd77);
        control_value = 8'h17;
        clear_records();
        restart();
        wait_state(LOCKED, 200_000, reached);
        check(reached && bands_tried.size() == 0 && band == 4'd11, "BAND override skips the search");
        check(state_cycles[GAIN_LOW] == 2050 && state_cycles[GAIN_MID] == 2050,
              $sformatf("gain counted in the band set over %0d and %0d cycles", state_cycles[GAIN_LOW],
                        state_cycles[GAIN_MID]));
        check(icp == 5'd19 && trim == 8'd77 && state_cycles[TRIM] == 0, "ICP and TRIM overrides hold, no trim run");
        read_register(ADDR_GAIN, value);
        check(value != 8'd0, "GAIN is still measured with ICP overridden");
        check(lock, "lock with the trim overridden");
        control_value = 8'h10;
        write_register(ADDR_TRIM, 8'd128);

        // Trim length 0
        $display("startup_tb: trim length 0");
        control_value = 8'h00;
        restart();
        wait_state(LOCKED, 200_000, reached);
        check(reached && dut.trim_cal_fail, "no pairs: locked with cal_fail");
        read_register(ADDR_STATUS, value);
        check(value[1:0] == 2'b11, $sformatf("no pairs: STATUS 0x%02h", value));
        control_value = 8'h10;

        // Gain count at or below zero
        $display("startup_tb: vmid count below vlow");
        mid_extra = -5.0;
        restart();
        wait_state(LOCKED, 200_000, reached);
        read_register(ADDR_GAIN, value);
        check(reached && value == 8'd0 && icp == 5'd16, $sformatf("a falling gain count stores GAIN %0d and pump code %0d",
                                                                  value, icp));
        mid_extra = 22.3;

        // Loss of lock
        $display("startup_tb: loss of lock");
        restart();
        wait_state(LOCKED, 200_000, reached);
        ref_cycles(2);
        begin
            int counted [6];
            bit held [6];
            int expected;

            // One edge dropped, then one added: either window loses lock at once
            window_lock(counted[0], held[0]);
            ref_cycles(245);
            drop_edges = 1;
            window_lock(counted[0], held[0]);
            check(counted[0] == 255 && !held[0], $sformatf("a window of %0d loses lock at once", counted[0]));
            for (int i = 0; i < 4; i++)
                window_lock(counted[i], held[i]);
            check(!held[2] && held[3], "lock again at the fourth window of 256 after a window of 255");

            ref_cycles(100);
            extra_edges = 1;
            window_lock(counted[0], held[0]);
            check(counted[0] == 257 && !held[0], $sformatf("a window of %0d loses lock at once", counted[0]));
            for (int i = 0; i < 4; i++)
                window_lock(counted[i], held[i]);
            check(!held[2] && held[3], "lock again at the fourth window of 256 after a window of 257");

            ref_cycles(100);
            extra_edges = 2;
            window_lock(counted[0], held[0]);
            check(counted[0] == 258 && !held[0], $sformatf("a window of %0d loses lock at once", counted[0]));
            for (int i = 0; i < 4; i++)
                window_lock(counted[i], held[i]);
            check(!held[2] && held[3], "lock again before the slip");

            // Run 0.3 % slow; lock must drop at the first window off 256, the first or second
            slip_count = 256.0 / 1.003;
            expected = -1;
            lost_at = -1;
            for (int i = 0; i < 6; i++) begin
                window_lock(counted[i], held[i]);
                if (expected < 0 && counted[i] != 256)
                    expected = i;
                if (lost_at < 0 && !held[i])
                    lost_at = i;
            end
            check(lost_at == expected && lost_at >= 0 && lost_at <= 1,
                  $sformatf("a loop 0.3 %% slow (windows %0d %0d %0d %0d %0d) loses lock at window %0d, the rule gives %0d",
                            counted[0], counted[1], counted[2], counted[3], counted[4], lost_at, expected));
            slip_count = 0.0;
        end

        // Moves only in lock
        $display("startup_tb: moves out of lock");
        restart();
        wait_state(TRIM, 200_000, reached);
        ref_cycles(20);
        fire_move(40, 3);
        ref_cycles(10);
        check(!move_busy && dut.residue == 7'd0, "move_go during the trim is ignored");
        wait_state(LOCKED, 200_000, reached);

        // Restart from every state
        for (int from = SETTLE; from <= LOCKED; from++) begin
            $display("startup_tb: restart from state %0d", from);
            write_register(ADDR_WAIT, from == SETTLE ? 8'd4 : 8'd0);
            restart();
            wait_state(from, 200_000, reached);
            ref_cycles(from == PUMP ? 0 : 30);
            check(reached, $sformatf("state %0d reached", from));
            restart();
            check(state == SETTLE, $sformatf("restart from state %0d enters the bias wait", from));
            ref_cycles(1);
            check(!lock && hold && !hold_mid && bias_en && !bb_sel && offset == 8'd0,
                  $sformatf("restart from state %0d: lock dropped, vctrl held, trim off", from));
            wait_state(LOCKED, 200_000, reached);
            check(reached, $sformatf("restart from state %0d locks again", from));
        end

        // Restart during a move
        $display("startup_tb: restart during a move");
        ref_cycles(4);
        fire_move(127, 255);
        ref_cycles(20);
        check(move_busy, "long move running");
        restart();
        ref_cycles(4);
        check(state == SETTLE, "restart waits in the bias wait while the move runs");
        while (move_busy) begin
            check(state == SETTLE, "no search while the move runs");
            @(posedge ref_clk);
        end
        ref_cycles(4);
        check(state == SEARCH, "search starts once the move has ended");
        ref_cycles(10);
        check(dut.residue == 7'd0, "residue cleared for the start-up");
        wait_state(LOCKED, 200_000, reached);
        check(reached, "lock after the restart during a move");

        // Band search that fails
        $display("startup_tb: no band at the threshold");
        foreach (band_count[i]) band_count[i] = 300.0;
        restart();
        wait_state(FAILED, 200_000, reached);
        ref_cycles(4);
        read_register(ADDR_STATUS, value);
        check(reached && value[2:0] == 3'b110, $sformatf("band_fail and cal_fail raised, STATUS 0x%02h", value));
        check(band == 4'd0 && hold && bias_en, "search ends at band 0 with vctrl at vlow");
        foreach (band_count[i]) band_count[i] = 100.0 + 20.0 * i;
        restart();
        ref_cycles(4);
        read_register(ADDR_STATUS, value);
        check(value[2:0] == 3'b000, "restart clears band_fail");
        wait_state(LOCKED, 200_000, reached);

        // No lock
        $display("startup_tb: no lock");
        ring_fails = 1'b1;
        restart();
        wait_state(FAILED, 200_000, reached);
        ref_cycles(4);
        read_register(ADDR_STATUS, value);
        check(reached && value[2:0] == 3'b010, $sformatf("no lock in 64 windows: cal_fail, STATUS 0x%02h", value));
        check(!hold && !hold_mid, "vctrl released after the lock attempts");
        ring_fails = 1'b0;
        restart();
        wait_state(LOCKED, 200_000, reached);
        check(reached, "lock after the ring recovers");

        // Test mode during the sequence
        $display("startup_tb: test mode during the sequence");
        restart();
        wait_state(SEARCH, 200_000, reached);
        write_register(ADDR_TEST, 8'd1);
        ref_cycles(2);
        check(state == IDLE && !hold, "test mode stops the sequencer and frees vctrl");
        ref_cycles(10);
        check(lock && bias_en, "test mode marks lock");
        restart();
        ref_cycles(4);
        check(state == IDLE, "restart waits while test mode is on");
        write_register(ADDR_TEST, 8'd0);
        ref_cycles(4);
        check(!lock && !bias_en && state == IDLE, "leaving test mode drops lock and the bias");

        check(window_errors == 0, $sformatf("%0d of %0d windows miscounted", window_errors, windows_seen));
        check(off_edge_changes == 0, $sformatf("%0d output changes off ref's falling edge", off_edge_changes));
        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

    always #(REF_PERIOD / 2) ref_clk = !ref_clk;

    initial begin
        #(3_000_000 * REF_PERIOD);
        $display("startup_tb: FAIL timeout");
        $display("%0d passed, %0d failed", passed, failed + 1);
        $finish;
    end
endmodule
