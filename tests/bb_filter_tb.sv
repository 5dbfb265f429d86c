// Loop filter testbench

`timescale 1ns/1ps

module bb_filter_tb;

    localparam real PERIOD_NS  = 10.0;
    localparam real BETA_PS    = 1.25;
    localparam real P_WEIGHT   = 0.2;
    localparam int  LAST_GEAR  = 3;
    localparam int  WINDOW     = 64;

    // Gears 0 to 3 as {Ki exponent, Kp}: (24, 1), (8, 1/8), (1, 1/32), tracking with 1/1024
    localparam logic [39:0] GEARS = {4'd10, 6'd0, 4'd5, 6'd1, 4'd3, 6'd8, 4'd0, 6'd24};

    int passed = 0;
    int failed = 0;

    task automatic check(input bit condition, input string what);
        if (condition)
            passed++;
        else begin
            failed++;
            $display("FAIL at %t: %s", $realtime, what);
        end
    endtask

    // Drive the reference clock
    logic ref_clk = 1'b0;
    always #(PERIOD_NS / 2) ref_clk = ~ref_clk;

    // Instantiate a filter at the product defaults
    logic        acq_rst_n;
    logic        acq_early = 1'b0;
    logic        acq_shift = 1'b0;
    logic        acq_load = 1'b0;
    logic [7:0]  acq_fine;
    logic        acq_p;
    logic [1:0]  acq_gear;
    logic        acq_tracking;
    logic [17:0] acq_integral;
    logic        acq_sign, acq_shifted, acq_railed;

    bb_filter acq (
        .ref_clk      (ref_clk),
        .rst_n        (acq_rst_n),
        .early        (acq_early),
        .run          (1'b1),
        .allow_shift  (acq_shift),
        .backoff      (1'b0),
        .load         (acq_load),
        .load_integral(18'd100 << 10),
        .gear_settings(GEARS),
        .fine         (acq_fine),
        .p            (acq_p),
        .gear         (acq_gear),
        .tracking     (acq_tracking),
        .integral     (acq_integral),
        .sign         (acq_sign),
        .shifted      (acq_shifted),
        .railed       (acq_railed)
    );

    // Start four filters in tracking at 100 plus each quarter code
    logic       trk_rst_n;
    logic       trk_early = 1'b0;
    logic [7:0] trk_fine[4];
    logic       trk_p[4];

    for (genvar q = 0; q < 4; q++) begin : quarter
        logic [1:0]  gear;
        logic        tracking;
        logic [17:0] integral;
        logic        sign, shifted, railed;

        bb_filter #(
            .INTEGRAL_RESET(18'(100 * 1024 + q * 256)),
            .GEAR_RESET    (2'd3)
        ) trk (
            .ref_clk      (ref_clk),
            .rst_n        (trk_rst_n),
            .early        (trk_early),
            .run          (1'b1),
            .allow_shift  (1'b0),
            .backoff      (1'b0),
            .load         (1'b0),
            .load_integral(18'd0),
            .gear_settings(GEARS),
            .fine         (trk_fine[q]),
            .p            (trk_p[q]),
            .gear         (gear),
            .tracking     (tracking),
            .integral     (integral),
            .sign         (sign),
            .shifted      (shifted),
            .railed       (railed)
        );
    end

    // Close the loop around a filter loaded with the preset
    logic        loop_rst_n;
    logic        loop_early = 1'b0;
    logic        loop_load = 1'b0;
    logic [17:0] loop_preset = 18'd128 << 10;
    logic [7:0]  loop_fine;
    logic        loop_p, loop_tracking, loop_sign, loop_shifted, loop_railed;
    logic [1:0]  loop_gear;
    logic [17:0] loop_integral;

    bb_filter loop (
        .ref_clk      (ref_clk),
        .rst_n        (loop_rst_n),
        .early        (loop_early),
        .run          (1'b1),
        .allow_shift  (1'b1),
        .backoff      (1'b0),
        .load         (loop_load),
        .load_integral(loop_preset),
        .gear_settings(GEARS),
        .fine         (loop_fine),
        .p            (loop_p),
        .gear         (loop_gear),
        .tracking     (loop_tracking),
        .integral     (loop_integral),
        .sign         (loop_sign),
        .shifted      (loop_shifted),
        .railed       (loop_railed)
    );

    // Watch every gear shift of the acquisition filter
    logic [17:0] integral_before;
    logic [1:0]  gear_before;
    logic [9:0]  sigma_before;
    logic        sign_change_before;
    int          shift_edges[$];
    int          edge_count = 0;
    int          shift_errors = 0;
    int          p_errors = 0;

    always @(negedge ref_clk) begin
        #0.5;
        integral_before    = acq_integral;
        sigma_before       = acq.sigma;
        gear_before        = acq_gear;
        sign_change_before = (acq.early_retimed != acq.sign);
    end

    always @(posedge ref_clk) begin
        edge_count++;
        #1;
        if (acq_rst_n && acq_gear != gear_before) begin
            shift_edges.push_back(edge_count);
            if (acq_gear != gear_before + 2'd1 || acq_integral != integral_before || !sign_change_before) begin
                shift_errors++;
                $display("bb_filter_tb: bad shift at %t, gear %0d to %0d, integral %0d to %0d",
                         $realtime, gear_before, acq_gear, integral_before, acq_integral);
            end
        end
        if (acq_rst_n && acq_gear < 2'd2 && acq_p)
            p_errors++;
    end

    // Predict the code base from the state sampled before the edge
    function automatic int expected_base();
        return int'(integral_before[17:10]) + ((int'(sigma_before) + int'(integral_before[9:0])) >= 1024);
    endfunction

    // Step one cycle and set the sign late in the cycle, as the detector does
    task automatic acq_cycle(input logic sign);
        @(posedge ref_clk);
        #0.3 acq_early = sign;
    endtask

    // Run the directed cases
    initial begin : directed
        int base;
        int sums[4];
        int p_mismatches;
        logic previous_sign;

        // Assert the resets from X so that the asynchronous reset sees an edge
        $timeformat(-9, 1, " ns", 10);
        acq_rst_n  = 1'b0;
        trk_rst_n  = 1'b0;
        loop_rst_n = 1'b0;

        $display("bb_filter_tb: reset values");
        #1;
        check(acq_integral == 18'd131072, "integral resets to 128.0");
        check(acq_fine == 8'd128, "fine resets to 128");
        check(acq_p == 1'b0, "p resets low");
        check(acq_gear == 2'd0, "gear resets to acquisition");
        check(!acq_tracking, "tracking low after reset");
        repeat (3) @(posedge ref_clk);
        #0.3 acq_rst_n = 1'b1;
        trk_rst_n = 1'b1;

        // Take the sign on the falling edge, even when it moves after it
        $display("bb_filter_tb: retime on the falling edge");
        acq_cycle(1'b1);
        acq_cycle(1'b0);
        @(negedge ref_clk);
        #1 acq_early = 1'b1;
        base = expected_base();
        @(posedge ref_clk);
        #1;
        check(acq_fine == 8'(base + 24), "sign moving after the falling edge waits a cycle");

        // Move the sign 4 ns after the rising edge, as a slow detector does
        acq_early = 1'b0;
        #3 acq_early = 1'b1;
        @(negedge ref_clk);
        #1 base = expected_base();
        @(posedge ref_clk);
        #1;
        check(acq_fine == 8'(base - 24), "sign arriving 4 ns late is taken at the next edge");

        // Saturate the integral at both ends
        $display("bb_filter_tb: saturation");
        acq_early = 1'b0;
        repeat (300) @(posedge ref_clk);
        #1;
        check(acq_integral == 18'h3ffff, "integral saturates at 255 + 1023/1024");
        check(acq_fine == 8'd255, "fine saturates at 255");
        acq_early = 1'b1;
        repeat (600) @(posedge ref_clk);
        #1;
        check(acq_integral == 18'd0, "integral saturates at 0");
        check(acq_fine == 8'd0, "fine saturates at 0");

        // Load a preset, as the sequencer does before acquisition
        $display("bb_filter_tb: load");
        @(posedge ref_clk);
        #0.3 acq_load = 1'b1;
        @(posedge ref_clk);
        #0.3 acq_load = 1'b0;
        check(acq_integral == 18'd100 << 10 && acq_fine == 8'd100 && acq_gear == 2'd0 && !acq_p,
              "load sets the integral, the code and gear 0");

        // Hold the sign with shifts allowed, so no shift may happen
        $display("bb_filter_tb: gear shift only on a sign change");
        repeat (4) acq_cycle(1'b0);
        acq_shift = 1'b1;
        repeat (600) acq_cycle(1'b0);
        check(acq_gear == 2'd0, "no shift without a sign change");
        check(shift_edges.size() == 0, "no shift edge recorded");
        check(p_errors == 0, "p held low below gear 2");

        // Walk every gear with the sign in runs of three, so that most cycles have no sign change
        for (int n = 0; n < 900; n++)
            acq_cycle((n % 6) < 3);
        check(acq_gear == 2'(LAST_GEAR), "filter reaches the tracking gear");
        check(acq_tracking, "tracking output high in the last gear");
        check(shift_edges.size() == LAST_GEAR, "exactly three shifts");
        check(shift_errors == 0, "every shift on a sign change, one gear, integral unchanged");
        check(p_errors == 0, "p held low below gear 2");
        // Gear 1 waits for two balanced windows, gear 2 for three of its time constants (96 cycles)
        if (shift_edges.size() == LAST_GEAR) begin
            check(shift_edges[1] - shift_edges[0] >= 2 * WINDOW, "gear 1 waits for two balanced windows");
            check(shift_edges[2] - shift_edges[1] >= 96, "gear 2 waits for three time constants");
        end

        // Compare the code mean with the fraction over 1024 cycles
        $display("bb_filter_tb: sigma-delta mean in the tracking gear");
        trk_rst_n = 1'b0;
        trk_early = 1'b0;
        @(posedge ref_clk);
        #0.3 trk_rst_n = 1'b1;
        sums = '{0, 0, 0, 0};
        previous_sign = 1'b0;
        p_mismatches = 0;
        for (int n = 0; n < 1024; n++) begin
            @(posedge ref_clk);
            #0.3;
            for (int q = 0; q < 4; q++) begin
                sums[q] += trk_fine[q];
                if (n > 0 && trk_p[q] != !previous_sign)
                    p_mismatches++;
            end

            // Alternate the sign so that the integral only toggles by one unit
            trk_early = ~n[0];
            previous_sign = trk_early;
        end
        check(p_mismatches == 0, "p equals not early one cycle later");
        for (int q = 0; q < 4; q++) begin
            $display("bb_filter_tb: fraction %0d/4, code sum %0d over 1024 cycles, expected %0d",
                     q, sums[q], 1024 * 100 + 256 * q);
            check(sums[q] - (1024 * 100 + 256 * q) >= 0 && sums[q] - (1024 * 100 + 256 * q) <= 1, "sigma-delta mean equals the fraction");
        end

        closed_loop(129.0);
        closed_loop(127.0);
        closed_loop(128.6);
        closed_loop(168.0);
        closed_loop(88.3);

        $display("bb_filter_tb: %0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1, "bb_filter_tb: %0d checks failed", failed);
        $finish;
    end

    // Run the closed loop around a phase model
    // The phase error is the time by which fb lags the reference, so a code above
    // the lock code runs the oscillator fast and makes it negative (early).
    task automatic closed_loop(input real lock_code);
        real phase_ps;
        real phase_min, phase_max, peak_ps, integral_code, worst_integral;
        int  tracking_edge;
        int  n;

        $display("bb_filter_tb: closed loop, lock code %.2f, preset 128", lock_code);
        loop_rst_n = 1'b0;
        #1;
        @(posedge ref_clk);
        #0.3 loop_rst_n = 1'b1;

        phase_ps       = 0.0;
        phase_min      = 1.0e9;
        phase_max      = -1.0e9;
        peak_ps        = 0.0;
        worst_integral = 0.0;
        tracking_edge  = -1;

        for (n = 0; n < 8000; n++) begin
            @(posedge ref_clk);
            loop_early <= #0.3 (phase_ps < 0.0);
            #1;
            phase_ps -= BETA_PS * (loop_fine + P_WEIGHT * loop_p - lock_code);

            if (tracking_edge < 0 && loop_tracking) begin
                tracking_edge = n;
                $display("bb_filter_tb: tracking from cycle %0d, integral %.4f",
                         n, loop_integral / 1024.0);
            end
            if (tracking_edge >= 0) begin
                peak_ps = (phase_ps > peak_ps) ? phase_ps : (-phase_ps > peak_ps) ? -phase_ps : peak_ps;
            end
            if (tracking_edge >= 0 && n > tracking_edge + 3000) begin
                phase_min = (phase_ps < phase_min) ? phase_ps : phase_min;
                phase_max = (phase_ps > phase_max) ? phase_ps : phase_max;
                integral_code = loop_integral / 1024.0 - lock_code;
                integral_code = (integral_code < 0.0) ? -integral_code : integral_code;
                worst_integral = (integral_code > worst_integral) ? integral_code : worst_integral;
            end
        end

        $display("bb_filter_tb: peak |phase error| in tracking %.2f ps, settled peak to peak %.2f ps, worst |integral - lock| %.3f code",
                 peak_ps, phase_max - phase_min, worst_integral);
        check(tracking_edge >= 0 && tracking_edge < 700, "loop reaches tracking within 700 cycles");
        check(worst_integral <= 0.2, "integral within 0.2 code of the lock code");
        check(peak_ps <= 20.0, "phase error within 20 ps after the last shift");
        check(phase_max - phase_min <= 2.5 * BETA_PS, "settled phase error within 2.5 beta peak to peak");
    endtask

endmodule
