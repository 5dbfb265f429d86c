// Gayqo logic testbench around the analog model

`timescale 1ns / 1fs

module gayqo_logic_tb;

    localparam real NOMINAL_HZ             = 3.2e9;
    localparam real COUNT_HZ               = 12.5e6;
    localparam real LOCK_FROM_ENABLE_US    = 20.0;
    localparam real LOCK_AFTER_PRESET_US   = 8.0;
    localparam real ENTRY_LIMIT_CODES      = 0.1;
    localparam int  HOLD_CYCLES            = 2000;
    localparam int  SEARCH_CODE            = 137;
    localparam int  FINE_GAIN_DEFAULT      = 493;
    localparam real CODES_PER_COUNT        = FINE_GAIN_DEFAULT / 16.0;
    localparam int  KP_ACQUISITION         = 24;

    // Limits of the event cases
    localparam real STEP_RECOVERY_US       = 6.0;
    localparam real WIDE_STEP_RECOVERY_US  = 10.0;
    localparam real LARGE_STEP_RECOVERY_US = 16.0;
    localparam real JUMP_RECOVERY_US       = 20.0;
    localparam real REENABLE_LOCK_US       = 20.0;
    localparam int  RAIL_DROP_CYCLES       = 2;
    localparam real MANUAL_HOLD_CODES      = 1.25;
    localparam real MOVE_TOLERANCE_CODES   = 0.15;

    // Events
    localparam int  SHORT_HOLD_CYCLES      = 200;
    localparam int  RELOCK_HOLD_CYCLES     = 500;
    localparam int  WRITE_HOLD_CYCLES      = 1000;
    localparam int  MANUAL_CYCLES          = 200;
    localparam real FREQUENCY_STEP_CODES   = 0.3;
    localparam real SMALL_REF_STEP_PPM     = 50.0;
    localparam real LARGE_REF_STEP_PPM     = 1000.0;
    localparam real JUMP_NS                = 3.0;
    localparam int  DROPPED_PULSES         = 3;
    localparam int  DRIFT_START_CODE       = 6;
    localparam real DRIFT_SHARE_OF_KI      = 0.5;
    localparam real RAIL_STEP_CODES        = 10.0;
    localparam real ENABLE_OFF_US          = 3.0;
    localparam int  COUNT_WINDOW_CYCLES    = 256;
    localparam logic [15:0] QTRIM_WRITTEN  = 16'h5b37;
    localparam real MODE_LOCK_US           = 20.0;

    localparam logic [4:0] CTRL          = 5'h00;
    localparam logic [4:0] STATUS        = 5'h01;
    localparam logic [4:0] CODES         = 5'h02;
    localparam logic [4:0] GEAR1         = 5'h04;
    localparam logic [4:0] GEAR2         = 5'h05;
    localparam logic [4:0] GEAR3         = 5'h06;
    localparam logic [4:0] FINE_GAIN     = 5'h07;
    localparam logic [4:0] SEARCH        = 5'h08;
    localparam logic [4:0] LOCK          = 5'h09;
    localparam logic [4:0] TRIMS         = 5'h0a;
    localparam logic [4:0] COUNT0        = 5'h0b;
    localparam logic [4:0] QTRIM         = 5'h10;
    localparam logic [4:0] MODE          = 5'h11;
    localparam logic [4:0] MODE_GAIN     = 5'h12;
    localparam logic [4:0] UNUSED        = 5'h1f;

    localparam logic [2:0] IDLE_STATE    = 3'd0;
    localparam logic [2:0] SEARCH_STATE  = 3'd2;
    localparam logic [2:0] RESTART_STATE = 3'd4;
    localparam logic [2:0] RUN_STATE     = 3'd5;
    localparam logic [2:0] MANUAL_STATE  = 3'd7;
    localparam logic [3:0] COUNTING      = 4'd2;

    real phase_steps_ps [6] = '{30.0, -30.0, 100.0, -100.0, 300.0, -300.0};

    int cases_run = 0;
    int failures = 0;
    int unknown_outputs = 0;
    string case_name = "";

    task automatic check(input bit condition, input string what);
        if (!condition) begin
            failures++;
            $display("logic_tb: FAIL in %s at %0.1f ns: %s", case_name, $realtime, what);
        end
    endtask

    // Drive the reference from a schedule, so that its period and phase can move
    logic ref_clk = 1'b0;
    real  ref_period_ns = 10.0;
    real  ref_jump_ns = 0.0;

    initial begin : reference
        real next_ns;
        next_ns = 5.0;
        forever begin
            #(next_ns - $realtime);
            ref_clk = 1'b0;
            #(ref_period_ns / 2.0);
            ref_clk = 1'b1;
            next_ns = $realtime + ref_period_ns / 2.0 + ref_jump_ns;
            ref_jump_ns = 0.0;
        end
    end

    // Logic and the analog model of each corner
    logic  rst_n;
    string corner_names [3] = '{"tt", "ss", "ff"};

    gayqo_harness #(.CORNERS(3)) dut (.ref_clk(ref_clk), .rst_n(rst_n));

    // Count unknown outputs from 1 ns on, twice a cycle
    // The reset is driven from X to low at 0.5 ns, so the asynchronous reset sees an edge before the first clock.
    logic [58:0] outputs;

    assign outputs = {dut.en, dut.div_rst_n, dut.bank, dut.fine, dut.p, dut.trim0, dut.trim1, dut.trim2, dut.trim3,
                      dut.qtrim0, dut.qtrim1, dut.qtrim2, dut.qtrim3, dut.mode, dut.locked, dut.cal_fail,
                      dut.tracking, dut.pready, dut.prdata[0]};

    initial #0.5 rst_n = 1'b0;

    always @(ref_clk or rst_n) begin
        #0.7;
        if ($realtime > 1.0 && ((^{outputs, dut.prdata}) === 1'bx)) begin
            unknown_outputs++;
            if (unknown_outputs <= 5)
                $display("logic_tb: unknown output at %0.1f ns: %b %b", $realtime, outputs, dut.prdata);
        end
    end

    // Flag locked outside the tracking gear, once a case
    string outside_case = "";

    always @(posedge ref_clk) begin : lock_only_in_tracking
        #0.2;
        if (dut.locked && !dut.tracking && outside_case != case_name) begin
            outside_case = case_name;
            check(0, $sformatf("locked high in gear %0d, outside tracking", dut.ctrl.gear));
        end
    end

    // Watch the filter: entry to tracking, losses of lock
    real entry_integral = -1.0;
    real entry_ns = 0.0;
    int  losses = 0;
    logic tracking_before = 1'b0;

    real after_shift [$];
    int  shift_countdown = 0;

    always @(posedge ref_clk) begin
        #0.1;
        if (dut.ctrl.filter.shifted)
            shift_countdown = 10;
        else if (shift_countdown > 0) begin
            shift_countdown--;
            if (shift_countdown == 0)
                after_shift.push_back(real'(dut.ctrl.filter.integral) / 1024.0);
        end
        if (dut.tracking && !tracking_before) begin
            entry_integral = real'(dut.ctrl.filter.integral) / 1024.0;
            entry_ns = $realtime;
        end
        tracking_before = dut.tracking;
        if (dut.ctrl.loss)
            losses++;
    end

    task automatic cycles(input int n);
        repeat (n) @(posedge ref_clk);
    endtask

    // Clock of the selected model, its divide ratio in the present mode, and the integral in codes
    function automatic real clock_hz();
        case (dut.corner)
            1: return dut.other_corners.analog_ss.freq_hz;
            2: return dut.other_corners.analog_ff.freq_hz;
            default: return dut.analog.freq_hz;
        endcase
    endfunction

    function automatic real divide_ratio();
        return dut.mode ? 30.0 : 32.0;
    endfunction

    function automatic real integral_codes();
        return real'(dut.ctrl.integral) / 1024.0;
    endfunction

    // Record the counts of the present search as it takes them
    int search_banks [$];
    int search_counts [$];
    int count_windows = 0;

    always @(posedge ref_clk) begin : search_record
        #0.2;
        if (dut.ctrl.search_start) begin
            search_banks.delete();
            search_counts.delete();
            count_windows = 0;
        end
        if (dut.ctrl.count_start)
            count_windows++;
        if (dut.ctrl.count_done && dut.ctrl.state == SEARCH_STATE && dut.ctrl.search.state == COUNTING) begin
            search_banks.push_back(dut.ctrl.search.bank);
            search_counts.push_back(dut.ctrl.count);
        end
    end

    // Watch the loop through an event
    // Recovery runs from event_ns, which a case may move to the end of the event, as to a re-enable.
    bit         watching = 0;
    real        watch_ns, event_ns, fell_ns, rose_ns, rail_ns, loss_ns, stopped_ns;
    real        deviation_low_hz, deviation_high_hz, integral_before;
    int         fine_low, fine_high, event_losses, event_searches, event_backoffs, event_slips;
    real        restart_integral;
    bit         event_cal_fail, event_left_run, event_idle, bank_moved, locked_seen, locked_at_start, mode_seen;
    logic [3:0] bank_before;

    task automatic start_watch();
        watch_ns = $realtime;
        event_ns = $realtime;
        fell_ns = -1.0;
        rose_ns = -1.0;
        rail_ns = -1.0;
        loss_ns = -1.0;
        stopped_ns = 0.0;
        deviation_low_hz = 1.0e12;
        deviation_high_hz = -1.0e12;
        integral_before = integral_codes();
        fine_low = 255;
        fine_high = 0;
        event_losses = 0;
        event_searches = 0;
        event_backoffs = 0;
        event_slips = 0;
        event_cal_fail = 0;
        event_left_run = 0;
        event_idle = 0;
        bank_moved = 0;
        restart_integral = -1.0;
        mode_seen = dut.mode;
        locked_seen = dut.locked;
        locked_at_start = dut.locked;
        if (!dut.locked)
            fell_ns = $realtime;
        bank_before = dut.bank;
        watching = 1;
    endtask

    always @(posedge ref_clk) begin : watch
        real deviation;
        #0.2;
        if (watching) begin
            if (locked_seen && !dut.locked && fell_ns < 0.0)
                fell_ns = $realtime;
            if (!locked_seen && dut.locked)
                rose_ns = $realtime;
            locked_seen = dut.locked;
            if (dut.ctrl.loss && loss_ns < 0.0)
                loss_ns = $realtime;
            if (dut.ctrl.railed && dut.ctrl.state == RUN_STATE && rail_ns < 0.0)
                rail_ns = $realtime;
            if (dut.ctrl.state == RESTART_STATE && restart_integral < 0.0)
                restart_integral = integral_codes();
            event_losses += dut.ctrl.loss;
            event_searches += dut.ctrl.search_start;
            event_backoffs += dut.ctrl.backoff;
            event_slips += dut.ctrl.slip;
            event_cal_fail |= dut.cal_fail;
            event_left_run |= (dut.ctrl.state != RUN_STATE);
            event_idle |= (dut.ctrl.state == IDLE_STATE);
            bank_moved |= (dut.bank != bank_before);
            mode_seen |= dut.mode;
            if (dut.fine < fine_low) fine_low = dut.fine;
            if (dut.fine > fine_high) fine_high = dut.fine;
            if (clock_hz() == 0.0)
                stopped_ns += ref_period_ns;
            else begin
                deviation = clock_hz() - divide_ratio() * 1.0e9 / ref_period_ns;
                if (deviation < deviation_low_hz) deviation_low_hz = deviation;
                if (deviation > deviation_high_hz) deviation_high_hz = deviation;
            end
        end
    end

    // Run until the loop has held lock again for a while, or the window ends
    task automatic observe(input real window_us);
        int steady;
        steady = 0;
        while ($realtime - event_ns < window_us * 1.0e3 && steady < RELOCK_HOLD_CYCLES) begin
            @(posedge ref_clk);
            #0.3;
            steady = (fell_ns >= 0.0 && rose_ns > fell_ns && dut.locked) ? steady + 1 : 0;
        end
        watching = 0;
    endtask

    // Time from the event to lock again, 0 where lock held and -1 where it did not come back
    function automatic real recovery_us();
        if (fell_ns < 0.0 && dut.locked)
            return 0.0;
        if (dut.locked && rose_ns > fell_ns)
            return (rose_ns - event_ns) / 1.0e3;
        return -1.0;
    endfunction

    // Print what the event did, as one line
    task automatic report(input string detail);
        string lock_text, loss_text, search_text, bank_text, clock_text;
        if (fell_ns < 0.0 && dut.locked)
            lock_text = "locked held";
        else if (!locked_at_start && recovery_us() >= 0.0)
            lock_text = $sformatf("locked low, high after %0.2f us", recovery_us());
        else if (!locked_at_start)
            lock_text = $sformatf("locked low, not high after %0.2f us", ($realtime - event_ns) / 1.0e3);
        else if (recovery_us() >= 0.0)
            lock_text = $sformatf("locked fell after %0.2f us, high again after %0.2f us", (fell_ns - watch_ns) / 1.0e3,
                                  recovery_us());
        else
            lock_text = $sformatf("locked fell after %0.2f us, not high again after %0.2f us",
                                  (fell_ns - watch_ns) / 1.0e3, ($realtime - event_ns) / 1.0e3);
        if (event_losses == 0)
            loss_text = "no loss";
        else
            loss_text = $sformatf("%0d loss after %0.2f us, %0d slip, rail %0s", event_losses,
                                  (loss_ns - watch_ns) / 1.0e3, event_slips, (rail_ns >= 0.0) ? "reached" : "not reached");
        if (event_searches == 0)
            search_text = "no search";
        else
            search_text = $sformatf("%0d search", event_searches);
        if (event_searches == 0 && !bank_moved)
            bank_text = $sformatf("bank %0d kept", bank_before);
        else
            bank_text = $sformatf("bank %0d, now %0d", bank_before, dut.bank);
        if (deviation_high_hz < deviation_low_hz)
            clock_text = "clock stopped";
        else
            clock_text = $sformatf("clock %+0.2f to %+0.2f MHz from %0s x ref", deviation_low_hz / 1.0e6,
                                   deviation_high_hz / 1.0e6, mode_seen ? "N" : "32");
        if (stopped_ns > 0.0)
            clock_text = $sformatf("%s, stopped %0.2f us", clock_text, stopped_ns / 1.0e3);
        $display("logic_tb: %s: %s; %0d back-off, %s, %s, cal_fail %b; %s; fine %0d to %0d, integral %0.3f to %0.3f; %s%s",
                 case_name, lock_text, event_backoffs, loss_text, search_text, event_cal_fail, bank_text, fine_low,
                 fine_high, integral_before, integral_codes(), clock_text, detail);
    endtask

    // Restart the logic and the selected model at a reference frequency
    task automatic restart(input int new_corner, input real target_hz);
        rst_n = 1'b0;
        dut.fb_stuck = 0;
        dut.early_delay_ns = 0.0;
        dut.offset_frequency(0.0);
        ref_jump_ns = 0.0;
        count_windows = 0;
        cycles(2);
        dut.corner = new_corner;
        ref_period_ns = 32.0e9 / target_hz;
        cycles(2);
        #2.3 rst_n = 1'b1;
        losses = 0;
        entry_integral = -1.0;
        after_shift.delete();
    endtask

    // Wait for lock or failure, and return the time taken
    task automatic wait_lock(input real limit_us, output real taken_us);
        real start_ns;
        start_ns = $realtime;
        while (!dut.locked && !dut.cal_fail && $realtime - start_ns < limit_us * 1.0e3 * 1.5)
            @(posedge ref_clk);
        taken_us = ($realtime - start_ns) / 1.0e3;
    endtask

    // Measure the oscillator through manual mode
    real band_low [3][16];
    real band_middle [3][16];
    real band_high [3][16];

    task automatic measure(input int bank_code, input int fine_code, output real hz);
        real first_ns;
        dut.apb_write(CODES, 16'((bank_code << 8) | fine_code));
        cycles(2);
        @(posedge dut.fb_logic);
        first_ns = $realtime;
        repeat (16) @(posedge dut.fb_logic);
        hz = 32.0 * 16.0 / (($realtime - first_ns) * 1.0e-9);
    endtask

    task automatic enter_manual();
        dut.apb_write(CTRL, 16'b111);
        cycles(4);
    endtask

    task automatic characterise(input int c);
        real hz;
        restart(c, NOMINAL_HZ);
        enter_manual();
        wait (dut.ctrl.sequencer.state == 3'd7);
        cycles(100);
        for (int b = 0; b < 16; b++) begin
            measure(b, 0, hz);
            band_low[c][b] = hz;
            measure(b, SEARCH_CODE, hz);
            band_middle[c][b] = hz;
            measure(b, 255, hz);
            band_high[c][b] = hz;
        end
        $display("logic_tb: %s bands at fine 0, %0d, 255: bank 0 %0.4f %0.4f %0.4f GHz, bank 15 %0.4f %0.4f %0.4f GHz",
                 corner_names[c], SEARCH_CODE, band_low[c][0] / 1e9, band_middle[c][0] / 1e9, band_high[c][0] / 1e9,
                 band_low[c][15] / 1e9, band_middle[c][15] / 1e9, band_high[c][15] / 1e9);
    endtask

    // Find the fractional code that puts a band at a frequency
    task automatic lock_code(input int b, input real hz, output real code, output real codes_per_count);
        int  low, high, middle;
        real f_low, f_high, f_middle, f_a, f_b;
        low = 0;
        high = 255;
        measure(b, low, f_low);
        measure(b, high, f_high);
        while (high - low > 1) begin
            middle = (low + high) / 2;
            measure(b, middle, f_middle);
            if (f_middle > hz)
                high = middle;
            else
                low = middle;
        end
        measure(b, low, f_low);
        measure(b, high, f_high);
        code = real'(low) + (hz - f_low) / (f_high - f_low);
        measure(b, (low > 8) ? low - 8 : 0, f_a);
        measure(b, (high < 247) ? high + 8 : 255, f_b);
        codes_per_count = COUNT_HZ / ((f_b - f_a) / real'(((high < 247) ? high + 8 : 255) - ((low > 8) ? low - 8 : 0)));
    endtask

    // Pick the band and target of a corner
    // The first estimate at ff reaches no 3.2 GHz, so the target moves into bank 15 there.
    function automatic int band_of(input int c, input real hz);
        int  found;
        real distance, best;
        found = -1;
        best = 1.0e12;
        for (int b = 0; b < 16; b++) begin
            distance = (hz > band_middle[c][b]) ? hz - band_middle[c][b] : band_middle[c][b] - hz;
            if (hz >= band_low[c][b] && hz <= band_high[c][b] && distance < best) begin
                found = b;
                best = distance;
            end
        end
        return found;
    endfunction

    function automatic real target_of(input int c);
        if (band_of(c, NOMINAL_HZ) >= 0)
            return NOMINAL_HZ;
        if (NOMINAL_HZ < band_low[c][15])
            return band_low[c][15] + 0.3 * (band_high[c][15] - band_low[c][15]);
        return band_low[c][0] + 0.7 * (band_high[c][0] - band_low[c][0]);
    endfunction

    // Lock point of each corner, from its residual cases
    real targets [3];
    int  lock_banks [3];
    real lock_codes [3];
    real hz_per_code [3];
    int  trials [3];

    // Run the loop from a manual code and check the handover
    task automatic lock_from_code(input int c, input string name, input real hz, input int b,
                                  input real offset_counts, input real offset_codes);
        real code, codes_per_count, taken_us, start_code, error;
        int  manual_code;
        case_name = $sformatf("%s %s", corner_names[c], name);
        cases_run++;
        restart(c, hz);
        enter_manual();
        lock_code(b, hz, code, codes_per_count);
        targets[c] = hz;
        lock_banks[c] = b;
        lock_codes[c] = code;
        hz_per_code[c] = COUNT_HZ / codes_per_count;
        manual_code = $rtoi($floor(code + offset_counts * codes_per_count + offset_codes + 0.5));
        manual_code = (manual_code < 0) ? 0 : (manual_code > 255) ? 255 : manual_code;
        dut.apb_write(CODES, 16'((b << 8) | manual_code));
        dut.apb_write(CTRL, 16'b101);
        wait_lock(LOCK_AFTER_PRESET_US, taken_us);
        error = entry_integral - (code - 0.1);
        if (entry_integral < 0.0)
            $display("logic_tb: %s: bank %0d, lock code %0.2f (%0.1f codes a count), start code %0d, no tracking after %0.3f us",
                     case_name, b, code, codes_per_count, manual_code, taken_us);
        else
            $display("logic_tb: %s: bank %0d, lock code %0.2f (%0.1f codes a count), start code %0d, tracking after %0.3f us, entry error %0.3f code, locked %b after %0.3f us",
                     case_name, b, code, codes_per_count, manual_code, (entry_ns - $realtime) / 1.0e3 + taken_us,
                     error, dut.locked, taken_us);
        check(dut.locked, "the loop did not lock");
        check(taken_us <= LOCK_AFTER_PRESET_US, $sformatf("lock took %0.3f us", taken_us));
        check(entry_integral >= 0.0, "tracking never entered");
        if (entry_integral >= 0.0)
            check(error <= ENTRY_LIMIT_CODES && error >= -ENTRY_LIMIT_CODES,
                  $sformatf("tracking started %0.3f code from the lock code", error));
        foreach (after_shift[i])
            check(after_shift[i] - code <= 2.0 && code - after_shift[i] <= 2.0,
                  $sformatf("integral %0.2f ten cycles after shift %0d", after_shift[i], i + 1));
        cycles(HOLD_CYCLES);
        check(dut.locked && losses == 0, $sformatf("lock was not held for %0d cycles", HOLD_CYCLES));
    endtask

    // Run the whole start-up from enable
    task automatic lock_from_enable(input int c, input string name, input real hz, output real taken_us);
        case_name = $sformatf("%s %s", corner_names[c], name);
        cases_run++;
        restart(c, hz);
        wait_lock(LOCK_FROM_ENABLE_US, taken_us);
        trials[c] = search_counts.size();
        $display("logic_tb: %s: target %0.4f GHz, bank %0d, fine %0d, cal_fail %b, locked after %0.3f us from enable, %0d trials",
                 case_name, hz / 1e9, dut.bank, dut.fine, dut.cal_fail, taken_us, trials[c]);
        check(dut.locked && !dut.cal_fail, "the loop did not lock from enable");
        check(taken_us <= LOCK_FROM_ENABLE_US, $sformatf("lock took %0.3f us", taken_us));
    endtask

    // Read the counts kept by the search
    int banks [5];
    int counts [5];
    bit taken [5];
    int valid;

    task automatic read_slots();
        logic [15:0] data;
        valid = 0;
        for (int s = 0; s < 5; s++) begin
            dut.apb_read(COUNT0 + 5'(s), data);
            banks[s] = data[13:10];
            counts[s] = data[9:0];
            taken[s] = data[15];
            if (data[15])
                valid = s + 1;
        end
    endtask

    // Compare every count slot with the counts that the last search took
    task automatic check_slots();
        bit same;
        read_slots();
        same = (search_counts.size() > 0);
        for (int s = 0; s < 5; s++)
            if (s < search_counts.size())
                same &= taken[s] && banks[s] == search_banks[s] && counts[s] == search_counts[s];
            else
                same &= !taken[s] && banks[s] == 0 && counts[s] == 0;
        check(same, $sformatf("count slots %0d/%0d %0d/%0d %0d/%0d %0d/%0d %0d/%0d are not the %0d counts of the new search",
                              banks[0], counts[0], banks[1], counts[1], banks[2], counts[2], banks[3], counts[3],
                              banks[4], counts[4], search_counts.size()));
    endtask


    // Lock again at the lock code of a corner, where an earlier case left the loop out of lock
    task automatic settle_in_lock(input int c);
        real taken_us;
        restart(c, targets[c]);
        enter_manual();
        wait (dut.ctrl.state == MANUAL_STATE);
        dut.apb_write(CODES, 16'((lock_banks[c] << 8) | $rtoi(lock_codes[c] + 0.5)));
        dut.apb_write(CTRL, 16'b101);
        wait_lock(LOCK_AFTER_PRESET_US, taken_us);
        $display("logic_tb: %s: loop restarted from bank %0d, code %0d, locked %b after %0.3f us", case_name,
                 lock_banks[c], $rtoi(lock_codes[c] + 0.5), dut.locked, taken_us);
    endtask

    // Start an event case from lock after a short hold
    // A case that must start on the target's own bank with no offset restarts the loop where an earlier
    // case left it elsewhere. The step back of a pair starts where the first step left the loop.
    task automatic begin_event(input int c, input string name, input bit from_target = 1);
        case_name = $sformatf("%s %s", corner_names[c], name);
        cases_run++;
        if (dut.corner != c || !dut.locked || dut.cal_fail
                || (from_target && (dut.mode || dut.offset_hz != 0.0 || ref_period_ns != 32.0e9 / targets[c]
                                    || dut.bank != lock_banks[c])))
            settle_in_lock(c);
        cycles(SHORT_HOLD_CYCLES);
        check(dut.locked, "not locked before the event");
    endtask

    function automatic real hold_us();
        return RELOCK_HOLD_CYCLES * ref_period_ns / 1.0e3;
    endfunction

    function automatic real magnitude(input real value);
        return (value < 0.0) ? -value : value;
    endfunction

    // Check an event that the loop must ride out in RUN on its bank
    task automatic check_in_run(input real limit_us);
        check(!event_left_run && event_searches == 0, "the sequencer left RUN");
        check(event_losses == 0, "a loss of lock fired");
        check(!bank_moved, "the bank changed");
        check(!event_cal_fail, "cal_fail was raised");
        check(dut.locked && recovery_us() >= 0.0 && recovery_us() <= limit_us,
              $sformatf("not locked again within %0.1f us", limit_us));
    endtask

    // Check a relock within a limit from event_ns
    task automatic check_relock(input real limit_us);
        check(!event_cal_fail, "cal_fail was raised");
        check(dut.locked && recovery_us() >= 0.0 && recovery_us() <= limit_us,
              $sformatf("not locked again within %0.1f us", limit_us));
    endtask

    // Wait until the present search has started a number of count windows
    task automatic wait_windows(input int windows, input real limit_us, output bit started);
        real start_ns;
        start_ns = $realtime;
        while (!(dut.ctrl.state == SEARCH_STATE && count_windows >= windows) && !dut.cal_fail
               && $realtime - start_ns < limit_us * 1.0e3)
            @(posedge ref_clk);
        started = (dut.ctrl.state == SEARCH_STATE && count_windows >= windows);
    endtask

    // Clear enable for 2 cycles, or for ENABLE_OFF_US, and mark the re-enable as the event
    task automatic clear_enable(input bit long_clear);
        if (long_clear) begin
            dut.apb_write(CTRL, 16'b100);
            cycles($rtoi(ENABLE_OFF_US * 1.0e3 / ref_period_ns));
            dut.apb_write(CTRL, 16'b101);
        end else
            dut.apb_write_twice(CTRL, 16'b100, 16'b101);
        event_ns = $realtime;
    endtask

    // Step the reference phase in lock
    task automatic phase_step(input int c, input real step_ps, input real limit_us);
        real move;
        begin_event(c, $sformatf("reference phase step %+0.0f ps", step_ps));
        @(posedge ref_clk);
        #1 ref_jump_ns = step_ps * 1.0e-3;
        start_watch();
        observe(limit_us + hold_us());
        move = integral_codes() - integral_before;
        report("");
        check_in_run(limit_us);
        check(magnitude(move) <= MOVE_TOLERANCE_CODES, $sformatf("the integral moved %0.3f code", move));
    endtask

    // Step the oscillator from its present offset, in codes of the local gain
    task automatic frequency_step(input int c, input real step_codes);
        real move;
        begin_event(c, $sformatf("oscillator step %+0.1f code", step_codes), step_codes > 0.0);
        start_watch();
        dut.offset_frequency(dut.offset_hz + step_codes * hz_per_code[c]);
        observe(STEP_RECOVERY_US + hold_us());
        move = integral_codes() - integral_before;
        report($sformatf(", integral moved %+0.3f code", move));
        check_in_run(STEP_RECOVERY_US);
        check(magnitude(move + step_codes) <= MOVE_TOLERANCE_CODES,
              $sformatf("the integral moved %0.3f code for a step of %0.1f", move, step_codes));
    endtask

    // Step the reference frequency from one offset from the target to another
    task automatic reference_step(input int c, input real from_ppm, input real to_ppm, input real limit_us,
                                  input bit backoff_expected);
        real new_period_ns, expected, move;
        begin_event(c, $sformatf("reference step %+0.0f ppm", to_ppm - from_ppm), from_ppm == 0.0);
        new_period_ns = 32.0e9 / (targets[c] * (1.0 + to_ppm * 1.0e-6));
        expected = (32.0e9 / new_period_ns - 32.0e9 / ref_period_ns) / hz_per_code[c];
        @(posedge ref_clk);
        #1 ref_period_ns = new_period_ns;
        start_watch();
        observe(limit_us + hold_us());
        move = integral_codes() - integral_before;
        report($sformatf(", integral moved %+0.3f code for %+0.3f", move, expected));
        check_in_run(limit_us);
        check(magnitude(move - expected) <= MOVE_TOLERANCE_CODES,
              $sformatf("the integral moved %0.3f code, not %0.3f", move, expected));
        if (backoff_expected)
            check(event_backoffs > 0, "no back-off for a step past the p cell");
    endtask

    // Write registers in lock without changing the loop
    task automatic register_writes(input int c);
        logic [15:0] gear2_value, gear3_value, lock_value, trims_value;
        begin_event(c, "register writes in lock");
        start_watch();
        dut.apb_read(GEAR3, gear3_value);
        dut.apb_write(GEAR3, gear3_value);
        dut.apb_read(GEAR2, gear2_value);
        dut.apb_write(GEAR2, gear2_value);
        dut.apb_read(LOCK, lock_value);
        dut.apb_write(LOCK, lock_value);
        dut.apb_write(TRIMS, 16'h79a6);
        cycles(WRITE_HOLD_CYCLES);
        watching = 0;
        dut.apb_read(TRIMS, trims_value);
        report($sformatf(", GEAR2 %h, GEAR3 %h and LOCK %h rewritten, trims %h written", gear2_value, gear3_value,
                         lock_value, trims_value));
        check(fell_ns < 0.0 && dut.locked, "locked fell");
        check(event_backoffs == 0 && !event_left_run && !bank_moved, "the loop changed");
        check(trims_value == 16'h79a6 && {dut.trim3, dut.trim2, dut.trim1, dut.trim0} == 16'h79a6, "the trims were not written");
    endtask

    // Enter manual mode in lock, hold, and leave it again
    task automatic manual_round_trip(input int c);
        real off_codes;
        int  held_fine;
        begin_event(c, "manual mode entered and left");
        start_watch();
        dut.apb_write(CTRL, 16'b111);
        cycles(2);
        off_codes = (clock_hz() - 32.0e9 / ref_period_ns) / hz_per_code[c];
        held_fine = dut.fine;
        check(dut.ctrl.state == MANUAL_STATE, "manual mode not entered");
        cycles(MANUAL_CYCLES);
        dut.apb_write(CTRL, 16'b101);
        event_ns = $realtime;
        observe(LOCK_AFTER_PRESET_US + hold_us());
        report($sformatf(", held at fine %0d, %+0.3f code from 32 x ref, restarted from %0.3f, recovery from the exit",
                         held_fine, off_codes, restart_integral));
        check(magnitude(off_codes) <= MANUAL_HOLD_CODES, $sformatf("the clock jumped %0.3f code on entry", off_codes));
        check(restart_integral == real'(held_fine), "the loop did not restart from the held code");
        check(event_searches == 0 && event_losses == 0 && !bank_moved, "a search ran or the bank changed");
        check_relock(LOCK_AFTER_PRESET_US);
    endtask

    // Write the quadrature trims in lock
    task automatic qtrim_write(input int c);
        logic [15:0] written, previous;
        bit          at_once;
        begin_event(c, "quadrature trim write in lock");
        start_watch();
        previous = {dut.qtrim3, dut.qtrim2, dut.qtrim1, dut.qtrim0};
        dut.apb_write(QTRIM, QTRIM_WRITTEN);
        at_once = ({dut.qtrim3, dut.qtrim2, dut.qtrim1, dut.qtrim0} == QTRIM_WRITTEN);
        cycles(WRITE_HOLD_CYCLES);
        watching = 0;
        dut.apb_read(QTRIM, written);
        report($sformatf(", qtrims %h written over %h, on the outputs %0s", written, previous,
                         at_once ? "at the write" : "late"));
        check(fell_ns < 0.0 && dut.locked, "locked fell");
        check(event_backoffs == 0 && event_searches == 0 && !event_left_run && !bank_moved, "the loop changed");
        check(at_once, "the quadrature trims did not reach the outputs at the write");
        check(written == QTRIM_WRITTEN && {dut.qtrim3, dut.qtrim2, dut.qtrim1, dut.qtrim0} == QTRIM_WRITTEN,
              $sformatf("quadrature trims read back %h", written));
    endtask

    // Write the mode in lock, to the 3.0 GHz mode and back
    // The write restarts the start-up, so recovery runs from the write through a whole search.
    task automatic mode_write(input int c, input bit to_mode);
        logic [15:0] value;
        real         error_hz;
        begin_event(c, to_mode ? "mode write to 3.0 GHz in lock" : "mode write back to 3.2 GHz in lock", to_mode);
        check(dut.mode == !to_mode, "not in the other mode before the write");
        dut.apb_read(MODE, value);
        start_watch();
        dut.apb_write(MODE, {value[15:1], to_mode});
        event_ns = $realtime;
        observe(MODE_LOCK_US + hold_us());
        error_hz = clock_hz() - divide_ratio() * 1.0e9 / ref_period_ns;
        report($sformatf(", mode %b, clock %+0.3f MHz from %0.0f x ref at the end, recovery from the write", dut.mode,
                         error_hz / 1.0e6, divide_ratio()));
        check(dut.mode == to_mode, "the mode was not written");
        check(event_idle && event_searches > 0, "the write did not restart the start-up");
        check(magnitude(error_hz) <= COUNT_HZ, "the clock is not at N times the reference");
        check_relock(MODE_LOCK_US);
    endtask

    // Lock from enable in the 3.0 GHz mode
    task automatic lock_from_enable_in_mode(input int c, input real hz);
        logic [15:0] value;
        real         taken_us;
        case_name = $sformatf("%s lock from enable in the 3.0 GHz mode", corner_names[c]);
        cases_run++;
        restart(c, hz);
        dut.apb_write(CTRL, 16'b100);
        dut.apb_read(MODE, value);
        dut.apb_write(MODE, {value[15:1], 1'b1});
        cycles(2);
        dut.apb_write(CTRL, 16'b101);
        losses = 0;
        wait_lock(LOCK_FROM_ENABLE_US, taken_us);
        $display("logic_tb: %s: target %0.4f GHz, bank %0d, fine %0d, cal_fail %b, locked after %0.3f us from enable, %0d trials",
                 case_name, 30.0 / ref_period_ns, dut.bank, dut.fine, dut.cal_fail, taken_us, search_counts.size());
        check(dut.mode, "not in the 3.0 GHz mode");
        check(dut.locked && !dut.cal_fail, "the loop did not lock from enable");
        check(taken_us <= LOCK_FROM_ENABLE_US, $sformatf("lock took %0.3f us", taken_us));
        check(magnitude(clock_hz() - 30.0e9 / ref_period_ns) <= COUNT_HZ, "the clock is not at 30 times the reference");
    endtask

    // Jump the reference phase by 3 ns
    task automatic phase_jump(input int c);
        begin_event(c, $sformatf("reference phase jump of %0.0f ns", JUMP_NS));
        @(posedge ref_clk);
        #1 ref_jump_ns = JUMP_NS;
        start_watch();
        observe(JUMP_RECOVERY_US + hold_us());
        report("");
        check_relock(JUMP_RECOVERY_US);
    endtask

    // Drop fb pulses at the logic, as a divider upset, for a cycle slip
    task automatic dropped_pulses(input int c);
        begin_event(c, $sformatf("%0d fb pulses dropped (cycle slip)", DROPPED_PULSES));
        @(negedge dut.fb_clk);
        start_watch();
        dut.fb_stuck = 1;
        repeat (DROPPED_PULSES) @(negedge dut.fb_clk);
        dut.fb_stuck = 0;
        observe(LOCK_FROM_ENABLE_US + hold_us());
        report("");
        check(event_slips > 0 && event_losses > 0, "the slip did not fire a loss");
        check_relock(LOCK_FROM_ENABLE_US);
    endtask

    // Clear enable for 2 cycles in lock
    task automatic enable_in_lock(input int c);
        begin_event(c, "enable cleared for 2 cycles in lock");
        start_watch();
        clear_enable(0);
        observe(REENABLE_LOCK_US + hold_us());
        report(", recovery from the re-enable");
        check(event_idle, "the sequencer did not see enable low");
        check_relock(REENABLE_LOCK_US);
        check_slots();
    endtask

    // Reset in lock, in the middle of a cycle
    task automatic reset_in_lock(input int c);
        begin_event(c, "reset in lock");
        check(dut.tracking, "not tracking before the reset");
        start_watch();
        #3.7 rst_n = 1'b0;
        #1;
        check((^outputs) !== 1'bx, "outputs unknown in reset");
        check(!dut.locked && !dut.tracking && !dut.cal_fail && !dut.p && !dut.en && !dut.div_rst_n && dut.bank == 4'd8 &&
              dut.fine == 8'd128 && {dut.trim3, dut.trim2, dut.trim1, dut.trim0} == 16'h8888 &&
              {dut.qtrim3, dut.qtrim2, dut.qtrim1, dut.qtrim0} == 16'h8888 && !dut.mode,
              "outputs not at their reset values");
        cycles(3);
        rst_n = 1'b1;
        event_ns = $realtime;
        observe(LOCK_FROM_ENABLE_US + hold_us());
        report(", outputs at their reset values, recovery from the release");
        check_relock(LOCK_FROM_ENABLE_US);
    endtask

    // Drift the oscillator slowly up until the loop walks the code to 0
    // The loop is entered near code 0 because acquisition from the divider restart swings the integral
    // up by 25 to 45 codes first. The ramp runs at a share of the tracking gear's own slew, so the loop
    // follows it in lock.
    task automatic drift_to_rail(input int c);
        real hz, taken_us, rate_codes, drop_cycles;
        int  ramp_cycles, limit_cycles;
        logic [15:0] gear3_value;
        case_name = $sformatf("%s drift to the bottom rail", corner_names[c]);
        cases_run++;
        restart(c, targets[c]);
        enter_manual();
        wait (dut.ctrl.state == MANUAL_STATE);
        cycles(100);
        measure(lock_banks[c], DRIFT_START_CODE, hz);
        ref_period_ns = 32.0e9 / hz;
        dut.apb_write(CTRL, 16'b101);
        wait_lock(LOCK_AFTER_PRESET_US, taken_us);
        check(dut.locked, $sformatf("no lock at code %0d of bank %0d", DRIFT_START_CODE, lock_banks[c]));
        cycles(SHORT_HOLD_CYCLES);
        dut.apb_read(GEAR3, gear3_value);
        rate_codes = DRIFT_SHARE_OF_KI * 2.0 ** (-real'(gear3_value[9:6]));
        limit_cycles = $rtoi((DRIFT_START_CODE + 2.0) / rate_codes);
        start_watch();
        ramp_cycles = 0;
        while (ramp_cycles < limit_cycles && rail_ns < 0.0) begin
            @(posedge ref_clk);
            ramp_cycles++;
            dut.offset_frequency(real'(ramp_cycles) * rate_codes * hz_per_code[c]);
        end
        event_ns = (rail_ns >= 0.0) ? rail_ns : $realtime;
        observe(LOCK_FROM_ENABLE_US + hold_us());
        drop_cycles = (fell_ns - rail_ns) / ref_period_ns;
        report($sformatf(", drift of %0.5f code a cycle from code %0d reached the rail after %0.2f us, locked fell %0.0f cycles after it, recovery from the rail",
                         rate_codes, DRIFT_START_CODE, (rail_ns - watch_ns) / 1.0e3, drop_cycles));
        check(rail_ns >= 0.0, "the code never reached the rail");
        check(fell_ns >= rail_ns, "locked fell before the code reached the rail");
        check(drop_cycles <= RAIL_DROP_CYCLES, $sformatf("locked fell %0.0f cycles after the rail", drop_cycles));
        check(event_losses > 0, "no loss of lock at the rail");
        check(dut.bank != bank_before, "the relock did not move to another band");
        check_relock(LOCK_FROM_ENABLE_US);
    endtask

    // Force a loss with an oscillator step past the top rail, then clear enable in the relock search
    task automatic enable_in_relock(input int c);
        bit started;
        begin_event(c, "enable cleared for 2 cycles in an auto-relock search");
        start_watch();
        dut.offset_frequency(-(255.0 - lock_codes[c] + RAIL_STEP_CODES) * hz_per_code[c]);
        wait_windows(2, LOCK_FROM_ENABLE_US, started);
        check(started, "no relock search started");
        cycles(COUNT_WINDOW_CYCLES / 2);
        clear_enable(0);
        observe(REENABLE_LOCK_US + hold_us());
        report($sformatf(", loss %0.2f us after the step, recovery from the re-enable", (loss_ns - watch_ns) / 1.0e3));
        check(event_losses > 0, "no loss of lock");
        check(event_idle, "the sequencer did not see enable low");
        check_relock(REENABLE_LOCK_US);
        check_slots();
    endtask

    // Clear enable in one trial of the search from enable
    task automatic enable_in_search(input int c, input int trial, input bit long_clear);
        bit    started;
        string length;
        length = "2 cycles";
        if (long_clear)
            length = $sformatf("%0.0f us", ENABLE_OFF_US);
        case_name = $sformatf("%s enable cleared for %0s in trial %0d", corner_names[c], length, trial + 1);
        cases_run++;
        restart(c, targets[c]);
        wait_windows(trial + 1, LOCK_FROM_ENABLE_US, started);
        check(started, "the trial never started");
        cycles(COUNT_WINDOW_CYCLES / 2);
        start_watch();
        clear_enable(long_clear);
        observe(REENABLE_LOCK_US + hold_us());
        report(", recovery from the re-enable");
        check(event_idle, "the sequencer did not see enable low");
        check_relock(REENABLE_LOCK_US);
        check_slots();
    endtask

    // Run every case
    initial begin : cases
        real taken_us, hz, code, codes_per_count, step_hz, preset_code, expected_code;
        int  b, chosen, near_slot;
        logic [15:0] data;

        $timeformat(-9, 1, " ns", 10);

        for (int c = 0; c < 3; c++)
            characterise(c);

        // Lock at each corner from enable and from a residual of one count either way, then run every event
        for (int c = 0; c < 3; c++) begin
            hz = target_of(c);
            b = band_of(c, hz);
            if (hz != NOMINAL_HZ)
                $display("logic_tb: %s reaches no 3.2 GHz, target moved to %0.4f GHz", corner_names[c], hz / 1e9);
            lock_from_enable(c, "lock from enable", hz, taken_us);
            lock_from_code(c, "residual of plus one count", hz, b, 1.0, 0.0);
            lock_from_code(c, "residual of minus one count", hz, b, -1.0, 0.0);

            // Ride out phase and frequency hits in RUN
            foreach (phase_steps_ps[i])
                phase_step(c, phase_steps_ps[i], (magnitude(phase_steps_ps[i]) > 100.0) ? WIDE_STEP_RECOVERY_US
                                                                                        : STEP_RECOVERY_US);
            frequency_step(c, FREQUENCY_STEP_CODES);
            frequency_step(c, -FREQUENCY_STEP_CODES);
            reference_step(c, 0.0, SMALL_REF_STEP_PPM, STEP_RECOVERY_US, 0);
            reference_step(c, SMALL_REF_STEP_PPM, 0.0, STEP_RECOVERY_US, 0);
            reference_step(c, 0.0, LARGE_REF_STEP_PPM, LARGE_STEP_RECOVERY_US, 1);
            reference_step(c, LARGE_REF_STEP_PPM, 0.0, LARGE_STEP_RECOVERY_US, 1);

            // Leave the loop alone through writes, and restart it from manual mode
            register_writes(c);
            qtrim_write(c);
            mode_write(c, 1);
            mode_write(c, 0);
            lock_from_enable_in_mode(c, hz);
            manual_round_trip(c);

            // Relock after a jump, a slip, enable and reset
            phase_jump(c);
            dropped_pulses(c);
            enable_in_lock(c);
            reset_in_lock(c);

            // Walk the code to the rail, and interrupt searches
            drift_to_rail(c);
            enable_in_relock(c);
            for (int trial = 0; trial < trials[c]; trial++) begin
                enable_in_search(c, trial, 0);
                enable_in_search(c, trial, 1);
            end
        end

        // Start one code off the lock code
        hz = target_of(0);
        lock_from_code(0, "one code off the preset", hz, band_of(0, hz), 0.0, 1.0);

        // Run off the low end and the high end
        case_name = "tt search off the low end";
        cases_run++;
        restart(0, band_high[0][0] + 30.0e6);
        wait_lock(LOCK_FROM_ENABLE_US, taken_us);
        read_slots();
        $display("logic_tb: %s: cal_fail %b after %0.3f us, last bank counted %0d", case_name, dut.cal_fail, taken_us,
                 banks[valid - 1]);
        check(dut.cal_fail && !dut.locked, "no cal_fail");
        check(valid == 5 && banks[4] == 0, "bank 0 was not counted");

        case_name = "tt search off the high end";
        cases_run++;
        restart(0, band_low[0][15] - 30.0e6);
        wait_lock(LOCK_FROM_ENABLE_US, taken_us);
        read_slots();
        $display("logic_tb: %s: cal_fail %b after %0.3f us, last bank counted %0d", case_name, dut.cal_fail, taken_us,
                 banks[valid - 1]);
        check(dut.cal_fail && !dut.locked, "no cal_fail");
        check(valid == 4 && banks[3] == 15, "bank 15 was not the last counted");

        // Keep fb stopped, as from an oscillator that never starts
        case_name = "tt implausible first count twice";
        cases_run++;
        restart(0, NOMINAL_HZ);
        dut.fb_stuck = 1;
        wait_lock(LOCK_FROM_ENABLE_US, taken_us);
        $display("logic_tb: %s: cal_fail %b after %0.3f us", case_name, dut.cal_fail, taken_us);
        check(dut.cal_fail && !dut.locked, "no cal_fail");
        check(taken_us > 2.0 * (1.04 + 2.56), "cal_fail came before the retry");

        // End the search on a bank that was not counted last
        // The target sits just above bank 10 at the search code, so bank 11 is counted last and rejected.
        case_name = "tt chosen bank counted before the last";
        cases_run++;
        hz = band_middle[0][10] + 0.3 * COUNT_HZ;
        restart(0, hz);
        wait (dut.ctrl.sequencer.state == 3'd3 || dut.cal_fail);
        read_slots();
        chosen = dut.ctrl.search.chosen_bank;
        near_slot = 0;
        for (int s = 0; s < valid; s++)
            if (banks[s] == chosen)
                near_slot = s;
        preset_code = real'(dut.ctrl.search.preset_integral) / 1024.0;
        expected_code = SEARCH_CODE - real'(counts[near_slot] - 256) * CODES_PER_COUNT;
        $display("logic_tb: %s: banks counted %0d %0d %0d %0d, counts %0d %0d %0d %0d, chosen %0d, preset %0.2f, expected %0.2f",
                 case_name, banks[0], banks[1], banks[2], banks[3], counts[0], counts[1], counts[2], counts[3],
                 chosen, preset_code, expected_code);
        check(chosen == 10 && banks[valid - 1] != chosen, "the case did not end on a bank counted before the last");
        check(preset_code - expected_code < 0.1 && expected_code - preset_code < 0.1, "preset not from the chosen bank's count");
        wait_lock(LOCK_FROM_ENABLE_US, taken_us);
        code = real'(dut.ctrl.filter.integral) / 1024.0;
        $display("logic_tb: %s: locked %b, lock integral %0.2f, preset %0.2f codes from it", case_name, dut.locked, code,
                 preset_code - code);
        check(dut.locked, "the loop did not lock");
        check(preset_code - code <= 1.2 * CODES_PER_COUNT && code - preset_code <= 1.2 * CODES_PER_COUNT,
              "preset more than a count from the lock code");

        // Place the target half a step plus one count above the middle of bank 11
        case_name = "tt half a step plus one count above a band";
        cases_run++;
        step_hz = band_middle[0][10] - band_middle[0][11];
        hz = band_middle[0][11] + 0.5 * step_hz + COUNT_HZ;
        restart(0, hz);
        wait (dut.ctrl.sequencer.state == 3'd3 || dut.cal_fail);
        preset_code = real'(dut.ctrl.search.preset_integral) / 1024.0;
        chosen = dut.ctrl.search.chosen_bank;
        wait_lock(LOCK_AFTER_PRESET_US + 13.0, taken_us);
        $display("logic_tb: %s: step %0.1f MHz, chosen bank %0d, preset %0.2f, fine %0d, locked %b after %0.3f us from the preset",
                 case_name, step_hz / 1e6, chosen, preset_code, dut.fine, dut.locked, taken_us);
        check(preset_code >= KP_ACQUISITION && preset_code <= 255 - KP_ACQUISITION, "preset within Kp of an end");
        check(dut.locked && losses == 0, "the loop did not lock without a loss");

        // Search at code 10 with the target 0.3 count below bank 11 there
        // Bank 11 then counts 256 or 257 and presets within Kp of code 0, so bank 12 must be taken.
        case_name = "tt search code near an end";
        cases_run++;
        restart(0, NOMINAL_HZ);
        enter_manual();
        wait (dut.ctrl.sequencer.state == 3'd7);
        cycles(100);
        measure(11, 10, hz);
        hz = hz - 0.3 * COUNT_HZ;
        restart(0, hz);
        dut.apb_write(SEARCH, 16'h0d0a);
        wait (dut.ctrl.sequencer.state == 3'd3 || dut.cal_fail);
        read_slots();
        preset_code = real'(dut.ctrl.search.preset_integral) / 1024.0;
        chosen = dut.ctrl.search.chosen_bank;
        near_slot = 0;
        for (int s = 1; s < valid; s++)
            if ((counts[s] > 256 ? counts[s] - 256 : 256 - counts[s]) < (counts[near_slot] > 256 ? counts[near_slot] - 256 : 256 - counts[near_slot]))
                near_slot = s;
        wait_lock(LOCK_AFTER_PRESET_US + 13.0, taken_us);
        $display("logic_tb: %s: nearest count %0d at bank %0d, chosen bank %0d, preset %0.2f, locked %b after %0.3f us",
                 case_name, counts[near_slot], banks[near_slot], chosen, preset_code, dut.locked, taken_us);
        check(chosen != banks[near_slot], "the counted neighbour was not taken");
        check(preset_code >= KP_ACQUISITION && preset_code <= 255 - KP_ACQUISITION, "preset within Kp of an end");
        check(dut.locked && losses == 0, "the loop did not lock without a loss");

        // Write and read back in manual mode
        case_name = "tt manual mode";
        cases_run++;
        restart(0, NOMINAL_HZ);
        cycles(10);
        dut.apb_write(CODES, 16'h0a55);
        dut.apb_read(CODES, data);
        check(data[11:8] != 4'ha || data[7:0] != 8'h55, "a code write took effect outside manual mode");
        enter_manual();
        dut.apb_write(CODES, 16'h0a55);
        dut.apb_read(CODES, data);
        check(data == 16'h0a55 && dut.bank == 4'ha && dut.fine == 8'h55, $sformatf("codes read back %h", data));
        dut.apb_write(TRIMS, 16'h3c5a);
        dut.apb_read(TRIMS, data);
        check(data == 16'h3c5a && {dut.trim3, dut.trim2, dut.trim1, dut.trim0} == 16'h3c5a,
              $sformatf("trims read back %h", data));
        dut.apb_write(GEAR1, 16'h0107);
        dut.apb_read(GEAR1, data);
        check(data == 16'h0107, $sformatf("gear 1 read back %h", data));
        dut.apb_read(STATUS, data);
        check(data[7:5] == 3'd7 && !data[0] && !data[1], $sformatf("status %h in manual mode", data));
        dut.apb_read(FINE_GAIN, data);
        check(data == 16'(FINE_GAIN_DEFAULT), $sformatf("fine gain default %0d", data));
        dut.apb_read(QTRIM, data);
        check(data == 16'h8888, $sformatf("quadrature trims default %h", data));
        dut.apb_read(MODE, data);
        check(data == 16'((SEARCH_CODE << 8) | 0), $sformatf("mode register default %h", data));
        dut.apb_read(MODE_GAIN, data);
        check(data == 16'(FINE_GAIN_DEFAULT), $sformatf("fine gain default of the 3.0 GHz mode %0d", data));
        dut.apb_write(MODE_GAIN, 16'h0123);
        dut.apb_read(MODE_GAIN, data);
        check(data == 16'h0123 && dut.ctrl.fine_gain == 12'(FINE_GAIN_DEFAULT),
              $sformatf("fine gain of the 3.0 GHz mode read back %h, live %0d", data, dut.ctrl.fine_gain));
        dut.apb_read(UNUSED, data);
        check(data == 16'h0000, $sformatf("unused address read %h", data));
        $display("logic_tb: %s: codes, trims, gear 1, status and the mode registers read back", case_name);

        // Delay the sign to just before the falling edge
        case_name = "tt early arriving late";
        cases_run++;
        hz = target_of(0);
        restart(0, hz);
        dut.early_delay_ns = 0.45 * ref_period_ns;
        wait_lock(LOCK_FROM_ENABLE_US, taken_us);
        $display("logic_tb: %s: sign delayed %0.2f ns, locked %b after %0.3f us", case_name, dut.early_delay_ns, dut.locked,
                 taken_us);
        check(dut.locked, "the loop did not lock with a late sign");
        cycles(HOLD_CYCLES);
        check(dut.locked && losses == 0, "lock not held with a late sign");

        $display("cases_run = %0d", cases_run);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

    // Stop a case that hangs
    initial begin : watchdog
        #4.0e6;
        failures++;
        $display("logic_tb: FAIL in %s: the run passed 4 ms", case_name);
        $display("cases_run = %0d", cases_run);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
