// Behavioural divider
`timescale 1fs/1fs
module divider_model (
    input  logic clk,
    input  logic p5, p4, p3, p2, p1, p0,
    output logic fb,
    output logic fb1,
    output logic dwin
);
    logic [5:0] count = 6'd0;
    wire  [5:0] ratio = {p5, p4, p3, p2, p1, p0};

    initial begin
        fb = 1'b0;
        fb1 = 1'b0;
    end

    // Compare against p late in the period, as the modulus chain does
    always @(posedge clk) begin
        if (count + 6'd1 >= ratio) begin
            count <= 6'd0;
            fb <= 1'b1;
        end else begin
            count <= count + 6'd1;
            if (count + 6'd1 >= (ratio >> 1))
                fb <= 1'b0;
        end
        fb1 <= fb;
    end

    assign dwin = fb & ~fb1;
endmodule
