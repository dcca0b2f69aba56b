// Lock detector testbench

`timescale 1ps/1ps

module lock_tb;
    localparam logic [13:0] SEPARATOR = 14'h3FFF;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        enable = 1'b0;
    logic        window_end = 1'b0;
    logic [13:0] count = '0;
    logic        locked;

    garvane_lock dut (.clk, .rst_n, .enable, .window_end, .count, .locked);

    always #500 clk = !clk;

    // Feed each sequence's windows and print lock after each
    logic [13:0] windows [200000];
    string       path;
    int          sequence_index, window_index, total;

    initial begin
        foreach (windows[i]) windows[i] = SEPARATOR;
        if (!$value$plusargs("windows=%s", path)) path = "windows.hex";
        $readmemh(path, windows);
        #1200 rst_n = 1'b1;
        sequence_index = 0;
        window_index = 0;
        total = 0;
        for (int i = 0; i < $size(windows); i++) begin
            if (windows[i] == SEPARATOR) begin
                if (i > 0 && windows[i - 1] == SEPARATOR) break;
                @(negedge clk) enable = 1'b0;
                @(negedge clk) enable = 1'b1;
                sequence_index++;
                window_index = 0;
                continue;
            end
            @(negedge clk);
            count = windows[i];
            window_end = 1'b1;
            @(negedge clk);
            window_end = 1'b0;
            count = 14'h1555;
            repeat (2) @(negedge clk);
            $display("window %0d %0d %0d", sequence_index, window_index, locked);
            window_index++;
            total++;
        end
        $display("lock_tb: %0d windows in %0d sequences", total, sequence_index - 1);
        $finish;
    end
endmodule
