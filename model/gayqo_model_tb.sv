// Gayqo loop model testbench
`timescale 1ns / 1fs

// Probes into the logic
`define STATE    dut.ctrl.state
`define GEAR     dut.ctrl.gear
`define INTEGRAL dut.ctrl.integral
`define KP(g)    int'(dut.ctrl.gear_settings[10 * (g) +: 6])

module gayqo_model_tb #(parameter PARAMS = "tests/cases/model_tt.params");

    localparam real REF_NS = 10.0;
    localparam real OUT_PS = 312.5;
    localparam real LOCK_LIMIT_US = 20.0;
    localparam int  LOCK_CYCLES_MAX = 4000;
    localparam int  FRACTION_SETTLE = 2048;
    localparam int  FRACTION_WINDOW = 1024;
    localparam real RAMP_CODES_PER_CYCLE = 1.0 / 4096.0;
    localparam real HIT_RECOVERY_US = 8.0;
    localparam int  HIT_HOLD_CYCLES = 200;
    localparam int  RELOCK_HOLD_CYCLES = 500;
    localparam logic [2:0] SEARCH = 3'd2, PRESET = 3'd3, RESTART = 3'd4, RUN = 3'd5;
    localparam logic [1:0] P_GEAR = 2'd2;

    int assert_failures = 0;

    task automatic check(input bit condition, input string what);
        if (!condition) begin
            assert_failures++;
            if (assert_failures <= 20)
                $display("ASSERT FAIL at %0.3f ns: %s", $realtime, what);
        end
    endtask

    // Reference with phase modulation
    // Edge k sits at base + k period + amplitude sin(2 pi k / modulation_cycles), so an integer
    // modulation period in cycles keeps the transfer sums exact.
    logic ref_clk = 1'b0;
    real  ref_period_ns = REF_NS;
    real  ref_base_ns = 0.0;
    longint ref_count = 0;
    real  modulation_ps = 0.0;
    int   modulation_cycles = 0;
    real  ref_offset_ps = 0.0;

    initial begin : reference
        real next_ns;
        ref_base_ns = 5.0;
        forever begin
            ref_offset_ps = (modulation_cycles > 0)
                ? modulation_ps * $sin(2.0 * 3.14159265358979 * real'(ref_count % modulation_cycles) / real'(modulation_cycles))
                : 0.0;
            next_ns = ref_base_ns + real'(ref_count) * ref_period_ns + ref_offset_ps * 1.0e-3;
            if (next_ns > $realtime)
                #(next_ns - $realtime);
            ref_clk = 1'b1;
            #(ref_period_ns / 2.0);
            ref_clk = 1'b0;
            ref_count++;
        end
    end

    // Move the reference to a new period without a phase step
    task automatic set_ref_period(input real period_ns);
        ref_base_ns = ref_base_ns + real'(ref_count) * (ref_period_ns - period_ns);
        ref_period_ns = period_ns;
    endtask

    // Logic and analog model
    logic rst_n;

    gayqo_harness #(.PARAMS(PARAMS)) dut (.ref_clk(ref_clk), .rst_n(rst_n));

    // Phase of fb against the unmodulated reference, one value a cycle
    real fb_rise_ns = -1.0;
    real phase_ps = 0.0;
    real input_ps = 0.0;

    always @(posedge dut.fb_clk)
        fb_rise_ns = $realtime;

    // Check the invariants on every cycle
    bit         checking = 0;
    logic [3:0] chosen_bank;
    bit         bank_held = 0;
    int         previous_fine = -1;
    int         previous_kp = 0;

    always @(posedge ref_clk) begin : invariants
        int step, kp, allowed;
        real integral_codes;
        #(REF_NS / 4.0);
        if (checking) begin
            check((^{dut.en, dut.div_rst_n, dut.bank, dut.fine, dut.p, dut.locked, dut.cal_fail, dut.tracking,
                     dut.trim0, dut.trim1, dut.trim2, dut.trim3, dut.prdata, dut.pready, dut.fb_clk, dut.early}) !== 1'bx,
                  "an output is unknown after reset");
            check(!dut.locked || dut.tracking, "locked outside the tracking gear");
            check(`GEAR >= P_GEAR || !dut.p, "p high in a gear without the p cell");

            // Hold the bank from the divider restart on
            if (`STATE == RESTART && !bank_held) begin
                chosen_bank = dut.bank;
                bank_held = 1;
            end else if (`STATE != RESTART && `STATE != RUN)
                bank_held = 0;
            if (bank_held)
                check(dut.bank == chosen_bank,
                      $sformatf("bank moved from %0d to %0d after the search", chosen_bank, dut.bank));

            // Keep the code near the integral and its steps within the gear
            if (`STATE == RUN) begin
                kp = (`GEAR == 2'd3) ? 0 : `KP(`GEAR);
                integral_codes = real'(`INTEGRAL) / 1024.0;
                check(real'(dut.fine) <= integral_codes + kp + 2 && real'(dut.fine) >= integral_codes - kp - 2,
                      $sformatf("fine %0d is more than Kp + 2 from the integral %0.3f in gear %0d", dut.fine,
                                integral_codes, `GEAR));
                if (previous_fine >= 0) begin
                    step = (dut.fine > previous_fine) ? dut.fine - previous_fine : previous_fine - dut.fine;
                    allowed = 2 * ((kp > previous_kp) ? kp : previous_kp) + 2;
                    check(step <= allowed, $sformatf("fine stepped by %0d codes in gear %0d", step, `GEAR));
                end
                previous_fine = dut.fine;
                previous_kp = kp;
            end else
                previous_fine = -1;
        end
    end

    // Sample the phase once a cycle, after the fb edge near the reference edge
    always @(posedge ref_clk) begin : sample_phase
        real ideal_ns;
        ideal_ns = ref_base_ns + real'(ref_count) * ref_period_ns;
        input_ps = ref_offset_ps;
        #(REF_NS / 2.0);
        phase_ps = (fb_rise_ns - ideal_ns) * 1.0e3;
    end

    // Restart the whole loop from reset
    task automatic restart();
        checking = 0;
        bank_held = 0;
        previous_fine = -1;
        rst_n = 1'b0;
        repeat (4) @(posedge ref_clk);
        #1 rst_n = 1'b1;
        @(posedge ref_clk);
        #1 checking = 1;
    endtask

    // Lock from enable, with the time spent in each phase
    task automatic lock_from_enable(input string label, output real lock_us, output real entry_error,
                                    output bit flagged);
        real enable_ns, search_ns, preset_ns, run_ns, lock_ns, gear_ns [4];
        int cycles;
        logic [1:0] gear_seen;

        restart();
        wait (dut.en === 1'b1);
        enable_ns = $realtime;
        search_ns = 0.0;
        preset_ns = 0.0;
        run_ns = 0.0;
        gear_ns = '{0.0, 0.0, 0.0, 0.0};
        entry_error = 0.0;
        cycles = 0;
        gear_seen = 2'd0;
        while (cycles < LOCK_CYCLES_MAX && !dut.locked && !dut.cal_fail) begin
            @(posedge ref_clk);
            #1;
            cycles++;
            if (`STATE == SEARCH && search_ns == 0.0)
                search_ns = $realtime;
            if (`STATE == PRESET && preset_ns == 0.0)
                preset_ns = $realtime;
            if (`STATE == RUN && run_ns == 0.0)
                run_ns = $realtime;
            if (`STATE == RUN && `GEAR != gear_seen) begin
                gear_ns[`GEAR] = $realtime;
                gear_seen = `GEAR;
                if (`GEAR == 2'd3)
                    entry_error = real'(`INTEGRAL) / 1024.0 - lock_code_of(dut.bank, 32.0e9 / ref_period_ns);
            end
        end
        flagged = dut.cal_fail;
        lock_ns = $realtime;
        lock_us = (lock_ns - enable_ns) * 1.0e-3;
        if (dut.locked) begin
            $display("model: %s locked at bank %0d in %0.3f us", label, dut.bank, lock_us);
            $display("model:   start-up wait %0.3f us, search %0.3f us, preset and restart %0.3f us, acquisition %0.3f us, gear 1 %0.3f us, gear 2 %0.3f us, tracking and lock window %0.3f us",
                     (search_ns - enable_ns) * 1.0e-3, (preset_ns - search_ns) * 1.0e-3, (run_ns - preset_ns) * 1.0e-3,
                     (gear_ns[1] - run_ns) * 1.0e-3, (gear_ns[2] - gear_ns[1]) * 1.0e-3,
                     (gear_ns[3] - gear_ns[2]) * 1.0e-3, (lock_ns - gear_ns[3]) * 1.0e-3);
            $display("model:   integral error at the entry to tracking %0.3f codes", entry_error);
        end else
            $display("model: %s did not lock (cal_fail %b, state %0d, gear %0d, bank %0d) after %0.3f us", label,
                     dut.cal_fail, `STATE, `GEAR, dut.bank, lock_us);
    endtask

    // Fine code, with fraction, that puts the model on a frequency with p on half the time
    function automatic real lock_code_of(input int band, input real target_hz);
        real low, high, middle;
        low = 0.0;
        high = 255.0;
        repeat (40) begin
            middle = (low + high) / 2.0;
            if (dut.analog.frequency(band, middle + dut.analog.p_codes / 2.0) < target_hz)
                low = middle;
            else
                high = middle;
        end
        return (low + high) / 2.0;
    endfunction

    // Gain of fb phase over reference phase at one modulation period, in dB
    // The modulation runs for settle cycles first. Both phases are then correlated over whole periods
    // after a straight line is taken out of the output, so a slow drift does not leak into the gain.
    real output_samples [4096];
    real input_samples [4096];

    task automatic transfer_gain(input int period_cycles, output real gain_db, output bit lost);
        real in_sin, in_cos, out_sin, out_cos, angle, mean_k, mean_y, slope_num, slope_den, detrended;
        int settle, window;

        settle = (period_cycles * 3 > 512) ? period_cycles * 3 : 512;
        window = period_cycles * ((2048 + period_cycles - 1) / period_cycles);
        modulation_cycles = period_cycles;
        modulation_ps = 0.01 * OUT_PS;
        lost = 0;
        repeat (settle) @(posedge ref_clk);
        for (int k = 0; k < window; k++) begin
            @(posedge ref_clk);
            #(REF_NS * 0.75);
            input_samples[k] = input_ps;
            output_samples[k] = phase_ps;
            if (!dut.locked)
                lost = 1;
        end
        modulation_cycles = 0;
        modulation_ps = 0.0;

        // Fit and remove the line
        mean_k = real'(window - 1) / 2.0;
        mean_y = 0.0;
        for (int k = 0; k < window; k++)
            mean_y += output_samples[k] / real'(window);
        slope_num = 0.0;
        slope_den = 0.0;
        for (int k = 0; k < window; k++) begin
            slope_num += (real'(k) - mean_k) * (output_samples[k] - mean_y);
            slope_den += (real'(k) - mean_k) * (real'(k) - mean_k);
        end

        // Correlate at the modulation frequency
        in_sin = 0.0;
        in_cos = 0.0;
        out_sin = 0.0;
        out_cos = 0.0;
        for (int k = 0; k < window; k++) begin
            angle = 2.0 * 3.14159265358979 * real'(k) / real'(period_cycles);
            detrended = output_samples[k] - mean_y - slope_num / slope_den * (real'(k) - mean_k);
            in_sin += input_samples[k] * $sin(angle);
            in_cos += input_samples[k] * $cos(angle);
            out_sin += detrended * $sin(angle);
            out_cos += detrended * $cos(angle);
        end
        gain_db = 10.0 * $log10((out_sin * out_sin + out_cos * out_cos) / (in_sin * in_sin + in_cos * in_cos));
    endtask

    // Ramp the reference to the frequency of a lock code
    // Ki of the tracking gear moves the integral by at most 1/1024 code a cycle, and a step of half a
    // code runs the phase off until lock is lost. The ramp runs at a quarter of that pace.
    task automatic ramp_to_code(input int band, input real from_code, input real to_code);
        int steps;
        real code, distance;
        distance = (to_code > from_code) ? to_code - from_code : from_code - to_code;
        steps = $rtoi($ceil(distance / RAMP_CODES_PER_CYCLE));
        for (int k = 1; k <= steps; k++) begin
            @(posedge ref_clk);
            code = from_code + (to_code - from_code) * real'(k) / real'(steps);
            set_ref_period(32.0e9 / dut.analog.frequency(band, code + dut.analog.p_codes / 2.0));
        end
    endtask

    // Note any cycle out of lock while a case that needs lock runs
    bit watch_lock = 0;
    bit lock_dropped = 0;

    always @(posedge ref_clk)
        if (watch_lock && !dut.locked)
            lock_dropped = 1;

    // Peak to peak of the fb phase over a window
    task automatic phase_spread(input int window, output real spread_ps);
        real low, high;
        low = 1.0e9;
        high = -1.0e9;
        repeat (window) begin
            @(posedge ref_clk);
            #(REF_NS * 0.75);
            if (phase_ps < low) low = phase_ps;
            if (phase_ps > high) high = phase_ps;
        end
        spread_ps = high - low;
    endtask

    // Wait for the phase to settle after lock
    // A large integral error at the entry to tracking rings for thousands of cycles, which would
    // leak into the transfer at the lowest modulation frequencies.
    task automatic settle_phase(output real spread_ps);
        int windows;
        windows = 0;
        spread_ps = 1.0e9;
        while (windows < 40 && spread_ps > 10.0) begin
            phase_spread(256, spread_ps);
            windows++;
        end
        $display("model: phase settled to %0.2f ps peak to peak after %0d cycles in lock", spread_ps, 256 * windows);
        check(spread_ps <= 10.0, "the phase did not settle within 10 ps peak to peak in lock");
    endtask

    // Hit the loop in tracking with a reference phase step or an oscillator step in codes
    // The loop must stay in RUN on its bank, with no loss, and lock again.
    task automatic hit_in_tracking(input string label, input real jump_ps, input real step_codes);
        real   start_ns, fell_ns, rose_ns, code, gain_hz;
        int    steady, losses;
        string recovery;
        bit    left_run;
        logic [3:0] bank_before;

        // Wait for lock held over a short hold
        start_ns = $realtime;
        steady = 0;
        while (steady < HIT_HOLD_CYCLES && $realtime - start_ns < LOCK_LIMIT_US * 1.0e3) begin
            @(posedge ref_clk);
            steady = dut.locked ? steady + 1 : 0;
        end
        check(dut.locked, $sformatf("not locked before the %s", label));
        code = lock_code_of(dut.bank, 32.0e9 / ref_period_ns);
        gain_hz = dut.analog.frequency(dut.bank, code + 0.5) - dut.analog.frequency(dut.bank, code - 0.5);
        bank_before = dut.bank;

        // Apply the hit just after a reference edge
        @(posedge ref_clk);
        #1;
        start_ns = $realtime;
        ref_base_ns = ref_base_ns + jump_ps * 1.0e-3;
        if (step_codes != 0.0)
            dut.offset_frequency(dut.offset_hz + step_codes * gain_hz);

        fell_ns = -1.0;
        rose_ns = -1.0;
        steady = 0;
        losses = 0;
        left_run = 0;
        while ($realtime - start_ns < (HIT_RECOVERY_US + RELOCK_HOLD_CYCLES * REF_NS * 1.0e-3) * 1.0e3
               && steady < RELOCK_HOLD_CYCLES) begin
            @(posedge ref_clk);
            #1;
            if (!dut.locked && fell_ns < 0.0)
                fell_ns = $realtime;
            if (dut.locked && fell_ns >= 0.0 && rose_ns < fell_ns)
                rose_ns = $realtime;
            losses += dut.ctrl.loss;
            left_run |= (`STATE != RUN);
            steady = (dut.locked && fell_ns >= 0.0) ? steady + 1 : 0;
        end

        if (fell_ns < 0.0)
            recovery = "locked held";
        else if (rose_ns > fell_ns)
            recovery = $sformatf("locked fell after %0.2f us, locked again after %0.2f us", (fell_ns - start_ns) * 1.0e-3,
                                 (rose_ns - start_ns) * 1.0e-3);
        else
            recovery = $sformatf("locked fell after %0.2f us, not locked again", (fell_ns - start_ns) * 1.0e-3);
        if (left_run)
            recovery = {recovery, ", the sequencer left RUN"};
        $display("model: %s in tracking: %s, bank %0d before and %0d after, %0d loss", label, recovery, bank_before,
                 dut.bank, losses);
        check(!left_run && losses == 0 && dut.bank == bank_before,
              $sformatf("the %s in tracking started a search", label));
        check(dut.locked && (fell_ns < 0.0 || (rose_ns - start_ns) * 1.0e-3 <= HIT_RECOVERY_US),
              $sformatf("no lock within %0.1f us of the %s in tracking", HIT_RECOVERY_US, label));
    endtask

    initial begin : run
        real lock_us, entry_error, worst_lock_us, worst_entry, gain_db, peaking_db, bandwidth_mhz;
        real previous_db, previous_mhz, modulation_mhz, centre_hz, step_hz, target_hz, spread_ps, base_code;
        real worst_spread_ps, code_now;
        bit entry_seen, transfer_measured, fraction_measured;
        bit flagged, lost, high_flagged, low_flagged;
        int nominal_bank;
        real startup_saved;
        string direction [2];
        int periods [8];

        periods = '{1000, 333, 100, 50, 20, 10, 5, 3};
        direction = '{"minus", "plus"};
        $display("model: parameters %s", PARAMS);
        wait (dut.analog.loaded);

        // Lock at 3.2 GHz
        lock_from_enable("3.2 GHz", lock_us, entry_error, flagged);
        check(dut.locked, "the loop did not lock from enable at 3.2 GHz");
        worst_lock_us = dut.locked ? lock_us : LOCK_CYCLES_MAX * REF_NS * 1.0e-3;
        worst_entry = entry_error;
        entry_seen = dut.locked;
        nominal_bank = dut.bank;

        // Measure the jitter transfer of the tracking gear
        peaking_db = -100.0;
        worst_spread_ps = 0.0;
        transfer_measured = 0;
        fraction_measured = 0;
        bandwidth_mhz = 0.0;
        previous_db = 0.0;
        previous_mhz = 0.0;
        if (dut.locked) begin
            settle_phase(spread_ps);
            foreach (periods[i]) begin
                transfer_gain(periods[i], gain_db, lost);
                modulation_mhz = 1.0e3 / (REF_NS * real'(periods[i]));
                $display("model: transfer at %0.3f MHz: %0.2f dB%s", modulation_mhz, gain_db, lost ? ", lock lost" : "");
                check(!lost, $sformatf("lock lost under modulation at %0.3f MHz", modulation_mhz));
                if (gain_db > peaking_db)
                    peaking_db = gain_db;
                if (bandwidth_mhz == 0.0 && gain_db < -3.0) begin
                    if (i == 0)
                        bandwidth_mhz = modulation_mhz;
                    else
                        bandwidth_mhz = previous_mhz * (modulation_mhz / previous_mhz)
                            ** ((-3.0 - previous_db) / (gain_db - previous_db));
                end
                previous_db = gain_db;
                previous_mhz = modulation_mhz;
            end
            if (bandwidth_mhz == 0.0) begin
                bandwidth_mhz = previous_mhz;
                $display("model: the gain stays above -3 dB up to %0.3f MHz, printed as the bandwidth", previous_mhz);
            end

            transfer_measured = 1;

            // Sweep the lock-code fraction
            // A case that loses lock ends the sweep, because the relock may take another bank.
            code_now = lock_code_of(dut.bank, 32.0e9 / ref_period_ns);
            base_code = $floor(code_now);
            worst_spread_ps = 0.0;
            fraction_measured = 1;
            for (int quarter = 0; quarter < 4 && fraction_measured; quarter++) begin
                lock_dropped = 0;
                watch_lock = 1;
                ramp_to_code(nominal_bank, code_now, base_code + 0.25 * quarter);
                code_now = base_code + 0.25 * quarter;
                repeat (FRACTION_SETTLE) @(posedge ref_clk);
                phase_spread(FRACTION_WINDOW, spread_ps);
                watch_lock = 0;
                if (lock_dropped) begin
                    fraction_measured = 0;
                    $display("model: lock code %0.2f: lock lost in the ramp, the settling or the window (bank %0d, locked %b)",
                             code_now, dut.bank, dut.locked);
                    $display("model: the lock-code sweep stops at the lost case");
                end else
                    $display("model: lock code %0.2f: limit cycle %0.2f ps peak to peak, integral %0.4f",
                             code_now, spread_ps, real'(`INTEGRAL) / 1024.0);
                check(!lock_dropped, $sformatf("lock lost at lock code %0.2f", code_now));
                if (spread_ps > worst_spread_ps)
                    worst_spread_ps = spread_ps;
            end
            set_ref_period(REF_NS);
        end

        // Lock with the target one count and half a step from a band centre
        centre_hz = (dut.analog.frequency(nominal_bank, 0.0) + dut.analog.frequency(nominal_bank, 255.0)) / 2.0;
        step_hz = (dut.analog.frequency((nominal_bank > 0) ? nominal_bank - 1 : 0, 128.0)
                   - dut.analog.frequency((nominal_bank < 15) ? nominal_bank + 1 : 15, 128.0))
                  / ((nominal_bank > 0 && nominal_bank < 15) ? 2.0 : 1.0);
        for (int sign = 1; sign >= -1; sign -= 2) begin
            target_hz = centre_hz + sign * (step_hz / 2.0 + 12.5e6);
            set_ref_period(32.0e9 / target_hz);
            lock_from_enable($sformatf("%0.4f GHz (centre of bank %0d %0s half a step and one count)",
                             target_hz * 1.0e-9, nominal_bank, direction[sign > 0]), lock_us, entry_error, flagged);
            check(dut.locked, $sformatf("the loop did not lock at %0.4f GHz", target_hz * 1.0e-9));
            if (!dut.locked)
                lock_us = LOCK_CYCLES_MAX * REF_NS * 1.0e-3;
            if (lock_us > worst_lock_us)
                worst_lock_us = lock_us;
            if (dut.locked && (!entry_seen || (entry_error < 0.0 ? -entry_error : entry_error)
                                          > (worst_entry < 0.0 ? -worst_entry : worst_entry)))
                worst_entry = entry_error;
            entry_seen |= dut.locked;
        end

        // Start the oscillator 0.5 us after en with the target in bank 12
        startup_saved = dut.analog.startup_s;
        dut.analog.startup_s = 0.5e-6;
        set_ref_period(32.0e9 / dut.analog.frequency(12, 128.0));
        lock_from_enable("bank 12 with a 0.5 us cold start", lock_us, entry_error, flagged);
        check(dut.locked && dut.bank == 4'd12,
              $sformatf("a 0.5 us cold start ended at bank %0d, locked %b", dut.bank, dut.locked));
        dut.analog.startup_s = startup_saved;

        // Run the search off both ends of the bank range
        set_ref_period(32.0e9 / (dut.analog.frequency(0, 255.0) * 1.02));
        lock_from_enable("above bank 0", lock_us, entry_error, high_flagged);
        check(high_flagged && !dut.locked, "a target above bank 0 did not flag cal_fail");
        set_ref_period(32.0e9 / (dut.analog.frequency(15, 0.0) * 0.98));
        lock_from_enable("below bank 15", lock_us, entry_error, low_flagged);
        check(low_flagged && !dut.locked, "a target below bank 15 did not flag cal_fail");
        set_ref_period(REF_NS);

        // Relock after phase and frequency hits in tracking
        // They run last, from a new lock at 3.2 GHz, so that the cases above start as they always have.
        lock_from_enable("3.2 GHz for the hits in tracking", lock_us, entry_error, flagged);
        check(dut.locked, "the loop did not lock from enable at 3.2 GHz for the hits in tracking");
        if (dut.locked) begin
            hit_in_tracking("reference phase step +100 ps", 100.0, 0.0);
            hit_in_tracking("reference phase step -100 ps", -100.0, 0.0);
            hit_in_tracking("oscillator step +0.3 code", 0.0, 0.3);
            dut.offset_frequency(0.0);
        end

        // Print only what was measured
        // A case that never locked counts as the whole simulated span, a bound and not a lock time.
        $display("lock_time_us = %0.3f", worst_lock_us);
        if (entry_seen)
            $display("tracking_entry_error_codes = %0.4f", worst_entry);
        if (transfer_measured) begin
            $display("peaking_db = %0.3f", peaking_db);
            $display("bandwidth_mhz = %0.3f", bandwidth_mhz);
        end else
            $display("model: no lock at 3.2 GHz, so the jitter transfer and the limit cycle were not measured");
        if (fraction_measured)
            $display("limit_cycle_pp_ps = %0.3f", worst_spread_ps);
        else if (transfer_measured)
            $display("model: a lock-code fraction lost lock, so no limit cycle is printed");
        $display("runoff_flagged = %0d", high_flagged && low_flagged);
        $display("assert_failures = %0d", assert_failures);
        $finish;
    end

endmodule
