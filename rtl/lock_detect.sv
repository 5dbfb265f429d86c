// Lock and loss-of-lock detection

module lock_detect #(
    parameter int BLANK_CYCLES = 256
) (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       run,
    input  logic       restart,
    input  logic       tracking,
    input  logic       fastest,
    input  logic       allow_backoff,
    input  logic       sign,
    input  logic       shifted,
    input  logic       railed,
    input  logic       slip,
    input  logic [7:0] window,
    input  logic [7:0] backoff_run,
    output logic       locked,
    output logic       loss,
    output logic       backoff,
    output logic       watching
);

    localparam int BLANK_WIDTH = $clog2(BLANK_CYCLES + 1);

    logic [BLANK_WIDTH-1:0] blank;
    logic [7:0]             run_length;
    logic                   last_sign;
    logic [7:0]             window_count;
    logic [8:0]             window_sum;
    logic [8:0]             window_next;
    logic [8:0]             window_magnitude;
    logic                   window_balanced;
    logic                   blanked;
    logic                   backoff_now;
    logic                   loss_now;

    // A long run of one sign asks for a faster gear; only a slip or a rail is a loss
    // Flicker wander past the p cell's reach gives runs of a hundred cycles or more with the phase
    // only a few picoseconds off, so a run alone never starts a band search.
    assign blanked          = (blank != '0);
    assign watching         = run && !blanked;
    assign window_next      = window_sum + (sign ? 9'd1 : 9'h1ff);
    assign window_magnitude = window_next[8] ? -window_next : window_next;
    assign backoff_now      = watching && allow_backoff && !fastest && run_length >= backoff_run;
    assign loss_now         = watching && (slip || railed);

    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) begin
            blank           <= BLANK_WIDTH'(BLANK_CYCLES);
            run_length      <= '0;
            last_sign       <= 1'b0;
            window_count    <= '0;
            window_sum      <= '0;
            window_balanced <= 1'b0;
            locked          <= 1'b0;
            loss            <= 1'b0;
            backoff         <= 1'b0;
        end else if (restart || !run) begin
            blank           <= BLANK_WIDTH'(BLANK_CYCLES);
            run_length      <= '0;
            last_sign       <= sign;
            window_count    <= '0;
            window_sum      <= '0;
            window_balanced <= 1'b0;
            locked          <= 1'b0;
            loss            <= 1'b0;
            backoff         <= 1'b0;
        end else begin
            last_sign <= sign;
            loss      <= loss_now;
            backoff   <= backoff_now;

            // Blank the run and slip detection after every gear change and every loss
            if (shifted || backoff_now || loss_now)
                blank <= BLANK_WIDTH'(BLANK_CYCLES);
            else if (blanked)
                blank <= blank - 1'b1;

            // Measure the present run of one sign
            if (sign != last_sign)
                run_length <= 8'd1;
            else if (run_length != 8'hff)
                run_length <= run_length + 8'd1;

            // Declare lock from two balanced windows in a row in the tracking gear
            // A window counts as balanced when one sign outnumbers the other by a quarter of it at most.
            // One window alone can be balanced by a slow phase swing passing through zero.
            if (!tracking || loss_now || railed) begin
                window_count    <= '0;
                window_sum      <= '0;
                window_balanced <= 1'b0;
                locked          <= 1'b0;
            end else if (window_count + 8'd1 >= window) begin
                window_count    <= '0;
                window_sum      <= '0;
                window_balanced <= (window_magnitude <= {3'd0, window[7:2]});
                if (window_balanced && window_magnitude <= {3'd0, window[7:2]})
                    locked <= 1'b1;
            end else begin
                window_count <= window_count + 8'd1;
                window_sum   <= window_next;
            end
        end

endmodule
