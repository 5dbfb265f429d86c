// Bang-bang loop filter

module bb_filter #(
    parameter logic [17:0] INTEGRAL_RESET = 18'd131072,
    parameter logic [9:0]  SIGMA_RESET    = 10'd0,
    parameter logic [1:0]  GEAR_RESET     = 2'd0,
    parameter logic [7:0]  FINE_RESET     = INTEGRAL_RESET[17:10],
    parameter logic        P_RESET        = 1'b0,
    parameter logic        EARLY_RESET    = 1'b0
) (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        early,
    input  logic        run,
    input  logic        allow_shift,
    input  logic        backoff,
    input  logic        load,
    input  logic [17:0] load_integral,
    input  logic [39:0] gear_settings,
    output logic [7:0]  fine,
    output logic        p,
    output logic [1:0]  gear,
    output logic        tracking,
    output logic [17:0] integral,
    output logic        sign,
    output logic        shifted,
    output logic        railed
);

    localparam logic [1:0] TRACKING_GEAR = 2'd3;
    localparam logic [1:0] P_GEAR        = 2'd2;
    localparam int         WINDOW        = 64;
    localparam logic [9:0] P_REACH       = 10'd2;

    // Retime the detector sign
    // The sense amplifier resolves late near lock, so its output is taken on the falling edge.
    // Only the candidate select below may follow this flop, because the path has half a cycle.
    logic early_retimed;

    always_ff @(negedge ref_clk or negedge rst_n)
        if (!rst_n)
            early_retimed <= EARLY_RESET;
        else
            early_retimed <= early;

    // Unpack the gear settings
    function automatic logic [5:0] gear_kp(input logic [39:0] settings, input logic [1:0] g);
        return settings[10 * g +: 6];
    endfunction

    function automatic logic [3:0] gear_ki_log(input logic [39:0] settings, input logic [1:0] g);
        logic [3:0] value;
        value = settings[10 * g + 6 +: 4];
        return (value > 4'd10) ? 4'd10 : value;
    endfunction

    logic [9:0]  sigma;
    logic [17:0] dwell;
    logic [1:0]  changes;
    logic [4:0]  run_length;
    logic [5:0]  window_count;
    logic [7:0]  window_sum;
    logic        window_ok_last;
    logic        balanced;

    // Carry the fraction with the sigma-delta
    logic [10:0] sigma_sum;
    logic [8:0]  base;

    assign sigma_sum = {1'b0, sigma} + {1'b0, integral[9:0]};
    assign base      = {1'b0, integral[17:10]} + {8'd0, sigma_sum[10]};

    // Decide when the present gear may hand over
    logic [5:0]  kp_now;
    logic [3:0]  ki_log_now;
    logic [17:0] ki_now;
    logic [17:0] time_constant;
    logic [17:0] dwell_limit;
    logic        shift_ready;
    logic        window_done;
    logic [6:0]  window_magnitude;
    logic        ready_now;

    assign kp_now        = gear_kp(gear_settings, gear);
    assign ki_log_now    = gear_ki_log(gear_settings, gear);
    assign ki_now        = 18'd1 << (4'd10 - ki_log_now);
    assign time_constant = {12'd0, kp_now} << ki_log_now;
    logic [17:0] dwell_limit_next;

    assign dwell_limit_next = time_constant + (time_constant << 1);
    assign tracking      = (gear == TRACKING_GEAR);
    assign ready_now     = !tracking && allow_shift && (dwell >= dwell_limit || balanced);


    // Compute the next state for either sign
    // Both candidates come from the registered state, so the retimed sign only picks one of them.
    logic [17:0] next_integral [2];
    logic [1:0]  next_gear     [2];
    logic [7:0]  next_fine     [2];
    logic        next_p        [2];
    logic        next_shift    [2];
    logic [17:0] next_dwell    [2];
    logic [1:0]  next_changes  [2];
    logic [4:0]  next_run      [2];

    for (genvar c = 0; c < 2; c++) begin : candidate
        localparam logic SIGN = c[0];

        logic        change;
        logic [5:0]  kp;
        logic [9:0]  code_sum;
        logic [18:0] integral_step;

        assign change        = (SIGN != sign);
        assign next_shift[c] = run && ((backoff && gear != 2'd0) || (shift_ready && change));
        assign next_gear[c]  = !next_shift[c] ? gear : backoff ? gear - 2'd1 : gear + 2'd1;
        assign kp            = (next_gear[c] == TRACKING_GEAR) ? 6'd0 : gear_kp(gear_settings, next_gear[c]);
        assign code_sum      = SIGN ? {1'b0, base} - {4'd0, kp} : {1'b0, base} + {4'd0, kp};
        assign next_fine[c]  = code_sum[9] ? 8'd0 : code_sum[8] ? 8'd255 : code_sum[7:0];
        assign next_p[c]     = (next_gear[c] >= P_GEAR) && !SIGN;

        assign integral_step    = SIGN ? {1'b0, integral} - {1'b0, ki_now} : {1'b0, integral} + {1'b0, ki_now};
        assign next_integral[c] = next_shift[c]  ? integral
                                : integral_step[18] ? (SIGN ? 18'd0 : 18'h3ffff)
                                : integral_step[17:0];

        // Count the dwell only while the sign keeps changing
        // A long run means a slew or a wide phase swing, which the time constant does not describe.
        assign next_changes[c] = (change && changes != 2'd2) ? changes + 2'd1 : changes;
        assign next_run[c]     = change ? 5'd0 : (run_length == 5'd31) ? run_length : run_length + 5'd1;
        assign next_dwell[c]   = next_shift[c] ? 18'd0
                               : (dwell == 18'h3ffff || run_length == 5'd31) ? dwell
                               : (gear != 2'd0 || changes == 2'd2) ? dwell + 18'd1
                               : dwell;
    end

    // Judge the sign balance of each window
    // The magnitude is registered at the end of the window and judged on the next cycle.
    logic [7:0]  window_next;
    logic [12:0] window_weight;
    logic [9:0]  reach;
    logic        window_ok;

    assign window_next      = window_sum + (sign ? 8'd1 : 8'hff);
    assign window_weight    = {6'd0, window_magnitude} * {7'd0, kp_now};
    assign reach            = (gear + 2'd1 == TRACKING_GEAR) ? P_REACH
                            : {1'b0, gear_kp(gear_settings, gear + 2'd1), 3'd0};
    assign window_ok        = (window_weight <= {3'd0, reach});

    // Update the state
    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) begin
            integral         <= INTEGRAL_RESET;
            sigma            <= SIGMA_RESET;
            gear             <= GEAR_RESET;
            fine             <= FINE_RESET;
            p                <= P_RESET;
            sign             <= EARLY_RESET;
            shifted          <= 1'b0;
            dwell            <= '0;
            changes          <= '0;
            run_length       <= '0;
            window_count     <= '0;
            window_sum       <= '0;
            window_ok_last   <= 1'b0;
            balanced         <= 1'b0;
            shift_ready      <= 1'b0;
            dwell_limit      <= '1;
            window_done      <= 1'b0;
            window_magnitude <= '0;
        end else if (load) begin
            integral         <= load_integral;
            sigma            <= '0;
            gear             <= '0;
            fine             <= load_integral[17:10];
            p                <= 1'b0;
            sign             <= early_retimed;
            shifted          <= 1'b0;
            dwell            <= '0;
            changes          <= '0;
            run_length       <= '0;
            window_count     <= '0;
            window_sum       <= '0;
            window_ok_last   <= 1'b0;
            balanced         <= 1'b0;
            shift_ready      <= 1'b0;
            dwell_limit      <= '1;
            window_done      <= 1'b0;
        end else if (run) begin
            integral   <= early_retimed ? next_integral[1] : next_integral[0];
            gear       <= early_retimed ? next_gear[1]     : next_gear[0];
            fine       <= early_retimed ? next_fine[1]     : next_fine[0];
            p          <= early_retimed ? next_p[1]        : next_p[0];
            shifted    <= early_retimed ? next_shift[1]    : next_shift[0];
            dwell      <= early_retimed ? next_dwell[1]    : next_dwell[0];
            changes    <= early_retimed ? next_changes[1]  : next_changes[0];
            run_length <= early_retimed ? next_run[1]      : next_run[0];
            sigma      <= sigma_sum[9:0];
            sign       <= early_retimed;

            // Restart the windows in each new gear
            // They restart on the cycle after the shift, so that only shift_ready follows the retimed sign.
            if (shifted) begin
                shift_ready    <= 1'b0;
                dwell_limit    <= '1;
                window_count   <= '0;
                window_sum     <= '0;
                window_done    <= 1'b0;
                window_ok_last <= 1'b0;
                balanced       <= 1'b0;
            end else begin
                shift_ready  <= (early_retimed ? next_shift[1] : next_shift[0]) ? 1'b0 : ready_now;
                dwell_limit  <= dwell_limit_next;
                window_done  <= (window_count == 6'(WINDOW - 1));
                window_count <= window_count + 6'd1;
                if (window_count == 6'(WINDOW - 1)) begin
                    window_magnitude <= window_next[7] ? 7'(-window_next) : window_next[6:0];
                    window_sum       <= '0;
                end else
                    window_sum <= window_next;
                if (window_done) begin
                    window_ok_last <= window_ok;
                    balanced       <= window_ok && window_ok_last;
                end
            end
        end else begin
            sign        <= early_retimed;
            shifted     <= 1'b0;
            shift_ready <= 1'b0;
            window_done <= 1'b0;
        end

    // Flag a mean code at either end of the DAC
    assign railed = (integral[17:10] == 8'd0) || (integral[17:10] == 8'd255);

endmodule
