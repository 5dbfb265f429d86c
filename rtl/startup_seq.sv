// Start-up sequencer

module startup_seq #(
    parameter logic START_RUNNING   = 1'b0,
    parameter logic EN_RESET        = 1'b0,
    parameter logic DIV_RST_N_RESET = 1'b0,
    parameter int   RESTART_CYCLES  = 8
) (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic        restart,
    input  logic        manual,
    input  logic        auto_relock,
    input  logic [10:0] startup_wait,
    input  logic        search_done,
    input  logic        search_fail,
    input  logic        search_implausible,
    input  logic        loss,
    output logic [2:0]  state,
    output logic        en,
    output logic        div_rst_n,
    output logic        search_start,
    output logic        filter_load,
    output logic        filter_run,
    output logic        from_manual,
    output logic        cal_fail,
    output logic        drive_manual,
    output logic        drive_search_code,
    output logic        drive_search_bank
);

    localparam logic [2:0] IDLE    = 3'd0;
    localparam logic [2:0] WAIT    = 3'd1;
    localparam logic [2:0] SEARCH  = 3'd2;
    localparam logic [2:0] PRESET  = 3'd3;
    localparam logic [2:0] RESTART = 3'd4;
    localparam logic [2:0] RUN     = 3'd5;
    localparam logic [2:0] FAIL    = 3'd6;
    localparam logic [2:0] MANUAL  = 3'd7;

    logic [10:0] timer, timer_d;
    logic        retried, retried_d;
    logic [2:0]  state_d;
    logic        en_d, div_rst_n_d, search_start_d, from_manual_d;

    assign filter_load = (state == PRESET);
    assign cal_fail    = (state == FAIL);

    // Next state
    always_comb begin
        state_d        = state;
        en_d           = en;
        div_rst_n_d    = div_rst_n;
        search_start_d = 1'b0;
        from_manual_d  = from_manual;
        timer_d        = timer;
        retried_d      = retried;

        if (!enable) begin
            state_d     = IDLE;
            en_d        = 1'b0;
            div_rst_n_d = 1'b0;
        end else if (manual && state != MANUAL) begin
            state_d     = MANUAL;
            en_d        = 1'b1;
            div_rst_n_d = 1'b1;

        // Start again from IDLE, as enable cleared for a cycle would
        end else if (restart && state != IDLE && state != MANUAL) begin
            state_d     = IDLE;
            en_d        = 1'b0;
            div_rst_n_d = 1'b0;
        end else
            case (state)
                // Power the bias and every tail, then wait for the oscillator
                IDLE: begin
                    en_d        = 1'b1;
                    div_rst_n_d = 1'b1;
                    timer_d     = startup_wait;
                    retried_d   = 1'b0;
                    state_d     = WAIT;
                end

                WAIT:
                    if (timer == '0) begin
                        search_start_d = 1'b1;
                        state_d        = SEARCH;
                    end else
                        timer_d = timer - 1'b1;

                // Retry an implausible first count once after another wait
                SEARCH:
                    if (search_done) begin
                        from_manual_d = 1'b0;
                        state_d       = PRESET;
                    end else if (search_fail || (search_implausible && retried))
                        state_d = FAIL;
                    else if (search_implausible) begin
                        retried_d = 1'b1;
                        timer_d   = startup_wait;
                        state_d   = WAIT;
                    end

                // Hold the divider in reset while the new codes settle
                PRESET: begin
                    div_rst_n_d = 1'b0;
                    timer_d     = 11'(RESTART_CYCLES - 1);
                    state_d     = RESTART;
                end

                // Release the divider on a reference edge, as acquisition starts
                RESTART:
                    if (timer == '0) begin
                        div_rst_n_d = 1'b1;
                        state_d     = RUN;
                    end else
                        timer_d = timer - 1'b1;

                RUN:
                    if (loss && auto_relock) begin
                        search_start_d = 1'b1;
                        retried_d      = 1'b1;
                        state_d        = SEARCH;
                    end

                // Close the loop from the written codes
                MANUAL:
                    if (!manual) begin
                        from_manual_d = 1'b1;
                        state_d       = PRESET;
                    end

                default: ;
            endcase
    end

    // State, and the selects of the code lines decoded from the next state
    // The selects are flops of their own, so a code line's path to its port starts at a flop
    // with a small load instead of at a decode of the state.
    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) begin
            state             <= START_RUNNING ? RUN : IDLE;
            en                <= EN_RESET;
            div_rst_n         <= DIV_RST_N_RESET;
            search_start      <= 1'b0;
            from_manual       <= 1'b0;
            timer             <= '0;
            retried           <= 1'b0;
            filter_run        <= START_RUNNING;
            drive_manual      <= 1'b0;
            drive_search_code <= 1'b0;
            drive_search_bank <= 1'b0;
        end else begin
            state             <= state_d;
            en                <= en_d;
            div_rst_n         <= div_rst_n_d;
            search_start      <= search_start_d;
            from_manual       <= from_manual_d;
            timer             <= timer_d;
            retried           <= retried_d;
            filter_run        <= (state_d == RUN);
            drive_manual      <= (state_d == MANUAL);
            drive_search_code <= (state_d == WAIT) || (state_d == SEARCH);
            drive_search_bank <= (state_d == SEARCH);
        end

endmodule
