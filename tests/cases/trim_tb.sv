// Trim testbench

`timescale 1ps/1ps

module trim_tb;
    localparam int REF_PERIOD   = 4000;
    localparam int STATE_CYCLES = 320;
    localparam int END_CYCLES   = 40;
    localparam int CUT_CYCLES   = 137;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic       bb = 1'b0;
    logic [7:0] trim_start = 8'd0;
    logic [7:0] pairs = 8'd0;

    logic       active, state_b, done, cal_fail;
    logic [7:0] trim, offset, trim_result, offset_result;

    garvane_trim dut (
        .clk, .rst_n, .start, .bb, .trim_start, .pairs,
        .active, .state_b, .trim, .offset, .done, .cal_fail, .trim_result, .offset_result
    );

    always #(REF_PERIOD / 2) clk = !clk;

    string stimulus_name, result_name;
    int    stimulus, result, cases, code_start, pair_count, pairs_fed, waited, fields;
    logic  sign_b, done_seen;

    logic [STATE_CYCLES-1:0]   samples, state_b_seen, active_seen;
    logic [8*STATE_CYCLES-1:0] trim_seen, offset_seen;

    initial begin
        if (!$value$plusargs("stimulus=%s", stimulus_name) || !$value$plusargs("result=%s", result_name))
            $fatal(1, "trim_tb: give +stimulus= and +result=");
        stimulus = $fopen(stimulus_name, "r");
        result   = $fopen(result_name, "w");
        if (stimulus == 0 || result == 0)
            $fatal(1, "trim_tb: cannot open %s or %s", stimulus_name, result_name);
        fields = $fscanf(stimulus, "%d\n", cases);

        // Release reset
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        @(negedge clk);

        for (int number = 0; number < cases; number++) begin
            fields = $fscanf(stimulus, "%d %d %d\n", code_start, pair_count, pairs_fed);
            if (fields != 3)
                $fatal(1, "trim_tb: case %0d has no header", number);
            $display("trim_tb: case %0d, trim from %0d, %0d pairs, %0d fed", number, code_start, pair_count,
                     pairs_fed);

            // Pulse start for one edge
            trim_start = 8'(code_start);
            pairs      = 8'(pair_count);
            start      = 1'b1;
            @(negedge clk);
            start = 1'b0;

            // Record each cycle's codes where the code register takes them, and feed the next sample
            for (int pair = 0; pair < pairs_fed; pair++) begin
                for (int state = 0; state < 2; state++) begin
                    fields = $fscanf(stimulus, "%b\n", samples);
                    if (fields != 1)
                        $fatal(1, "trim_tb: case %0d pair %0d state %0d has no samples", number, pair, state);
                    done_seen = 1'b0;
                    for (int cycle = 0; cycle < STATE_CYCLES; cycle++) begin
                        trim_seen[8*cycle +: 8]   = trim;
                        offset_seen[8*cycle +: 8] = offset;
                        state_b_seen[cycle]       = state_b;
                        active_seen[cycle]        = active;
                        done_seen                 = done_seen || done;
                        bb                        = samples[cycle];
                        if (cycle == STATE_CYCLES - 1) begin
                            #1;
                            sign_b = dut.lead;
                        end
                        @(negedge clk);
                    end
                    $fdisplay(result, "state %0d %0d %h %h %h %h %0d", pair, state, trim_seen, offset_seen,
                              state_b_seen, active_seen, done_seen);
                end
                $fdisplay(result, "pair %0d %0d %0d %0d %0d %0d %0d", pair, dut.lead_a, sign_b,
                          $signed(dut.offset_value), dut.offset_step, dut.trim_value, dut.trim_step);
            end

            // Cut the run inside a state A and start the next case from there
            if (pairs_fed < pair_count) begin
                fields = $fscanf(stimulus, "%b\n", samples);
                for (int cycle = 0; cycle < CUT_CYCLES; cycle++) begin
                    bb = samples[cycle];
                    @(negedge clk);
                end
                $fdisplay(result, "cut %0d %0d %0d", pairs_fed, active, done);
                continue;
            end

            // Wait for the end
            waited = 0;
            while (!done && waited < END_CYCLES) begin
                @(negedge clk);
                waited++;
            end
            $fdisplay(result, "end %0d %0d %0d %0d %0d %0d %0d %0d", done, cal_fail, trim_result,
                      $signed(offset_result), active, trim, offset, waited);
            bb = 1'b0;
            repeat (3) @(negedge clk);
        end

        $fclose(result);
        $display("trim_tb: %0d cases run", cases);
        $finish;
    end
endmodule
