// Register file

`timescale 1ps/1ps

module garvane_regs (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [4:0]  address,
    input  logic [7:0]  write_data,
    input  logic        write,
    output logic [7:0]  read_data,
    input  logic [7:0]  status,
    input  logic [6:0]  residue,
    input  logic [3:0]  state,
    input  logic [4:0]  ratio,
    input  logic        band_write,
    input  logic [3:0]  band_value,
    input  logic        icp_write,
    input  logic [4:0]  icp_value,
    input  logic        gain_write,
    input  logic [11:0] gain_value,
    input  logic        trim_write,
    input  logic [7:0]  trim_value,
    input  logic [7:0]  offset_value,
    output logic [3:0]  band,
    output logic [7:0]  trim,
    output logic [4:0]  icp,
    output logic [2:0]  overrides,
    output logic [7:0]  pairs,
    output logic        restart,
    output logic        test_mode,
    output logic [6:0]  residue_preset,
    output logic [7:0]  wait_units,
    output logic [7:0]  threshold,
    output logic [15:0] nominal_gain,
    output logic [4:0]  nominal_code
);
    localparam logic [4:0] ADDR_STATUS       = 5'h00;
    localparam logic [4:0] ADDR_BAND         = 5'h01;
    localparam logic [4:0] ADDR_TRIM         = 5'h02;
    localparam logic [4:0] ADDR_ICP          = 5'h03;
    localparam logic [4:0] ADDR_CONTROL      = 5'h04;
    localparam logic [4:0] ADDR_RESIDUE      = 5'h05;
    localparam logic [4:0] ADDR_TEST         = 5'h06;
    localparam logic [4:0] ADDR_GAIN         = 5'h07;
    localparam logic [4:0] ADDR_OFFSET       = 5'h08;
    localparam logic [4:0] ADDR_THRESHOLD    = 5'h09;
    localparam logic [4:0] ADDR_WAIT         = 5'h0A;
    localparam logic [4:0] ADDR_GAIN_HIGH    = 5'h0B;
    localparam logic [4:0] ADDR_NOMINAL      = 5'h0C;
    localparam logic [4:0] ADDR_NOMINAL_HIGH = 5'h0D;
    localparam logic [4:0] ADDR_STATE        = 5'h0E;
    localparam logic [4:0] ADDR_ICP20        = 5'h10;
    localparam logic [4:0] ADDR_ICP31        = 5'h1B;

    localparam int RESTART_BIT = 3;

    function automatic logic [7:0] reset_value(input logic [4:0] index);
        case (index)
            ADDR_BAND:         return 8'd8;
            ADDR_TRIM:         return 8'd128;
            ADDR_ICP:          return 8'd24;
            ADDR_CONTROL:      return 8'h80;
            ADDR_THRESHOLD:    return 8'd240;
            ADDR_WAIT:         return 8'd64;
            ADDR_NOMINAL:      return 8'h89;
            ADDR_NOMINAL_HIGH: return 8'h2C;
            default:           return index >= ADDR_ICP20 && index <= ADDR_ICP31 ? 8'd24 : 8'd0;
        endcase
    endfunction

    function automatic logic writable(input logic [4:0] index);
        return !(index == ADDR_STATUS || index == ADDR_GAIN || index == ADDR_OFFSET
                 || index == ADDR_GAIN_HIGH || index == ADDR_STATE);
    endfunction

    // Bus writes, then the start-up sequencer's results
    logic [7:0] registers [32];

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            for (int i = 0; i < 32; i++)
                registers[i] <= reset_value(5'(i));
            restart <= 1'b0;
        end else begin
            restart <= write && address == ADDR_CONTROL && write_data[RESTART_BIT];
            if (write && writable(address))
                registers[address] <= write_data;
            registers[ADDR_CONTROL][RESTART_BIT] <= 1'b0;
            if (band_write)
                registers[ADDR_BAND] <= {4'd0, band_value};
            if (icp_write)
                registers[ADDR_ICP] <= {3'd0, icp_value};
            if (gain_write) begin
                registers[ADDR_GAIN]      <= gain_value[7:0];
                registers[ADDR_GAIN_HIGH] <= {4'd0, gain_value[11:8]};
            end
            if (trim_write) begin
                registers[ADDR_TRIM]   <= trim_value;
                registers[ADDR_OFFSET] <= offset_value;
            end
        end

    always_comb
        case (address)
            ADDR_STATUS:  read_data = status;
            ADDR_RESIDUE: read_data = {1'b0, residue};
            ADDR_STATE:   read_data = {4'd0, state};
            default:      read_data = registers[address];
        endcase

    // Fields
    assign band           = registers[ADDR_BAND][3:0];
    assign trim           = registers[ADDR_TRIM];
    assign icp            = registers[ADDR_ICP][4:0];
    assign overrides      = registers[ADDR_CONTROL][2:0];
    assign pairs          = {registers[ADDR_CONTROL][7:4], 4'd0};
    assign test_mode      = registers[ADDR_TEST][0];
    assign residue_preset = registers[ADDR_RESIDUE][6:0];
    assign wait_units     = registers[ADDR_WAIT];
    assign threshold      = registers[ADDR_THRESHOLD];
    assign nominal_gain   = {registers[ADDR_NOMINAL_HIGH], registers[ADDR_NOMINAL]};
    assign nominal_code   = registers[ADDR_ICP20 + (ratio - 5'd20)][4:0];
endmodule
