// Pump code testbench

`timescale 1ps/1ps

module pump_code_tb;
    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        start = 1'b0;
    logic [11:0] gain = '0;
    logic [4:0]  nominal_code = '0;
    logic [15:0] nominal_gain;
    logic        done;
    logic [4:0]  code;

    garvane_pump_code dut (.clk, .rst_n, .start, .gain, .nominal_code, .nominal_gain, .done, .code);

    always #500 clk = !clk;

    // Every gain count at each nominal code the plusargs name
    int nominal, codes[$], setting, most_cycles;

    initial begin
        if (!$value$plusargs("nominal_gain=%d", nominal)) nominal = 11401;
        nominal_gain = 16'(nominal);
        codes = '{16, 20, 24, 28, 31};
        most_cycles = 0;
        #1200 rst_n = 1'b1;
        foreach (codes[i]) begin
            nominal_code = 5'(codes[i]);
            for (int count = 0; count < 4096; count++) begin
                int cycles;
                @(negedge clk);
                gain = 12'(count);
                start = 1'b1;
                @(negedge clk);
                start = 1'b0;
                gain = 12'hABC;
                cycles = 1;
                while (!done) begin
                    @(negedge clk);
                    cycles++;
                end
                if (cycles > most_cycles) most_cycles = cycles;
                $display("code %0d %0d %0d", codes[i], count, code);
            end
        end
        $display("pump_code_tb: %0d cases at nominal gain %0d, at most %0d cycles each", 5 * 4096, nominal, most_cycles);
        $finish;
    end
endmodule
