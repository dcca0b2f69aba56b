// Start-up sequencer

`timescale 1ps/1ps

module garvane_startup (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        restart,
    input  logic        test_mode,
    input  logic [2:0]  overrides,
    input  logic [7:0]  wait_units,
    input  logic [7:0]  threshold,
    input  logic [15:0] nominal_gain,
    input  logic [4:0]  nominal_code,
    input  logic [3:0]  band,
    input  logic        window_end,
    input  logic [13:0] count,
    input  logic        locked,
    input  logic        move_busy,
    input  logic        trim_done,
    output logic [3:0]  state,
    output logic        bias_en,
    output logic        hold,
    output logic        hold_mid,
    output logic        window_restart,
    output logic        long_window,
    output logic        detect,
    output logic        trim_enable,
    output logic        trim_go,
    output logic        trimming,
    output logic        clear_residue,
    output logic        band_write,
    output logic [3:0]  band_value,
    output logic        icp_write,
    output logic [4:0]  icp_value,
    output logic        gain_write,
    output logic [11:0] gain_value,
    output logic        trim_write,
    output logic        band_fail,
    output logic        lock_fail,
    output logic        sequence_lock
);
    localparam logic [3:0] IDLE     = 4'd0;
    localparam logic [3:0] SETTLE   = 4'd1;
    localparam logic [3:0] SEARCH   = 4'd2;
    localparam logic [3:0] GAIN_LOW = 4'd3;
    localparam logic [3:0] GAIN_MID = 4'd4;
    localparam logic [3:0] PUMP     = 4'd5;
    localparam logic [3:0] LOCKING  = 4'd6;
    localparam logic [3:0] TRIM     = 4'd7;
    localparam logic [3:0] LOCKED   = 4'd8;
    localparam logic [3:0] FAILED   = 4'd9;

    localparam logic [3:0] BAND_TOP      = 4'd15;
    localparam logic [6:0] LOCK_ATTEMPTS = 7'd64;

    logic [3:0]  next;
    logic [15:0] wait_left;
    logic [6:0]  windows;
    logic [13:0] low_count;
    logic        pump_start, pump_done;
    logic [4:0]  pump_code;
    logic        found;
    logic        band_override, trim_override, icp_override;

    assign found         = {6'd0, threshold} >= count;
    assign band_override = overrides[0];
    assign trim_override = overrides[1];
    assign icp_override  = overrides[2];

    // Next state
    // The bias wait also waits for a move to end, because its carries would move the
    // search's counts.
    always_comb begin
        next = state;
        if (test_mode)
            next = IDLE;
        else if (restart)
            next = SETTLE;
        else
            case (state)
                SETTLE:   if (wait_left == '0 && !move_busy)
                              next = band_override ? GAIN_LOW : SEARCH;
                SEARCH:   if (window_end)
                              next = found ? GAIN_LOW : band == '0 ? FAILED : SEARCH;
                GAIN_LOW: if (window_end) next = GAIN_MID;
                GAIN_MID: if (window_end) next = PUMP;
                PUMP:     if (pump_done) next = LOCKING;
                LOCKING:  if (locked) next = trim_override ? LOCKED : TRIM;
                          else if (windows == LOCK_ATTEMPTS) next = FAILED;
                TRIM:     if (trim_done) next = LOCKED;
                default:  ;
            endcase
    end

    // Strobes on the edge that enters a state
    assign window_restart = (next != state && (next == SEARCH || next == GAIN_LOW || next == GAIN_MID
                                               || next == LOCKING))
                            || (state == SEARCH && next == SEARCH && window_end);
    assign long_window    = state == GAIN_LOW || state == GAIN_MID;
    assign detect         = state == LOCKING || state == TRIM || state == LOCKED;
    assign clear_residue  = state == SETTLE && next != SETTLE && next != IDLE;
    assign trim_go        = state == LOCKING && next == TRIM;
    assign trimming       = state == TRIM;
    assign pump_start     = state == GAIN_MID && next == PUMP;
    assign trim_write     = state == TRIM && next == LOCKED;
    assign sequence_lock  = state == LOCKED && locked;

    // Sequencer's writes to BAND, ICP and GAIN
    logic [14:0] difference;

    assign difference = {1'b0, count} - {1'b0, low_count};
    assign gain_value = difference[14] ? 12'd0 : difference[13:12] != 2'd0 ? 12'hFFF : difference[11:0];
    assign gain_write = pump_start;

    always_comb begin
        band_write = 1'b0;
        band_value = band;
        if (!band_override && next == SEARCH) begin
            if (state != SEARCH) begin
                band_write = 1'b1;
                band_value = BAND_TOP;
            end else if (window_end) begin
                band_write = 1'b1;
                band_value = band - 4'd1;
            end
        end
    end

    logic settle_entry;

    assign settle_entry = next == SETTLE && (state != SETTLE || restart);
    assign icp_write    = !icp_override && (settle_entry || (state == PUMP && next == LOCKING));
    assign icp_value    = settle_entry ? nominal_code : pump_code;

    garvane_pump_code pump (
        .clk, .rst_n,
        .start(pump_start),
        .gain(gain_value),
        .nominal_code, .nominal_gain,
        .done(pump_done),
        .code(pump_code)
    );

    // State, counters and flags
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state     <= IDLE;
            wait_left <= '0;
            windows   <= '0;
            low_count <= '0;
            band_fail <= 1'b0;
            lock_fail <= 1'b0;
        end else begin
            state <= next;

            if (settle_entry)
                wait_left <= {wait_units, 8'd0};
            else if (wait_left != '0)
                wait_left <= wait_left - 16'd1;

            if (state != LOCKING)
                windows <= '0;
            else if (window_end && windows != LOCK_ATTEMPTS)
                windows <= windows + 7'd1;

            if (state == GAIN_LOW && window_end)
                low_count <= count;

            if (next == IDLE || next == SETTLE) begin
                band_fail <= 1'b0;
                lock_fail <= 1'b0;
            end else if (next == FAILED && state == SEARCH) begin
                band_fail <= 1'b1;
            end else if (next == FAILED && state == LOCKING) begin
                lock_fail <= 1'b1;
            end
        end

    // Analog controls, registered from the next state
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            bias_en     <= 1'b0;
            hold        <= 1'b0;
            hold_mid    <= 1'b0;
            trim_enable <= 1'b0;
        end else begin
            bias_en     <= next != IDLE;
            hold        <= next == SETTLE || next == SEARCH || next == GAIN_LOW || (next == FAILED && hold);
            hold_mid    <= next == GAIN_MID || next == PUMP;
            trim_enable <= next != IDLE && next != SETTLE;
        end
endmodule
