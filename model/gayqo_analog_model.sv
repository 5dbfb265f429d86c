// Gayqo analog model
`timescale 1ns / 1fs

// PARAMS is untyped because Icarus 13 cannot bind a parameter of the instantiating module to a
// string-typed one. A string literal or a parameter can be passed either way.
module gayqo_analog_model #(parameter PARAMS = "tests/cases/model_tt.params") (
    input  logic       ref_clk, en, div_rst_n, p, mode,
    input  logic [3:0] bank,
    input  logic [7:0] fine,
    output logic       fb_clk, early);

    localparam int BANKS = 16;
    localparam int FLICKER_POLES = 7;
    localparam int FIELDS = 10;
    localparam real MODE_DIVIDE = 30.0;
    localparam real PI = 3.14159265358979;

    // Parameters read from PARAMS
    real band_hz [BANKS][3];
    real mode_band_hz [BANKS][3];
    real divide_ratio;
    real mode_cap_ratio;
    real startup_s;
    real divider_delay_s;
    real detector_offset_s;
    real detector_delay_s;
    real p_codes;
    real osc_jitter_s;
    real detector_noise_s;
    real osc_flicker_fm_hz2;
    integer seed;
    integer local_bank;
    real local_code;
    real local_hz;
    real local_gain_hz;
    real local_span_codes;
    real preset_first_fb_s;
    bit preset_hold = 0;
    bit loaded = 0;

    // Oscillator and divider state
    real phase = 0.0;           // oscillator cycles since time 0
    real phase_time_ns = 0.0;
    real freq_hz = 0.0;
    real law_hz = 0.0;
    real offset_hz = 0.0;
    real next_toggle = 2.0;     // phase of the next divider output toggle
    bit running = 0;
    bit counting = 0;
    logic fb_raw = 1'b0;
    integer enable_edges = 0;
    real rise_ns [2] = '{-1.0e9, -1.0e9};
    real fall_ns [2] = '{-1.0e9, -1.0e9};
    event wake;

    // Flicker FM state
    real flicker_state [FLICKER_POLES];
    real flicker_rate [FLICKER_POLES];
    real flicker_rms [FLICKER_POLES];
    real flicker_hz = 0.0;
    real flicker_time_ns = 0.0;

    initial begin
        fb_clk = 1'b0;
        early = 1'b0;
    end

    // Read the parameter file
    function automatic bit is_blank(input string line);
        for (int i = 0; i < line.len(); i++)
            if (line[i] != " " && line[i] != "\t" && line[i] != "\n" && line[i] != "\r")
                return 0;
        return 1;
    endfunction

    // Name of each required field, in the order of the seen bits
    function automatic string field_name(input int index);
        case (index)
            0: return "divide";
            1: return "startup_s";
            2: return "divider_delay_s";
            3: return "detector_offset_s";
            4: return "detector_delay_s";
            5: return "p_codes";
            6: return "osc_jitter_s";
            7: return "detector_noise_s";
            8: return "seed";
            9: return "mode_cap_ratio";
            default: return "";
        endcase
    endfunction

    initial begin : read_params
        integer file, fields, row, line_number, index;
        string line, name;
        real value, low, middle, high;
        bit [FIELDS-1:0] seen;
        bit [BANKS-1:0] seen_band;

        seen = '0;
        seen_band = '0;
        divide_ratio = 0.0;
        local_bank = -1;
        local_gain_hz = 0.0;
        local_span_codes = 0.0;
        preset_first_fb_s = -1.0;
        osc_flicker_fm_hz2 = 0.0;
        file = $fopen(PARAMS, "r");
        if (file == 0)
            $fatal(1, "gayqo_analog_model: cannot open %s", PARAMS);
        line_number = 0;
        while (!$feof(file)) begin
            line = "";
            if ($fgets(line, file) == 0)
                break;
            line_number++;
            if (is_blank(line) || line[0] == "#")
                continue;
            name = "";
            if ($sscanf(line, "%s", name) != 1)
                $fatal(1, "gayqo_analog_model: %s line %0d is garbled: %s", PARAMS, line_number, line);
            if (name == "band") begin
                fields = $sscanf(line, "band %d %g %g %g", row, low, middle, high);
                if (fields != 4 || row < 0 || row >= BANKS || !(low > 1.0e9) || !(middle > 1.0e9) || !(high > 1.0e9))
                    $fatal(1, "gayqo_analog_model: %s line %0d is not a band row: %s", PARAMS, line_number, line);
                band_hz[row][0] = low;
                band_hz[row][1] = middle;
                band_hz[row][2] = high;
                seen_band[row] = 1;
                continue;
            end
            fields = $sscanf(line, "%s %g", name, value);
            if (fields != 2)
                $fatal(1, "gayqo_analog_model: %s line %0d has no value: %s", PARAMS, line_number, line);
            index = -1;
            for (int i = 0; i < FIELDS; i++)
                if (name == field_name(i))
                    index = i;
            if (index >= 0)
                seen[index] = 1;
            if (name == "divide") divide_ratio = value;
            else if (name == "startup_s") startup_s = value;
            else if (name == "divider_delay_s") divider_delay_s = value;
            else if (name == "detector_offset_s") detector_offset_s = value;
            else if (name == "detector_delay_s") detector_delay_s = value;
            else if (name == "p_codes") p_codes = value;
            else if (name == "osc_jitter_s") osc_jitter_s = value;
            else if (name == "detector_noise_s") detector_noise_s = value;
            else if (name == "osc_flicker_fm_hz2") osc_flicker_fm_hz2 = value;
            else if (name == "seed") seed = integer'(value);
            else if (name == "mode_cap_ratio") mode_cap_ratio = value;
            else if (name == "local_bank") local_bank = integer'(value);
            else if (name == "local_code") local_code = value;
            else if (name == "local_hz") local_hz = value;
            else if (name == "local_gain_hz") local_gain_hz = value;
            else if (name == "local_span_codes") local_span_codes = value;
            else if (name == "preset_first_fb_s") preset_first_fb_s = value;
            else
                $fatal(1, "gayqo_analog_model: %s line %0d has an unknown name: %s", PARAMS, line_number, name);
        end
        $fclose(file);

        // Check that nothing is missing
        for (int i = 0; i < FIELDS; i++)
            if (!seen[i])
                $fatal(1, "gayqo_analog_model: %s has no %s", PARAMS, field_name(i));
        for (int b = 0; b < BANKS; b++)
            if (!seen_band[b])
                $fatal(1, "gayqo_analog_model: %s has no band row %0d", PARAMS, b);
        if (divide_ratio != 32.0)
            $fatal(1, "gayqo_analog_model: only a divide ratio of 32 is modelled, %s gives %g", PARAMS, divide_ratio);
        if (!(detector_delay_s > 0.0) || detector_delay_s <= ((detector_offset_s < 0.0) ? -detector_offset_s : detector_offset_s) + 6.0 * detector_noise_s)
            $fatal(1, "gayqo_analog_model: detector_delay_s must exceed the offset and noise in %s", PARAMS);
        if (startup_s < 0.0 || divider_delay_s < 0.0 || osc_jitter_s < 0.0 || detector_noise_s < 0.0)
            $fatal(1, "gayqo_analog_model: a time in %s is negative", PARAMS);
        if (!(mode_cap_ratio >= 0.0) || mode_cap_ratio >= 1.0)
            $fatal(1, "gayqo_analog_model: mode_cap_ratio in %s must lie in 0 to 1", PARAMS);
        if (osc_flicker_fm_hz2 < 0.0)
            $fatal(1, "gayqo_analog_model: osc_flicker_fm_hz2 in %s is negative", PARAMS);
        if (preset_first_fb_s >= 0.0 && preset_first_fb_s <= divider_delay_s)
            $fatal(1, "gayqo_analog_model: preset_first_fb_s must exceed divider_delay_s in %s", PARAMS);
        preset_hold = (preset_first_fb_s >= 0.0);
        tune_mode_bands();

        // Start every flicker source from its stationary spread
        if (osc_flicker_fm_hz2 > 0.0) begin
            flicker_hz = 0.0;
            for (int i = 0; i < FLICKER_POLES; i++) begin
                flicker_rate[i] = -2.0 * PI * flicker_pole_hz(i);
                flicker_rms[i] = flicker_rms_hz(i);
                flicker_state[i] = flicker_rms[i] * real'($dist_normal(seed, 0, 1000000)) / 1.0e6;
                flicker_hz += flicker_state[i];
            end
        end
        loaded = 1;
    end

    // Band table of the 3.0 GHz mode from the tank equation
    // Each point's tank capacitance follows from its frequency against a fixed inductance, and the mode
    // capacitor adds mode_cap_ratio times the capacitance of bank 8 at code 128 to every point. The
    // inductance cancels, so its value is arbitrary.
    function automatic real tank_capacitance(input real hz, input real inductance);
        return 1.0 / ((2.0 * PI * hz) ** 2 * inductance);
    endfunction

    function automatic real tank_frequency(input real capacitance, input real inductance);
        return 1.0 / (2.0 * PI * $sqrt(inductance * capacitance));
    endfunction

    task automatic tune_mode_bands();
        real inductance, mode_capacitance;
        inductance = 1.0e-9;
        mode_capacitance = mode_cap_ratio * tank_capacitance(band_hz[8][1], inductance);
        for (int b = 0; b < BANKS; b++)
            for (int k = 0; k < 3; k++)
                mode_band_hz[b][k] = tank_frequency(tank_capacitance(band_hz[b][k], inductance) + mode_capacitance,
                                                    inductance);
    endtask

    // Flicker FM as a sum of first-order low-passed white sources
    // One pole a decade from 100 Hz to 10 MHz, each source with a variance of h ln 10, sums to S_f = h/f
    // within 0.25 dB between the poles. Each source is stepped exactly over the time since its last step,
    // once a divider toggle (5 ns at 3.2 GHz). Sampled at that rate the sum falls 4 dB short near 100 MHz,
    // so a last pole at 45 MHz with half the variance fills it in. The held sum then follows h/f within
    // 0.5 dB from 1 kHz to 100 MHz.
    function automatic real flicker_pole_hz(input int index);
        return (index < FLICKER_POLES - 1) ? 100.0 * 10.0 ** index : 45.0e6;
    endfunction

    function automatic real flicker_rms_hz(input int index);
        return $sqrt(osc_flicker_fm_hz2 * $ln(10.0) * ((index < FLICKER_POLES - 1) ? 1.0 : 0.5));
    endfunction

    task automatic step_flicker();
        real elapsed_s, decay;
        elapsed_s = ($realtime - flicker_time_ns) * 1.0e-9;
        flicker_time_ns = $realtime;
        flicker_hz = 0.0;
        for (int i = 0; i < FLICKER_POLES; i++) begin
            decay = $exp(flicker_rate[i] * elapsed_s);
            flicker_state[i] = decay * flicker_state[i]
                + $sqrt(1.0 - decay * decay) * flicker_rms[i] * real'($dist_normal(seed, 0, 1000000)) / 1.0e6;
            flicker_hz += flicker_state[i];
        end
    endtask

    // Frequency from bank, code, p and mode
    // Each band holds a quadratic through codes 0, 128 and 255. A local gain from the loop bench
    // replaces it near the lock code of the 3.2 GHz mode where one is given.
    function automatic real frequency(input int b, input real code, input bit tuned = 0);
        real l0, l1, l2;
        if (tuned)
            return quadratic(mode_band_hz[b][0], mode_band_hz[b][1], mode_band_hz[b][2], code);
        if (local_gain_hz > 0.0 && b == local_bank && code >= local_code - local_span_codes
                && code <= local_code + local_span_codes)
            return local_hz + local_gain_hz * (code - local_code);
        return quadratic(band_hz[b][0], band_hz[b][1], band_hz[b][2], code);
    endfunction

    function automatic real quadratic(input real f0, input real f128, input real f255, input real code);
        real l0, l1, l2;
        l0 = (code - 128.0) * (code - 255.0) / ((0.0 - 128.0) * (0.0 - 255.0));
        l1 = (code - 0.0) * (code - 255.0) / ((128.0 - 0.0) * (128.0 - 255.0));
        l2 = (code - 0.0) * (code - 128.0) / ((255.0 - 0.0) * (255.0 - 128.0));
        return l0 * f0 + l1 * f128 + l2 * f255;
    endfunction

    // Advance the phase to the present time
    task automatic advance();
        real now_ns;
        now_ns = $realtime;
        phase = phase + freq_hz * 1.0e-9 * (now_ns - phase_time_ns);
        phase_time_ns = now_ns;
    endtask

    // Take the frequency from the present controls
    // An unknown code holds the last frequency, so the testbench sees the fault on its own outputs.
    task automatic update_frequency();
        if (!running)
            freq_hz = 0.0;
        else if ((^{bank, fine, p, mode}) !== 1'bx) begin
            law_hz = frequency(int'(bank), real'(fine) + (p ? p_codes : 0.0), mode);
            freq_hz = law_hz + flicker_hz + offset_hz;
        end
        counting = running && (div_rst_n === 1'b1);
    endtask

    // Add the stepped flicker to the law of the present codes
    // The codes cannot change inside a step, so the law from their last change still holds.
    task automatic update_flicker();
        if (running && (^{bank, fine, p, mode}) !== 1'bx)
            freq_hz = law_hz + flicker_hz + offset_hz;
    endtask

    // Offset the oscillator from its law, as a testbench's frequency hit or drift
    task automatic set_offset(input real hz);
        wait (loaded);
        advance();
        offset_hz = hz;
        update_frequency();
        ->wake;
    endtask

    // Start the oscillator after the cold-start time
    task automatic start_after(input integer edge_number);
        #(startup_s * 1.0e9);
        if (en === 1'b1 && edge_number == enable_edges) begin
            advance();
            running = 1;
            update_frequency();
            ->wake;
        end
    endtask

    // A preset run ignores the first rise of en and div_rst_n, and ends at their first low
    always @(en) begin
        wait (loaded);
        if (en === 1'b0)
            preset_hold = 0;
        if (!preset_hold) begin
            enable_edges++;
            advance();
            running = 0;
            update_frequency();
            ->wake;
            if (en === 1'b1)
                fork
                    start_after(enable_edges);
                join_none
        end
    end

    // Start a preset run with the oscillator running and the first fb rise placed
    initial begin : preset_start
        real now_ns;
        wait (loaded);
        // Wait 1 fs, so that the logic's reset values have reached the codes
        if (preset_hold) begin
            #1.0e-6;
            advance();
            running = 1;
            update_frequency();
            now_ns = $realtime;
            next_toggle = phase + freq_hz * 1.0e-9 * ((preset_first_fb_s - divider_delay_s) * 1.0e9 - now_ns);
            ->wake;
        end
    end

    // Follow the codes
    always @(bank, fine, p, mode) begin
        wait (loaded);
        advance();
        update_frequency();
        ->wake;
    end

    // Restart the divider
    // Every stage after the CML divider is reset low, so the first rise of fb follows the first
    // rise of the divide-by-2 output after the release.
    always @(div_rst_n) begin
        wait (loaded);
        if (div_rst_n === 1'b0)
            preset_hold = 0;
        advance();
        if (div_rst_n !== 1'b1)
            fb_raw = 1'b0;
        else if (!preset_hold)
            next_toggle = 2.0 * $floor(phase / 2.0) + 2.0;
        update_frequency();
        ->wake;
    end

    // Run the divider one output edge at a time
    always begin : divider
        real wait_ns, kick;
        if (!counting || !(freq_hz > 0.0))
            @(wake);
        else begin
            advance();
            wait_ns = (next_toggle - phase) / (freq_hz * 1.0e-9);
            if (wait_ns < 0.0)
                wait_ns = 0.0;
            fork
                #(wait_ns);
                @(wake);
            join_any
            disable fork;
            advance();

            // The timer rounds to 1 fs, which can leave the phase a few millionths of a cycle short
            if (counting && phase >= next_toggle - 1.0e-5) begin
                fb_raw = !fb_raw;
                next_toggle = next_toggle + ((mode === 1'b1) ? MODE_DIVIDE : divide_ratio) / 2.0;
                if (fb_raw && osc_jitter_s > 0.0) begin
                    kick = osc_jitter_s * freq_hz * real'($dist_normal(seed, 0, 1000000)) / 1.0e6;
                    phase = phase - kick;
                end
                if (osc_flicker_fm_hz2 > 0.0) begin
                    step_flicker();
                    update_flicker();
                end
            end
        end
    end

    // Delay the divider output
    always @(fb_raw)
        fb_clk <= #(divider_delay_s * 1.0e9) fb_raw;

    always @(posedge fb_clk) begin
        rise_ns[1] = rise_ns[0];
        rise_ns[0] = $realtime;
    end

    always @(negedge fb_clk) begin
        fall_ns[1] = fall_ns[0];
        fall_ns[0] = $realtime;
    end

    // Level of fb at an earlier time, from its last two rises and falls
    function automatic logic fb_level(input real at_ns);
        real rise, fall;
        rise = -1.0e9;
        fall = -1.0e9;
        for (int i = 0; i < 2; i++) begin
            if (rise_ns[i] <= at_ns && rise_ns[i] > rise) rise = rise_ns[i];
            if (fall_ns[i] <= at_ns && fall_ns[i] > fall) fall = fall_ns[i];
        end
        return rise > fall;
    endfunction

    // Decide the detector sign
    // The decision is taken detector_delay_s after the reference edge, so fb edges up to that late are
    // already in the history. early is high when fb rose before ref plus the offset.
    always @(posedge ref_clk) begin : detector
        real sample_ns;
        wait (loaded);
        sample_ns = $realtime + detector_offset_s * 1.0e9;
        if (detector_noise_s > 0.0)
            sample_ns = sample_ns + detector_noise_s * 1.0e9 * real'($dist_normal(seed, 0, 1000000)) / 1.0e6;
        #(detector_delay_s * 1.0e9);
        early = fb_level(sample_ns);
    end

endmodule
