// Lock detection at every residue

`timescale 1ps/1fs

module lock_residue_tb;
    localparam real REF_PERIOD = 4000.0;
    localparam int  R0 = 8;
    localparam int  WINDOW = 256;
    localparam int  WINDOWS_EACH = 9;
    localparam int  SHOWN = 12;

    // fb's delay to the logic, its wander in LSB peak to peak, and the ratios
    // The 100 ps stands for fb's clock tree and the Gray register. It moves the count's change onto
    // ref's rising edge at some residue of every ratio, where a rising-edge capture would miscount.
    real fb_delay = 100.0;
    real wander = 1.0;
    int  seed = 11;
    int  ratios [3] = '{20, 28, 31};

    logic        ref_clk = 1'b0;
    logic        fb_clk = 1'b0;
    logic        ref_rst_n = 1'b0;
    logic        fb_rst_n = 1'b0;
    logic        restart = 1'b0;
    logic        enable = 1'b0;
    logic        window_end;
    logic [13:0] count;
    logic        locked;

    garvane_count counter (
        .ref_clk, .fb_clk, .ref_rst_n, .fb_rst_n, .restart, .long_window(1'b0), .window_end, .count
    );

    garvane_lock detector (.clk(ref_clk), .rst_n(ref_rst_n), .enable, .window_end, .count, .locked);

    // Count results
    int passed = 0;
    int failed = 0;

    function automatic void report(input string what);
        failed++;
        $display("lock_residue_tb: FAIL at %.0f ps: %s", $realtime, what);
    endfunction

    // Reference
    always #(REF_PERIOD / 2.0) ref_clk = !ref_clk;

    // Loop in lock
    // Each fb edge leads the next ref edge by the residue plus r0 in LSB of the ratio's VCO
    // period, moved by a wander drawn from the seed, and reaches the logic fb_delay later.
    int  ratio = 20;
    int  residue = 0;
    real lead_ps;
    real step;

    function automatic real lsb_ps();
        return REF_PERIOD / (ratio * 128.0);
    endfunction

    always @(posedge ref_clk) begin
        lead_ps = (residue + R0 + wander * ($random(seed) / 4294967296.0)) * lsb_ps();
        step = REF_PERIOD - lead_ps + fb_delay;
        fb_clk <= #(step) 1'b1;
        fb_clk <= #(step + REF_PERIOD / 2.0) 1'b0;
    end

    // Check every window and lock
    bit checking = 1'b0;
    int windows = 0;
    int windows_off = 0;
    int losses = 0;
    int lock_window = 0;
    bit was_locked = 1'b0;

    always @(posedge ref_clk)
        if (checking) begin
            if (window_end) begin
                windows++;
                if (count != 14'(WINDOW)) begin
                    windows_off++;
                    if (windows_off <= SHOWN)
                        report($sformatf("N = %0d, residue %0d: window %0d counts %0d", ratio, residue,
                                       windows, count));
                    else
                        failed++;
                end else begin
                    passed++;
                end
            end
            if (locked && !was_locked && lock_window == 0)
                lock_window = windows;
            if (was_locked && !locked) begin
                losses++;
                report($sformatf("N = %0d, residue %0d: lock lost after window %0d", ratio, residue, windows));
            end
            was_locked = locked;
        end

    task automatic ref_cycles(input int cycles);
        repeat (cycles) @(posedge ref_clk);
    endtask

    initial begin
        if ($value$plusargs("fb_delay=%f", fb_delay)) ;
        if ($value$plusargs("wander=%f", wander)) ;
        if ($value$plusargs("seed=%d", seed)) ;
        if ($value$plusargs("ratio=%d", ratio)) ratios = '{ratio, ratio, ratio};
        $display("lock_residue_tb: fb reaches the logic %.1f ps after the detector, wander %.2f LSB, seed %0d",
                 fb_delay, wander, seed);

        foreach (ratios[i]) begin
            // Start from reset at residue 0
            if (i > 0 && ratios[i] == ratios[i - 1]) break;
            ratio = ratios[i];
            residue = 0;
            checking = 1'b0;
            @(negedge ref_clk);
            ref_rst_n = 1'b0;
            fb_rst_n = 1'b0;
            enable = 1'b0;
            ref_cycles(4);
            @(negedge ref_clk);
            ref_rst_n = 1'b1;
            fb_rst_n = 1'b1;
            enable = 1'b1;
            windows = 0;
            windows_off = 0;
            losses = 0;
            lock_window = 0;
            was_locked = 1'b0;
            checking = 1'b1;

            // Lock at residue 0
            ref_cycles(5 * WINDOW + 4);
            if (lock_window == 4) passed++;
            else report($sformatf("N = %0d: lock declared at window %0d, not the fourth", ratio, lock_window));

            // Sweep the residues, each for eight whole windows at least
            for (residue = 0; residue < 128; residue++)
                ref_cycles(WINDOWS_EACH * WINDOW);
            residue = 127;
            if (locked) passed++;
            else report($sformatf("N = %0d: lock low at the end of the sweep", ratio));
            $display("lock_residue_tb: N = %0d, leads %0d to %0d LSB (%.1f to %.1f ps): lock at window %0d, %0d windows, %0d off %0d, lock lost %0d times",
                     ratio, R0, R0 + 127, R0 * lsb_ps(), (R0 + 127) * lsb_ps(), lock_window, windows, windows_off,
                     WINDOW, losses);
        end

        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end
endmodule
