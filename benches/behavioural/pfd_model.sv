// Behavioural tristate detector and bang-bang sampler
`timescale 1fs/1fs
module pfd_model #(
    parameter integer RESET_DELAY_FS = 35000
) (
    input  logic ref_clk,
    input  logic fb_clk,
    output logic up,
    output logic dn
);
    logic reset;

    initial begin
        up = 1'b0;
        dn = 1'b0;
        reset = 1'b0;
    end

    always @(posedge ref_clk or posedge reset)
        up <= reset ? 1'b0 : 1'b1;
    always @(posedge fb_clk or posedge reset)
        dn <= reset ? 1'b0 : 1'b1;

    // Both high clears both after the reset delay
    always @(up, dn)
        reset <= #(RESET_DELAY_FS) (up & dn);
endmodule

module bang_bang_model (
    input  logic ref_clk,
    input  logic fb,
    input  logic fb1,
    input  logic sel,
    output logic q
);
    initial q = 1'b0;
    always @(posedge ref_clk)
        q <= sel ? fb1 : fb;
endmodule
