// Gayqo logic testbench around the analog model

`timescale 1ns / 1fs

module gayqo_logic_tb;

    localparam real NOMINAL_HZ           = 3.2e9;
    localparam real COUNT_HZ             = 12.5e6;
    localparam real LOCK_FROM_ENABLE_US  = 20.0;
    localparam real LOCK_AFTER_PRESET_US = 8.0;
    localparam real ENTRY_LIMIT_CODES    = 0.1;
    localparam int  HOLD_CYCLES          = 2000;
    localparam int  SEARCH_CODE          = 137;
    localparam int  FINE_GAIN_DEFAULT    = 493;
    localparam real CODES_PER_COUNT      = FINE_GAIN_DEFAULT / 16.0;
    localparam int  KP_ACQUISITION       = 24;

    localparam logic [3:0] CTRL      = 4'h0;
    localparam logic [3:0] STATUS    = 4'h1;
    localparam logic [3:0] CODES     = 4'h2;
    localparam logic [3:0] GEAR1     = 4'h4;
    localparam logic [3:0] FINE_GAIN = 4'h7;
    localparam logic [3:0] SEARCH    = 4'h8;
    localparam logic [3:0] TRIMS     = 4'ha;
    localparam logic [3:0] COUNT0    = 4'hb;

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
    logic [41:0] outputs;

    assign outputs = {dut.en, dut.div_rst_n, dut.bank, dut.fine, dut.p, dut.trim0, dut.trim1, dut.trim2, dut.trim3,
                      dut.locked, dut.cal_fail, dut.tracking, dut.pready, dut.prdata[0]};

    initial #0.5 rst_n = 1'b0;

    always @(ref_clk or rst_n) begin
        #0.7;
        if ($realtime > 1.0 && ((^{outputs, dut.prdata}) === 1'bx)) begin
            unknown_outputs++;
            if (unknown_outputs <= 5)
                $display("logic_tb: unknown output at %0.1f ns: %b %b", $realtime, outputs, dut.prdata);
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

    // Restart the logic and the selected model at a reference frequency
    task automatic restart(input int new_corner, input real target_hz);
        rst_n = 1'b0;
        dut.fb_stuck = 0;
        dut.early_delay_ns = 0.0;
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
        $display("logic_tb: %s: target %0.4f GHz, bank %0d, fine %0d, cal_fail %b, locked after %0.3f us from enable",
                 case_name, hz / 1e9, dut.bank, dut.fine, dut.cal_fail, taken_us);
        check(dut.locked && !dut.cal_fail, "the loop did not lock from enable");
        check(taken_us <= LOCK_FROM_ENABLE_US, $sformatf("lock took %0.3f us", taken_us));
    endtask

    // Read the counts kept by the search
    int banks [5];
    int counts [5];
    int valid;

    task automatic read_slots();
        logic [15:0] data;
        valid = 0;
        for (int s = 0; s < 5; s++) begin
            dut.apb_read(COUNT0 + 4'(s), data);
            banks[s] = data[13:10];
            counts[s] = data[9:0];
            if (data[15])
                valid = s + 1;
        end
    endtask

    // Run every case
    initial begin : cases
        real taken_us, hz, code, codes_per_count, step_hz, preset_code, expected_code;
        int  b, chosen, near_slot;
        logic [15:0] data;

        $timeformat(-9, 1, " ns", 10);

        for (int c = 0; c < 3; c++)
            characterise(c);

        // Lock at each corner from enable and from a residual of one count either way
        for (int c = 0; c < 3; c++) begin
            hz = target_of(c);
            b = band_of(c, hz);
            if (hz != NOMINAL_HZ)
                $display("logic_tb: %s reaches no 3.2 GHz, target moved to %0.4f GHz", corner_names[c], hz / 1e9);
            lock_from_enable(c, "lock from enable", hz, taken_us);
            lock_from_code(c, "residual of plus one count", hz, b, 1.0, 0.0);
            lock_from_code(c, "residual of minus one count", hz, b, -1.0, 0.0);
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

        // Move the reference phase in lock and wait for the relock
        case_name = "tt reference phase jump";
        cases_run++;
        hz = target_of(0);
        restart(0, hz);
        wait_lock(LOCK_FROM_ENABLE_US, taken_us);
        cycles(100);
        check(dut.locked, "not locked before the jump");
        ref_jump_ns = 3.0;
        for (int n = 0; n < 2000 && dut.locked; n++)
            @(posedge ref_clk);
        wait_lock(LOCK_FROM_ENABLE_US, code);
        $display("logic_tb: %s: lock lost after the 3 ns jump, %0d loss events, relocked %b after %0.3f us",
                 case_name, losses, dut.locked, code);
        check(losses > 0, "no loss of lock after the jump");
        check(dut.locked, "no relock");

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
        $display("logic_tb: %s: codes, trims, gear 1 and status read back", case_name);

        // Reset in the middle of tracking
        case_name = "tt reset in tracking";
        cases_run++;
        hz = target_of(0);
        restart(0, hz);
        wait_lock(LOCK_FROM_ENABLE_US, taken_us);
        check(dut.tracking, "not tracking before the reset");
        #3.7 rst_n = 1'b0;
        #1;
        check((^outputs) !== 1'bx, "outputs unknown in reset");
        check(!dut.locked && !dut.tracking && !dut.cal_fail && !dut.p && !dut.en && !dut.div_rst_n && dut.bank == 4'd8 &&
              dut.fine == 8'd128 && {dut.trim3, dut.trim2, dut.trim1, dut.trim0} == 16'h8888,
              "outputs not at their reset values");
        cycles(3);
        rst_n = 1'b1;
        wait_lock(LOCK_FROM_ENABLE_US, taken_us);
        $display("logic_tb: %s: outputs at reset values, relocked %b after %0.3f us", case_name, dut.locked, taken_us);
        check(dut.locked, "no lock after the reset");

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
        #3.0e6;
        failures++;
        $display("logic_tb: FAIL in %s: the run passed 3 ms", case_name);
        $display("cases_run = %0d", cases_run);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
