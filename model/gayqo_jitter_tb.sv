// Gayqo locked jitter testbench
`timescale 1ns / 1fs

// RECORD is untyped for the same reason as PARAMS in gayqo_analog_model.
module gayqo_jitter_tb #(
    parameter     PARAMS = "tests/cases/model_tt.params",
    parameter     RECORD = "jitter.txt",
    parameter int SETTLE = 1024,
    parameter int CYCLES = 65536
);

    localparam real        REF_NS = 10.0;
    localparam int         LOCK_CYCLES_MAX = 4000;
    localparam logic [2:0] RUN = 3'd5;

    // Reference without noise
    // The detector's noise stands in for the reference's own, so the fb phase is taken against ideal edges.
    logic ref_clk = 1'b0;
    real  ref_edge_ns = -1.0;

    initial begin
        #(REF_NS / 2.0);
        forever begin
            ref_clk = 1'b1;
            ref_edge_ns = $realtime;
            #(REF_NS / 2.0);
            ref_clk = 1'b0;
            #(REF_NS / 2.0);
        end
    end

    // Logic and analog model from reset
    logic rst_n = 1'b0;

    gayqo_harness #(.PARAMS(PARAMS)) dut (.ref_clk(ref_clk), .rst_n(rst_n));

    real fb_rise_ns = -1.0e9;

    always @(posedge dut.fb_clk)
        fb_rise_ns = $realtime;

    // Watch the hold of lock once per reference cycle, from the first lock on
    // The logic's outputs change on the rising edge, so the falling edge sees each cycle's values once.
    bit watching = 1'b0;
    int watched_cycles = 0;
    int unlocked_cycles = 0;
    int loss_cycles = 0;
    int off_run_cycles = 0;
    int held_cycles = -1;

    always @(negedge ref_clk)
        if (watching) begin
            if (held_cycles < 0 && (!dut.locked || dut.ctrl.loss || dut.ctrl.state != RUN))
                held_cycles = watched_cycles;
            watched_cycles++;
            if (!dut.locked)
                unlocked_cycles++;
            if (dut.ctrl.loss)
                loss_cycles++;
            if (dut.ctrl.state != RUN)
                off_run_cycles++;
        end

    initial begin : run
        integer file;
        int cycles, recorded;
        bit lock_from_enable;
        real edge_ns, enable_ns;

        $display("jitter: parameters %s, %0d cycles of settling, %0d cycles recorded", PARAMS, SETTLE, CYCLES);
        file = $fopen(RECORD, "w");
        if (file == 0)
            $fatal(1, "gayqo_jitter_tb: cannot write %s", RECORD);

        // Lock from enable
        repeat (4) @(posedge ref_clk);
        #1 rst_n = 1'b1;
        wait (dut.en === 1'b1);
        enable_ns = $realtime;
        cycles = 0;
        while (cycles < LOCK_CYCLES_MAX && !dut.locked && !dut.cal_fail) begin
            @(posedge ref_clk);
            #1;
            cycles++;
        end
        recorded = 0;
        lock_from_enable = dut.locked;
        if (lock_from_enable) begin
            $display("jitter: locked at bank %0d in %0.3f us", dut.bank, ($realtime - enable_ns) * 1.0e-3);
            watching = 1'b1;

            // Settle in the tracking gear
            repeat (SETTLE) @(posedge ref_clk);
            $display("jitter: settled %0d cycles, integral %0.4f codes", SETTLE, real'(dut.ctrl.integral) / 1024.0);

            // Record the fb phase of every reference cycle
            // fb rises within a few picoseconds of the reference edge in lock, so half a cycle later the
            // last rise is the one that belongs to the edge.
            for (int k = 0; k < CYCLES; k++) begin
                @(posedge ref_clk);
                edge_ns = ref_edge_ns;
                #(REF_NS / 2.0);
                $fdisplay(file, "%0d %0.6f", k, (fb_rise_ns - edge_ns) * 1.0e3);
                recorded++;
                if ((k + 1) % 16384 == 0)
                    $display("jitter: %0d cycles recorded", k + 1);
            end
            #(REF_NS / 4.0);
            watching = 1'b0;
        end else
            $display("jitter: no lock after %0d cycles (cal_fail %b, bank %0d, state %0d)", cycles, dut.cal_fail,
                     dut.bank, dut.ctrl.state);
        $fclose(file);

        // Print the counts, which the bench judges
        $display("lock_from_enable = %0d", lock_from_enable);
        $display("record_cycles = %0d", recorded);
        $display("watched_cycles = %0d", watched_cycles);
        $display("unlocked_cycles = %0d", unlocked_cycles);
        $display("loss_cycles = %0d", loss_cycles);
        $display("off_run_cycles = %0d", off_run_cycles);
        $display("held_cycles = %0d", held_cycles < 0 ? watched_cycles : held_cycles);
        $finish;
    end

endmodule
