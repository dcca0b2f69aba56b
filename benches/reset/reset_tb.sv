// Reset testbench

`timescale 1ps/1ps

module reset_tb;
    localparam int REF_PERIOD = 4000;
    localparam int FB_LEAD    = 150;
    localparam int RUN_CYCLES = 600;

    // Inputs start unknown, as at power-up
    logic       ref_clk;
    logic       fb_clk;
    logic       rst_n;
    logic       start;
    logic [4:0] ratio;
    logic [6:0] move_word;
    logic [7:0] move_cycles;
    logic       move_go;
    logic       bb;
    logic [4:0] reg_addr;
    logic [7:0] reg_wdata;
    logic       reg_we;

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

    localparam int OUTPUT_BITS = 53;

    wire [OUTPUT_BITS-1:0] outputs = {reg_rdata, p, code, r0en, offset, trim, icp, band,
                                      hold, hold_mid, bb_sel, bias_en, lock, move_busy};

    // Clocks
    // fb follows ref with a fixed lead while the loop runs, and runs free while vctrl is held.
    bit clocks_on = 1'b0;
    bit fb_on = 1'b0;
    logic fb_follow = 1'b0;
    logic fb_free = 1'b0;

    always begin
        wait (clocks_on);
        #(REF_PERIOD / 2) ref_clk = 1'b1;
        #(REF_PERIOD / 2) ref_clk = 1'b0;
    end

    always @(posedge ref_clk) begin
        fb_follow <= #(REF_PERIOD - FB_LEAD) 1'b1;
        fb_follow <= #(REF_PERIOD - FB_LEAD + REF_PERIOD / 2) 1'b0;
    end

    always begin
        wait (fb_on);
        #2290 fb_free = 1'b1;
        #2290 fb_free = 1'b0;
    end

    always @* if (fb_on) fb_clk = hold || hold_mid ? fb_free : fb_follow;

    // Sampler: leads on the offset leg's high codes and on trim codes above 140
    always @(posedge ref_clk) bb <= #(50) bb_sel ? trim > 8'd140 : $signed(offset) > -8'sd10;

    // Count the output bits seen unknown after reset is asserted
    bit                   watching = 1'b0;
    logic [OUTPUT_BITS-1:0] unknown_bits = '0;
    int                   samples = 0;

    task automatic sample();
        if (!watching) return;
        samples++;
        for (int i = 0; i < OUTPUT_BITS; i++)
            if ($isunknown(outputs[i])) unknown_bits[i] = 1'b1;
    endtask

    always @(posedge ref_clk or negedge ref_clk) #1 sample();
    always @(posedge fb_clk) #1 sample();

    // Register access and moves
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

    task automatic quiet_inputs();
        {start, ratio, move_word, move_cycles, move_go, reg_addr, reg_wdata, reg_we} = '0;
        ratio = 5'd28;
    endtask

    task automatic set_inputs(input logic value);
        {start, ratio, move_word, move_cycles, move_go, reg_addr, reg_wdata, reg_we} = value ? '1 : '0;
    endtask

    task automatic random_inputs();
        {start, ratio, move_word, move_cycles, move_go, reg_addr, reg_wdata, reg_we} = 36'({$urandom, $urandom});
    endtask

    // First reset and start of the clocks, from power-up
    task automatic power_up();
        #1000 rst_n = 1'b0;
        #1000 clocks_on = 1'b1;
        fb_on = 1'b1;
        ref_cycles(4);
        @(negedge ref_clk) rst_n = 1'b1;
        ref_cycles(4);
    endtask

    // Assert reset, hold it, release it and run with the inputs as they are
    // With stop_clocks the clocks stand still for five periods in reset and then run.
    task automatic reset_and_run(input int hold_cycles, input bit stop_clocks);
        rst_n = 1'b0;
        watching = 1'b1;
        #1 sample();
        #100 sample();
        if (stop_clocks) begin
            clocks_on = 1'b0;
            fb_on = 1'b0;
            #(5 * REF_PERIOD) sample();
            clocks_on = 1'b1;
            fb_on = 1'b1;
        end
        ref_cycles(hold_cycles);
        #(REF_PERIOD / 3) rst_n = 1'b1;
        ref_cycles(RUN_CYCLES);
        sample();
    endtask

    string case_name;
    int    seed;
    bit    reached;

    initial begin
        if (!$value$plusargs("case=%s", case_name)) case_name = "inputs_0";
        if (!$value$plusargs("seed=%d", seed)) seed = 1;
        void'($urandom(seed));
        $display("reset_tb: case %s", case_name);

        // Every input 0 from power-up, clocks stopped, then running
        if (case_name == "inputs_0") begin
            #1000 set_inputs(1'b0);
            rst_n = 1'b1;
            ref_clk = 1'b0;
            fb_clk = 1'b0;
            bb = 1'b0;
            #1000 reset_and_run(8, 1'b1);

        // Every input 1 from power-up, clocks stopped at 1
        end else if (case_name == "inputs_1") begin
            #1000 set_inputs(1'b1);
            rst_n = 1'b1;
            ref_clk = 1'b1;
            fb_clk = 1'b1;
            bb = 1'b1;
            #1000 reset_and_run(8, 1'b1);

        // Random inputs every cycle after the first reset
        end else if (case_name == "random") begin
            quiet_inputs();
            power_up();
            repeat (300 + $urandom_range(0, 300)) begin
                @(posedge ref_clk);
                #(300) random_inputs();
            end
            #($urandom_range(1, REF_PERIOD - 1)) reset_and_run(8, 1'b1);

        // Reset during a long move in test mode
        end else if (case_name == "mid_move") begin
            quiet_inputs();
            power_up();
            write_register(5'h05, 8'd120);
            write_register(5'h06, 8'd1);
            ref_cycles(20);
            @(posedge ref_clk);
            move_word <= 7'd127;
            move_cycles <= 8'd255;
            move_go <= 1'b1;
            @(posedge ref_clk);
            move_go <= 1'b0;
            ref_cycles(30 + $urandom_range(0, 50));
            if (!move_busy) $display("reset_tb: FAIL the move is not running");
            #($urandom_range(1, REF_PERIOD - 1)) reset_and_run(8, 1'b0);

        // Reset during the trim after a start-up
        end else if (case_name == "mid_trim") begin
            quiet_inputs();
            power_up();
            write_register(5'h0A, 8'd0);
            write_register(5'h09, 8'd255);
            write_register(5'h04, 8'h88);
            reached = 1'b0;
            repeat (20000) begin
                @(posedge ref_clk);
                if (dut.trim_active) reached = 1'b1;
                if (reached) break;
            end
            if (!reached) $display("reset_tb: FAIL the trim did not start");
            ref_cycles(700 + $urandom_range(0, 700));
            #($urandom_range(1, REF_PERIOD - 1)) reset_and_run(8, 1'b0);
        end else begin
            $display("reset_tb: FAIL no case %s", case_name);
        end

        $display("reset_tb: case %s: %0d samples, unknown output bits %b", case_name, samples, unknown_bits);
        $display("reset_tb: case %s unknown %0d", case_name, $countones(unknown_bits));
        $finish;
    end

    initial begin
        #(100_000 * REF_PERIOD);
        $display("reset_tb: FAIL timeout");
        $finish;
    end
endmodule
