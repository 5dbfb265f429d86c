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
    output logic        cal_fail
);

    localparam logic [2:0] IDLE    = 3'd0;
    localparam logic [2:0] WAIT    = 3'd1;
    localparam logic [2:0] SEARCH  = 3'd2;
    localparam logic [2:0] PRESET  = 3'd3;
    localparam logic [2:0] RESTART = 3'd4;
    localparam logic [2:0] RUN     = 3'd5;
    localparam logic [2:0] FAIL    = 3'd6;
    localparam logic [2:0] MANUAL  = 3'd7;

    logic [10:0] timer;
    logic        retried;

    assign filter_run  = (state == RUN);
    assign filter_load = (state == PRESET);
    assign cal_fail    = (state == FAIL);

    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) begin
            state        <= START_RUNNING ? RUN : IDLE;
            en           <= EN_RESET;
            div_rst_n    <= DIV_RST_N_RESET;
            search_start <= 1'b0;
            from_manual  <= 1'b0;
            timer        <= '0;
            retried      <= 1'b0;
        end else begin
            search_start <= 1'b0;

            if (!enable) begin
                state     <= IDLE;
                en        <= 1'b0;
                div_rst_n <= 1'b0;
            end else if (manual && state != MANUAL) begin
                state     <= MANUAL;
                en        <= 1'b1;
                div_rst_n <= 1'b1;
            end else
                case (state)
                    // Power the bias and every tail, then wait for the oscillator
                    IDLE: begin
                        en        <= 1'b1;
                        div_rst_n <= 1'b1;
                        timer     <= startup_wait;
                        retried   <= 1'b0;
                        state     <= WAIT;
                    end

                    WAIT:
                        if (timer == '0) begin
                            search_start <= 1'b1;
                            state        <= SEARCH;
                        end else
                            timer <= timer - 1'b1;

                    // Retry an implausible first count once after another wait
                    SEARCH:
                        if (search_done) begin
                            from_manual <= 1'b0;
                            state       <= PRESET;
                        end else if (search_fail || (search_implausible && retried))
                            state <= FAIL;
                        else if (search_implausible) begin
                            retried <= 1'b1;
                            timer   <= startup_wait;
                            state   <= WAIT;
                        end

                    // Hold the divider in reset while the new codes settle
                    PRESET: begin
                        div_rst_n <= 1'b0;
                        timer     <= 11'(RESTART_CYCLES - 1);
                        state     <= RESTART;
                    end

                    // Release the divider on a reference edge, as acquisition starts
                    RESTART:
                        if (timer == '0) begin
                            div_rst_n <= 1'b1;
                            state     <= RUN;
                        end else
                            timer <= timer - 1'b1;

                    RUN:
                        if (loss && auto_relock) begin
                            search_start <= 1'b1;
                            retried      <= 1'b1;
                            state        <= SEARCH;
                        end

                    // Close the loop from the written codes
                    MANUAL:
                        if (!manual) begin
                            from_manual <= 1'b1;
                            state       <= PRESET;
                        end

                    default: ;
                endcase
        end

endmodule
