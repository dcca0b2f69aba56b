// Pump code from the gain count

`timescale 1ps/1ps

module garvane_pump_code (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [11:0] gain,
    input  logic [4:0]  nominal_code,
    input  logic [15:0] nominal_gain,
    output logic        done,
    output logic [4:0]  code
);
    localparam logic [5:0] UNITS_LOW  = 6'd17;
    localparam logic [5:0] UNITS_HIGH = 6'd32;

    // Scale the pump current, in units of code + 1
    // The current is (nominal_code + 1) nominal_gain / gain units, rounded half up and held to
    // codes 16 to 31. nominal_gain is in 1/64 of a count, so u counts down from 32 while
    // 32 (2u - 1) gain exceeds the scaled nominal, and stops at the rounded quotient.
    logic [21:0] nominal;
    logic [17:0] product;
    logic [11:0] gain_held;
    logic [5:0]  units;
    logic        running;

    assign nominal = 22'({1'b0, nominal_code} + 6'd1) * 22'(nominal_gain);
    assign code    = 5'(units - 6'd1);

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            running   <= 1'b0;
            done      <= 1'b0;
            units     <= UNITS_LOW;
            product   <= '0;
            gain_held <= '0;
        end else begin
            done <= 1'b0;
            if (start) begin
                running   <= gain != 12'd0;
                done      <= gain == 12'd0;
                units     <= gain == 12'd0 ? UNITS_LOW : UNITS_HIGH;
                product   <= {gain, 6'd0} - {6'd0, gain};
                gain_held <= gain;
            end else if (running) begin
                if (units == UNITS_LOW || {product, 5'd0} <= 23'(nominal)) begin
                    running <= 1'b0;
                    done    <= 1'b1;
                end else begin
                    units   <= units - 6'd1;
                    product <= product - {5'd0, gain_held, 1'b0};
                end
            end
        end
endmodule
