module sigwren_logic #(
    parameter int BIAS_CYCLES   = 24,
    parameter int PRESET_CYCLES = 16,
    parameter int CLOSE_CYCLES  = 32
) (
    input  logic        clk,
    input  logic        rst_n,

    input  logic [4:0]  phase,
    input  logic        early,
    input  logic        above,
    input  logic        below,

    input  logic [1:0]  addr,
    input  logic [15:0] wdata,
    input  logic        we,
    output logic [15:0] rdata,

    output logic [4:0]  band,
    output logic [4:0]  trim,
    output logic [1:0]  ratio,
    output logic        cal,
    output logic        div_rst,
    output logic        bias_en,
    output logic        loop_en,
    output logic        sel_lo,
    output logic        sel_mid,
    output logic        sel_hi,

    output logic        lock,
    output logic        lost,
    output logic        cal_fail,
    output logic [3:0]  state
);

    localparam logic [3:0] RESET  = 4'd0;
    localparam logic [3:0] BIAS   = 4'd1;
    localparam logic [3:0] PRESET = 4'd2;
    localparam logic [3:0] SEARCH = 4'd3;
    localparam logic [3:0] TRIM   = 4'd4;
    localparam logic [3:0] CLOSE  = 4'd5;
    localparam logic [3:0] WATCH  = 4'd6;
    localparam logic [3:0] LOCKED = 4'd7;

    localparam logic [1:0] ADDR_CTRL   = 2'd0;
    localparam logic [1:0] ADDR_BAND   = 2'd1;
    localparam logic [1:0] ADDR_TRIM   = 2'd2;
    localparam logic [1:0] ADDR_STATUS = 2'd3;

    localparam int SETTLE_CYCLES   = 4;
    localparam int SEARCH_STEP     = 20;
    localparam int TRIM_SIDE_START = 148;
    localparam int TRIM_COMPUTE    = 296;
    localparam int TRIM_CYCLES     = 302;
    localparam int LOCK_RUN        = 64;
    localparam int LOSS_SPAN       = 64;
    localparam int DRIFT_RUN       = 32;
    localparam int INSIDE_RUN      = 64;

    // target count difference over the trim window in 32nds of a count
    localparam logic [10:0] D_TARGET_15 = 11'd1215;
    localparam logic [10:0] D_TARGET_16 = 11'd1296;
    localparam logic [10:0] D_TARGET_17 = 11'd1377;

    function automatic logic [3:0] johnson_index(input logic [4:0] code);
        case (code)
            5'b00000: johnson_index = 4'd0;
            5'b00001: johnson_index = 4'd1;
            5'b00011: johnson_index = 4'd2;
            5'b00111: johnson_index = 4'd3;
            5'b01111: johnson_index = 4'd4;
            5'b11111: johnson_index = 4'd5;
            5'b11110: johnson_index = 4'd6;
            5'b11100: johnson_index = 4'd7;
            5'b11000: johnson_index = 4'd8;
            5'b10000: johnson_index = 4'd9;
            default:  johnson_index = 4'd0;
        endcase
    endfunction

    function automatic logic johnson_legal(input logic [4:0] code);
        case (code)
            5'b00000, 5'b00001, 5'b00011, 5'b00111, 5'b01111,
            5'b11111, 5'b11110, 5'b11100, 5'b11000, 5'b10000: johnson_legal = 1'b1;
            default: johnson_legal = 1'b0;
        endcase
    endfunction

    // registers
    logic [4:0]  sync1, sync2, previous;
    logic [8:0]  timer;
    logic [2:0]  step;
    logic [10:0] count, count_mid, count_final;
    logic [4:0]  band_final;
    logic        side_high;
    logic [17:0] numerator;
    logic [22:0] remainder;
    logic [17:0] divisor;
    logic [5:0]  quotient;
    logic        overflow;
    logic [5:0]  run, quiet;
    logic        band_override_enable, trim_override_enable;
    logic        band_override_active, trim_override_active;
    logic [4:0]  band_override, trim_override;
    logic        above_sync1, above_sync2, below_sync1, below_sync2;
    logic [4:0]  above_run, below_run;
    logic        step_enable, step_pending;
    logic [7:0]  steps;
    logic        last_up;
    logic [6:0]  inside_run;
    logic        band_fail;

    // next values
    logic [3:0]  state_next;
    logic [8:0]  timer_next;
    logic [2:0]  step_next;
    logic [10:0] count_next, count_mid_next, count_final_next;
    logic [4:0]  band_final_next;
    logic        side_high_next;
    logic [17:0] numerator_next;
    logic [22:0] remainder_next;
    logic [17:0] divisor_next;
    logic [5:0]  quotient_next;
    logic        overflow_next;
    logic [5:0]  run_next, quiet_next;
    logic [1:0]  ratio_next;
    logic        band_override_enable_next, trim_override_enable_next;
    logic        band_override_active_next, trim_override_active_next;
    logic [4:0]  band_override_next, trim_override_next;
    logic [4:0]  band_next, trim_next;
    logic        lost_next, cal_fail_next, band_fail_next;
    logic [4:0]  above_run_next, below_run_next;
    logic        step_enable_next, step_pending_next;
    logic [7:0]  steps_next;
    logic        last_up_next;
    logic [6:0]  inside_run_next;

    // frequency count
    logic [3:0]  advance;
    logic        legal;
    logic [10:0] total;
    logic [6:0]  target;
    logic [9:0]  long_target;
    logic [5:0]  fine_window;
    logic [10:0] d_target;

    always_comb begin
        logic [3:0] index_now, index_before;
        index_now = johnson_index(sync2);
        index_before = johnson_index(previous);
        advance = (index_now >= index_before) ? index_now - index_before
                                              : index_now + 4'd10 - index_before;
        legal = johnson_legal(sync2);
        total = count + {7'd0, advance};

        case (ratio)
            2'd0:    begin target = 7'd60; long_target = 10'd540; fine_window = 6'd34; d_target = D_TARGET_15; end
            2'd2:    begin target = 7'd68; long_target = 10'd612; fine_window = 6'd39; d_target = D_TARGET_17; end
            default: begin target = 7'd64; long_target = 10'd576; fine_window = 6'd37; d_target = D_TARGET_16; end
        endcase
    end

    // sequencer and datapath
    always_comb begin
        logic restart, clear_lost, lose, slow, good, bad, use_neighbour;
        logic high, low, tracking, step_up, step_down, movable, settled, raise_band, lower_band;
        logic [4:0] bit_mask, kept;
        logic [10:0] error_final, error_neighbour, error_mid;
        logic signed [11:0] difference;
        logic signed [19:0] signed_numerator, wide_difference;
        logic [28:0] trial_remainder;
        logic [6:0] rounded;

        state_next = state;
        timer_next = timer + 9'd1;
        step_next = step;
        count_next = count;
        count_mid_next = count_mid;
        count_final_next = count_final;
        band_final_next = band_final;
        side_high_next = side_high;
        numerator_next = numerator;
        remainder_next = remainder;
        divisor_next = divisor;
        quotient_next = quotient;
        overflow_next = overflow;
        run_next = run;
        quiet_next = quiet;
        ratio_next = ratio;
        band_override_enable_next = band_override_enable;
        trim_override_enable_next = trim_override_enable;
        band_override_active_next = band_override_active;
        trim_override_active_next = trim_override_active;
        band_override_next = band_override;
        trim_override_next = trim_override;
        band_next = band;
        trim_next = trim;
        lost_next = lost;
        cal_fail_next = cal_fail;
        band_fail_next = band_fail;
        above_run_next = '0;
        below_run_next = '0;
        step_enable_next = step_enable;
        step_pending_next = 1'b0;
        steps_next = steps;
        last_up_next = last_up;
        inside_run_next = inside_run;

        restart = 1'b0;
        clear_lost = 1'b0;
        lose = 1'b0;
        slow = 1'b0;
        good = 1'b0;
        bad = 1'b0;
        use_neighbour = 1'b0;
        bit_mask = '0;
        kept = '0;
        error_final = '0;
        error_neighbour = '0;
        error_mid = '0;
        difference = '0;
        signed_numerator = '0;
        wide_difference = '0;
        trial_remainder = '0;
        rounded = '0;

        // register writes
        if (we) begin
            case (addr)
                ADDR_CTRL: begin
                    restart = (wdata[1:0] != ratio) || wdata[4];
                    ratio_next = wdata[1:0];
                    band_override_enable_next = wdata[2];
                    trim_override_enable_next = wdata[3];
                    step_enable_next = wdata[5];
                end
                ADDR_BAND: band_override_next = wdata[4:0];
                ADDR_TRIM: trim_override_next = wdata[4:0];
                default:   clear_lost = wdata[1];
            endcase
        end

        case (state)
            RESET: begin
                state_next = BIAS;
                timer_next = '0;
            end

            BIAS: begin
                if (timer == BIAS_CYCLES - 1) begin
                    state_next = PRESET;
                    timer_next = '0;
                end
            end

            PRESET: begin
                count_next = '0;
                step_next = '0;
                if (timer == PRESET_CYCLES - 1) begin
                    timer_next = '0;
                    band_override_active_next = band_override_enable;
                    trim_override_active_next = trim_override_enable;
                    if (trim_override_enable)
                        trim_next = trim_override;
                    if (band_override_enable) begin
                        band_next = band_override;
                        state_next = trim_override_enable ? CLOSE : TRIM;
                    end else begin
                        band_next = 5'd16;
                        state_next = SEARCH;
                    end
                end
            end

            SEARCH: begin
                count_next = (timer >= SETTLE_CYCLES) ? total : '0;
                if (timer == SEARCH_STEP - 1) begin
                    timer_next = '0;
                    count_next = '0;
                    step_next = step + 3'd1;
                    slow = total < {4'd0, target};
                    if (step < 3'd4) begin
                        bit_mask = 5'd16 >> step;
                        kept = slow ? band : band & ~bit_mask;
                        band_next = kept | (bit_mask >> 1);
                    end else if (step == 3'd4) begin
                        count_final_next = total;
                        band_final_next = band;
                        if (slow)
                            band_next = (band == 5'd31) ? band : band + 5'd1;
                        else
                            band_next = band - 5'd1;
                    end else begin
                        error_final = (count_final >= {4'd0, target}) ? count_final - {4'd0, target}
                                                                     : {4'd0, target} - count_final;
                        error_neighbour = (total >= {4'd0, target}) ? total - {4'd0, target}
                                                                    : {4'd0, target} - total;
                        use_neighbour = error_neighbour < error_final;
                        if (!use_neighbour)
                            band_next = band_final;
                        state_next = TRIM;
                    end
                end
            end

            TRIM: begin
                if ((timer >= SETTLE_CYCLES && timer < TRIM_SIDE_START)
                    || (timer >= TRIM_SIDE_START + SETTLE_CYCLES && timer < TRIM_COMPUTE))
                    count_next = total;

                if (timer == TRIM_SIDE_START - 1) begin
                    count_mid_next = total;
                    count_next = '0;
                    side_high_next = total < {1'b0, long_target};
                    error_mid = (total >= {1'b0, long_target}) ? total - {1'b0, long_target}
                                                               : {1'b0, long_target} - total;
                    if (!band_override_active && error_mid > {5'd0, fine_window}) begin
                        cal_fail_next = 1'b1;
                        band_fail_next = 1'b1;
                    end
                    if (trim_override_active) begin
                        state_next = CLOSE;
                        timer_next = '0;
                    end
                end else if (timer == TRIM_COMPUTE) begin
                    difference = side_high ? $signed({1'b0, count}) - $signed({1'b0, count_mid})
                                           : $signed({1'b0, count_mid}) - $signed({1'b0, count});
                    // The proportional step is scaled by 11/8 (down) or 3/2 (up) on the upper side and by
                    // 3/4 on the lower, because the half-window count grows as about s^0.7 above vref and
                    // s^1.3 below it.
                    wide_difference = {{8{difference[11]}}, difference};
                    if (side_high && ({wide_difference[14:0], 5'd0} > {9'd0, d_target}))
                        signed_numerator = $signed({9'd0, d_target} * 20'd11) - wide_difference * 20'sd96;
                    else if (side_high)
                        signed_numerator = $signed({9'd0, d_target} * 20'd12) - (wide_difference <<< 7);
                    else
                        signed_numerator = $signed({9'd0, d_target} * 20'd6) + (wide_difference <<< 6);
                    numerator_next = (difference > 0 && signed_numerator > 0) ? signed_numerator[17:0] : '0;
                    divisor_next = (difference > 0) ? {difference[10:0], 7'd0} : '0;
                    overflow_next = !(difference > 0);
                    quotient_next = '0;
                end else if (timer == TRIM_COMPUTE + 1) begin
                    remainder_next = trim * numerator;
                end else if (timer == TRIM_COMPUTE + 2) begin
                    // restoring division, two quotient bits a cycle
                    trial_remainder = {6'd0, remainder};
                    if (trial_remainder >= ({11'd0, divisor} << 6))
                        overflow_next = 1'b1;
                    for (int position = 5; position >= 4; position--) begin
                        if (trial_remainder >= ({11'd0, divisor} << position)) begin
                            trial_remainder = trial_remainder - ({11'd0, divisor} << position);
                            quotient_next[position] = 1'b1;
                        end
                    end
                    remainder_next = trial_remainder[22:0];
                end else if (timer == TRIM_COMPUTE + 3) begin
                    trial_remainder = {6'd0, remainder};
                    for (int position = 3; position >= 2; position--) begin
                        if (trial_remainder >= ({11'd0, divisor} << position)) begin
                            trial_remainder = trial_remainder - ({11'd0, divisor} << position);
                            quotient_next[position] = 1'b1;
                        end
                    end
                    remainder_next = trial_remainder[22:0];
                end else if (timer == TRIM_COMPUTE + 4) begin
                    trial_remainder = {6'd0, remainder};
                    for (int position = 1; position >= 0; position--) begin
                        if (trial_remainder >= ({11'd0, divisor} << position)) begin
                            trial_remainder = trial_remainder - ({11'd0, divisor} << position);
                            quotient_next[position] = 1'b1;
                        end
                    end
                    remainder_next = trial_remainder[22:0];
                end else if (timer == TRIM_CYCLES - 1) begin
                    rounded = ({1'b0, quotient} + 7'd1) >> 1;
                    if (overflow || rounded > 7'd31) begin
                        trim_next = 5'd31;
                        cal_fail_next = 1'b1;
                    end else if (rounded < 7'd1) begin
                        trim_next = 5'd1;
                        cal_fail_next = 1'b1;
                    end else begin
                        trim_next = rounded[4:0];
                    end
                    state_next = CLOSE;
                    timer_next = '0;
                end
            end

            CLOSE: begin
                if (timer == CLOSE_CYCLES - 1) begin
                    state_next = WATCH;
                    timer_next = '0;
                    run_next = '0;
                end
            end

            WATCH: begin
                timer_next = '0;
                good = (advance == 4'd1) && !early;
                run_next = good ? run + 6'd1 : '0;
                if (good && run == LOCK_RUN - 1 && !band_fail) begin
                    state_next = LOCKED;
                    quiet_next = LOSS_SPAN - 1;
                end
            end

            default: begin
                timer_next = '0;
                bad = advance != 4'd1;
                if (early || (bad && quiet <= LOSS_SPAN - 2))
                    lose = 1'b1;
                else if (bad)
                    quiet_next = '0;
                else if (quiet != LOSS_SPAN - 1)
                    quiet_next = quiet + 6'd1;
            end
        endcase

        if ((state == SEARCH || state == TRIM) && !legal)
            cal_fail_next = 1'b1;

        // restart and loss of lock
        if (clear_lost)
            lost_next = 1'b0;
        if (lose)
            lost_next = 1'b1;
        if (lose || (restart && state >= PRESET)) begin
            state_next = PRESET;
            timer_next = '0;
            count_next = '0;
            step_next = '0;
        end
        if (state_next == PRESET && timer_next == '0) begin
            cal_fail_next = 1'b0;
            band_fail_next = 1'b0;
            steps_next = '0;
            inside_run_next = INSIDE_RUN;
        end

        // drift tracking
        // A run holds at 31 while the held voltage stays outside, so a step that waited for step
        // enable is taken on the edge after the enable is written.
        high = above_sync2 && !below_sync2;
        low = below_sync2 && !above_sync2;
        tracking = (state == LOCKED) && (state_next == LOCKED);
        if (tracking && high)
            above_run_next = (above_run == DRIFT_RUN - 1) ? above_run : above_run + 5'd1;
        if (tracking && low)
            below_run_next = (below_run == DRIFT_RUN - 1) ? below_run : below_run + 5'd1;
        step_up = tracking && high && (above_run == DRIFT_RUN - 1);
        step_down = tracking && low && (below_run == DRIFT_RUN - 1);
        movable = step_enable && !band_override_active;
        settled = inside_run == INSIDE_RUN;
        raise_band = step_up && movable && (band != 5'd31) && (settled || last_up);
        lower_band = step_down && movable && (band != 5'd0) && (settled || !last_up);
        step_pending_next = (step_up || step_down) && !(raise_band || lower_band);
        if (!settled && !(state_next == PRESET && timer_next == '0))
            inside_run_next = (above_sync2 || below_sync2) ? '0 : inside_run + 7'd1;
        if (raise_band || lower_band) begin
            band_next = raise_band ? band + 5'd1 : band - 5'd1;
            if (steps != 8'd255)
                steps_next = steps + 8'd1;
            above_run_next = '0;
            below_run_next = '0;
            last_up_next = raise_band;
            inside_run_next = '0;
        end
    end

    // decoded outputs, registered with the state
    logic side_next;
    assign side_next = (state_next == TRIM) && (timer_next >= TRIM_SIDE_START)
                       && (timer_next < TRIM_COMPUTE);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sync1 <= '0;
            sync2 <= '0;
            previous <= '0;
            above_sync1 <= 1'b0;
            above_sync2 <= 1'b0;
            below_sync1 <= 1'b0;
            below_sync2 <= 1'b0;
            above_run <= '0;
            below_run <= '0;
            step_enable <= 1'b0;
            step_pending <= 1'b0;
            steps <= '0;
            last_up <= 1'b0;
            inside_run <= INSIDE_RUN;
            state <= RESET;
            timer <= '0;
            step <= '0;
            count <= '0;
            count_mid <= '0;
            count_final <= '0;
            band_final <= '0;
            side_high <= 1'b0;
            numerator <= '0;
            remainder <= '0;
            divisor <= '0;
            quotient <= '0;
            overflow <= 1'b0;
            run <= '0;
            quiet <= '0;
            ratio <= 2'd1;
            band_override_enable <= 1'b0;
            trim_override_enable <= 1'b0;
            band_override_active <= 1'b0;
            trim_override_active <= 1'b0;
            band_override <= 5'd16;
            trim_override <= 5'd16;
            band <= 5'd16;
            trim <= 5'd16;
            lost <= 1'b0;
            cal_fail <= 1'b0;
            band_fail <= 1'b0;
            div_rst <= 1'b1;
            bias_en <= 1'b0;
            cal <= 1'b1;
            loop_en <= 1'b0;
            sel_mid <= 1'b0;
            sel_hi <= 1'b0;
            sel_lo <= 1'b0;
            lock <= 1'b0;
        end else begin
            sync1 <= phase;
            sync2 <= sync1;
            previous <= sync2;
            above_sync1 <= above;
            above_sync2 <= above_sync1;
            below_sync1 <= below;
            below_sync2 <= below_sync1;
            above_run <= above_run_next;
            below_run <= below_run_next;
            step_enable <= step_enable_next;
            step_pending <= step_pending_next;
            steps <= steps_next;
            last_up <= last_up_next;
            inside_run <= inside_run_next;
            state <= state_next;
            timer <= timer_next;
            step <= step_next;
            count <= count_next;
            count_mid <= count_mid_next;
            count_final <= count_final_next;
            band_final <= band_final_next;
            side_high <= side_high_next;
            numerator <= numerator_next;
            remainder <= remainder_next;
            divisor <= divisor_next;
            quotient <= quotient_next;
            overflow <= overflow_next;
            run <= run_next;
            quiet <= quiet_next;
            ratio <= ratio_next;
            band_override_enable <= band_override_enable_next;
            trim_override_enable <= trim_override_enable_next;
            band_override_active <= band_override_active_next;
            trim_override_active <= trim_override_active_next;
            band_override <= band_override_next;
            trim_override <= trim_override_next;
            band <= band_next;
            trim <= trim_next;
            lost <= lost_next;
            cal_fail <= cal_fail_next;
            band_fail <= band_fail_next;
            div_rst <= (state_next == RESET) || (state_next == BIAS);
            bias_en <= state_next != RESET;
            cal <= state_next <= TRIM;
            loop_en <= state_next >= CLOSE;
            sel_mid <= (state_next == PRESET) || (state_next == SEARCH)
                       || ((state_next == TRIM) && !side_next);
            sel_hi <= side_next && side_high_next;
            sel_lo <= side_next && !side_high_next;
            lock <= state_next == LOCKED;
        end
    end

    // register reads
    always_comb begin
        case (addr)
            ADDR_CTRL:   rdata = {10'd0, step_enable, 1'b0, trim_override_enable, band_override_enable,
                                  ratio};
            ADDR_BAND:   rdata = {3'd0, band, 3'd0, band_override};
            ADDR_TRIM:   rdata = {3'd0, trim, 3'd0, trim_override};
            default:     rdata = {steps, state, step_pending, cal_fail, lost, lock};
        endcase
    end

endmodule
