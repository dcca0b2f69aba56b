// Two-state trim

`timescale 1ps/1ps

module garvane_trim (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       bb,
    input  logic [7:0] trim_start,
    input  logic [7:0] pairs,
    output logic       active,
    output logic       state_b,
    output logic [7:0] trim,
    output logic [7:0] offset,
    output logic       done,
    output logic       cal_fail,
    output logic [7:0] trim_result,
    output logic [7:0] offset_result
);
    localparam logic [8:0] STATE_LAST       = 9'd319;
    localparam logic [8:0] SAMPLED_FIRST    = 9'd192;
    localparam logic [7:0] SIGN_ONES        = 8'd64;
    localparam logic [5:0] FINE_RUN         = 6'd32;
    localparam logic [5:0] RUN_MAX          = 6'd63;
    localparam logic [7:0] FINE_PAIRS_LEAST = 8'd32;
    localparam logic [5:0] REVERSAL_PAIRS   = 6'd32;
    localparam logic [3:0] DIVIDE_LAST      = 4'd8;

    // Accumulators are in sixteenths of a code
    localparam logic signed [13:0] OFFSET_LOW  = -14'sd2048;
    localparam logic signed [13:0] OFFSET_HIGH = 14'sd2032;
    localparam logic signed [13:0] TRIM_LOW    = 14'sd0;
    localparam logic signed [13:0] TRIM_HIGH   = 14'sd4080;

    // Steps 0 to 4 are 16 >> step codes, step 5 is 1/16 of a code
    localparam logic [2:0] STEP_ONE  = 3'd4;
    localparam logic [2:0] STEP_FINE = 3'd5;

    localparam logic [1:0] IDLE     = 2'd0;
    localparam logic [1:0] RUNNING  = 2'd1;
    localparam logic [1:0] DIVIDING = 2'd2;
    localparam logic [1:0] ENDED    = 2'd3;

    // Search rule of one leg
    function automatic logic [5:0] next_run(input logic started, input logic last, input logic [5:0] run,
                                            input logic lead);
        if (!started || lead != last)
            return 6'd1;
        return run == RUN_MAX ? RUN_MAX : run + 6'd1;
    endfunction

    function automatic logic [2:0] next_step(input logic started, input logic last, input logic [2:0] step,
                                             input logic [5:0] run_next, input logic lead);
        logic [2:0] halved;
        halved = started && lead != last && step != STEP_FINE ? step + 3'd1 : step;
        return halved == STEP_FINE && run_next > FINE_RUN ? STEP_ONE : halved;
    endfunction

    function automatic logic [11:0] stepped(input logic signed [13:0] value, input logic [2:0] step,
                                            input logic lead, input logic signed [13:0] low,
                                            input logic signed [13:0] high);
        logic signed [13:0] size, moved;
        case (step)
            3'd0:    size = 14'sd256;
            3'd1:    size = 14'sd128;
            3'd2:    size = 14'sd64;
            3'd3:    size = 14'sd32;
            3'd4:    size = 14'sd16;
            default: size = 14'sd1;
        endcase
        moved = lead ? value - size : value + size;
        if (moved < low)
            moved = low;
        else if (moved > high)
            moved = high;
        return moved[11:0];
    endfunction

    logic [1:0] mode;
    logic [8:0] cycle;
    logic [7:0] pair, pairs_held;
    logic       state_b_held;

    assign active  = mode == RUNNING;
    assign done    = mode == ENDED;
    assign state_b = active && state_b_held;

    // Count the state's last 128 samples
    // bb on the edge that ends cycle k is the sampler's decision on the edge that
    // began it, so a state's last sample arrives on the edge that starts the next
    // state, and the legs step on that same edge.
    logic [7:0] ones, ones_total;
    logic       lead, lead_a;
    logic       state_end, pair_end, last_pair;

    assign ones_total = ones + {7'd0, bb};
    assign lead       = ones_total >= SIGN_ONES;
    assign state_end  = active && cycle == STATE_LAST;
    assign pair_end   = state_end && state_b_held;
    assign last_pair  = pair == pairs_held - 8'd1;

    // Step the offset leg on state A's sign
    logic signed [11:0] offset_value;
    logic signed [13:0] offset_wide;
    logic [11:0]        offset_next;
    logic [2:0]         offset_step, offset_step_next;
    logic [5:0]         offset_run, offset_run_next;
    logic               offset_started, offset_last, offset_railed;

    assign offset_wide      = {{2{offset_value[11]}}, offset_value};
    assign offset_run_next  = next_run(offset_started, offset_last, offset_run, lead_a);
    assign offset_step_next = next_step(offset_started, offset_last, offset_step, offset_run_next, lead_a);
    assign offset_next      = stepped(offset_wide, offset_step_next, lead_a, OFFSET_LOW, OFFSET_HIGH);
    assign offset_railed    = offset_wide <= OFFSET_LOW || offset_wide >= OFFSET_HIGH;

    // Step the trim on state B's sign while the offset leg steps by 1/16
    // Both outcomes are formed from registers and the state's last sample only
    // picks one, because bb can settle as late as half a cycle before the edge.
    logic [11:0]        trim_value;
    logic signed [13:0] trim_wide;
    logic [11:0]        trim_next, trim_next_lead, trim_next_lag;
    logic [2:0]         trim_step, trim_step_next, trim_step_lead, trim_step_lag;
    logic [5:0]         trim_run, trim_run_next, trim_run_lead, trim_run_lag;
    logic [19:0]        fine_sum, fine_sum_next, fine_sum_lead, fine_sum_lag;
    logic [7:0]         fine_pairs;
    logic               trim_started, trim_last, trim_railed;
    logic               trim_update;

    assign trim_wide      = {2'b00, trim_value};
    assign trim_run_lead  = next_run(trim_started, trim_last, trim_run, 1'b1);
    assign trim_run_lag   = next_run(trim_started, trim_last, trim_run, 1'b0);
    assign trim_step_lead = next_step(trim_started, trim_last, trim_step, trim_run_lead, 1'b1);
    assign trim_step_lag  = next_step(trim_started, trim_last, trim_step, trim_run_lag, 1'b0);
    assign trim_next_lead = stepped(trim_wide, trim_step_lead, 1'b1, TRIM_LOW, TRIM_HIGH);
    assign trim_next_lag  = stepped(trim_wide, trim_step_lag, 1'b0, TRIM_LOW, TRIM_HIGH);

    // Sum the fine pairs with a half each
    assign fine_sum_lead = fine_sum + {8'd0, trim_next_lead + 12'd8};
    assign fine_sum_lag  = fine_sum + {8'd0, trim_next_lag + 12'd8};

    // Take the outcome of the sign
    assign trim_run_next  = lead ? trim_run_lead : trim_run_lag;
    assign trim_step_next = lead ? trim_step_lead : trim_step_lag;
    assign trim_next      = lead ? trim_next_lead : trim_next_lag;
    assign fine_sum_next  = lead ? fine_sum_lead : fine_sum_lag;
    assign trim_railed    = trim_wide <= TRIM_LOW || trim_wide >= TRIM_HIGH;
    assign trim_update    = pair_end && offset_step_next == STEP_FINE;

    // Dither the fractions
    logic [3:0] offset_phase, trim_phase;
    logic [4:0] offset_carry, trim_carry;

    assign offset_carry = {1'b0, offset_phase} + {1'b0, offset_value[3:0]};
    assign trim_carry   = {1'b0, trim_phase} + {1'b0, trim_value[3:0]};

    assign offset = active ? offset_value[11:4] + {7'd0, offset_carry[4]} : 8'd0;
    assign trim   = active ? trim_value[11:4] + {7'd0, trim_carry[4]}
                  : done ? trim_result : trim_value[11:4];

    // Age state A's last lead and last lag
    logic [5:0] since_lead, since_lag;
    logic       stalled;

    assign stalled = since_lead >= REVERSAL_PAIRS || since_lag >= REVERSAL_PAIRS;

    // Divide for the mean
    logic [3:0]  divide_step;
    logic [19:0] remainder;
    logic [18:0] divisor;
    logic [6:0]  quotient;
    logic [7:0]  quotient_next;
    logic        fits;

    assign fits          = {1'b0, divisor} <= remainder;
    assign quotient_next = {quotient, fits};

    // Sequence the pairs
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            mode           <= IDLE;
            cycle          <= 9'd0;
            pair           <= 8'd0;
            pairs_held     <= 8'd0;
            state_b_held   <= 1'b0;
            ones           <= 8'd0;
            lead_a         <= 1'b0;
            offset_value   <= 12'sd0;
            offset_step    <= 3'd0;
            offset_run     <= 6'd0;
            offset_started <= 1'b0;
            offset_last    <= 1'b0;
            trim_value     <= 12'd2048;
            trim_step      <= 3'd0;
            trim_run       <= 6'd0;
            trim_started   <= 1'b0;
            trim_last      <= 1'b0;
            offset_phase   <= 4'd0;
            trim_phase     <= 4'd0;
            fine_sum       <= 20'd0;
            fine_pairs     <= 8'd0;
            since_lead     <= REVERSAL_PAIRS;
            since_lag      <= REVERSAL_PAIRS;
            divide_step    <= 4'd0;
            remainder      <= 20'd0;
            divisor        <= 19'd0;
            quotient       <= 7'd0;
            cal_fail       <= 1'b0;
            trim_result    <= 8'd128;
            offset_result  <= 8'd0;
        end else if (start) begin
            mode           <= pairs == 8'd0 ? DIVIDING : RUNNING;
            cycle          <= 9'd0;
            pair           <= 8'd0;
            pairs_held     <= pairs;
            state_b_held   <= 1'b0;
            ones           <= 8'd0;
            offset_value   <= 12'sd0;
            offset_step    <= 3'd0;
            offset_run     <= 6'd0;
            offset_started <= 1'b0;
            offset_last    <= 1'b0;
            trim_value     <= {trim_start, 4'd0};
            trim_step      <= 3'd0;
            trim_run       <= 6'd0;
            trim_started   <= 1'b0;
            trim_last      <= 1'b0;
            offset_phase   <= 4'd0;
            trim_phase     <= 4'd0;
            fine_sum       <= 20'd0;
            fine_pairs     <= 8'd0;
            since_lead     <= REVERSAL_PAIRS;
            since_lag      <= REVERSAL_PAIRS;
            divide_step    <= 4'd0;
            cal_fail       <= 1'b0;
        end else begin
            case (mode)
                RUNNING: begin
                    if (state_end) begin
                        cycle        <= 9'd0;
                        state_b_held <= !state_b_held;
                        ones         <= 8'd0;
                        offset_phase <= 4'd0;
                        trim_phase   <= 4'd0;
                    end else begin
                        cycle        <= cycle + 9'd1;
                        offset_phase <= offset_carry[3:0];
                        trim_phase   <= trim_carry[3:0];
                        if (cycle >= SAMPLED_FIRST)
                            ones <= ones_total;
                    end

                    if (state_end && !state_b_held)
                        lead_a <= lead;

                    if (pair_end) begin
                        pair           <= pair + 8'd1;
                        offset_value   <= offset_next;
                        offset_step    <= offset_step_next;
                        offset_run     <= offset_run_next;
                        offset_started <= 1'b1;
                        offset_last    <= lead_a;

                        if (last_pair) begin
                            mode        <= DIVIDING;
                            divide_step <= 4'd0;
                        end

                        if (lead_a) begin
                            since_lead <= 6'd0;
                            since_lag  <= since_lag == REVERSAL_PAIRS ? REVERSAL_PAIRS : since_lag + 6'd1;
                        end else begin
                            since_lag  <= 6'd0;
                            since_lead <= since_lead == REVERSAL_PAIRS ? REVERSAL_PAIRS : since_lead + 6'd1;
                        end
                    end

                    // Only a leg on 1/16 holds fine pairs, so any other step drops them
                    if (trim_update) begin
                        trim_value   <= trim_next;
                        trim_step    <= trim_step_next;
                        trim_run     <= trim_run_next;
                        trim_started <= 1'b1;
                        trim_last    <= lead;
                        if (trim_step_next == STEP_FINE) begin
                            fine_sum   <= fine_sum_next;
                            fine_pairs <= fine_pairs + 8'd1;
                        end else begin
                            fine_sum   <= 20'd0;
                            fine_pairs <= 8'd0;
                        end
                    end
                end

                DIVIDING: begin
                    divide_step <= divide_step + 4'd1;
                    if (divide_step == 4'd0) begin
                        remainder <= fine_sum;
                        divisor   <= {fine_pairs, 11'd0};
                        quotient  <= 7'd0;
                    end else begin
                        if (fits)
                            remainder <= remainder - {1'b0, divisor};
                        divisor  <= divisor >> 1;
                        quotient <= quotient_next[6:0];
                    end

                    // End on the mean of the fine pairs, or on the rail
                    if (divide_step == DIVIDE_LAST) begin
                        mode          <= ENDED;
                        trim_result   <= trim_railed ? trim_value[11:4]
                                       : fine_pairs != 8'd0 ? quotient_next
                                       : trim_value[11:4] + {7'd0, trim_value[3]};
                        offset_result <= offset_value[11:4] + {7'd0, offset_value[3]};
                        cal_fail      <= trim_railed || offset_railed || stalled
                                       || fine_pairs < FINE_PAIRS_LEAST;
                    end
                end

                default: ;
            endcase
        end
endmodule
