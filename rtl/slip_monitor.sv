// Cycle-slip monitor

module slip_monitor #(
    parameter int WINDOW_CYCLES = 256
) (
    input  logic ref_clk,
    input  logic fb_clk,
    input  logic rst_n,
    input  logic watch,
    output logic slip
);

    localparam logic [9:0] EXPECTED = 10'(WINDOW_CYCLES);

    logic       count_start, count_done, busy;
    logic [9:0] count;

    freq_counter #(.WINDOW_CYCLES(WINDOW_CYCLES)) counter (
        .ref_clk(ref_clk),
        .fb_clk (fb_clk),
        .rst_n  (rst_n),
        .start  (count_start),
        .abort  (!watch),
        .done   (count_done),
        .count  (count)
    );

    // Count fb over back-to-back windows while watched
    // fb and the reference rise together in lock, so either end of a window may read one count either
    // way. Only a window more than one count off is a slip.
    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) begin
            count_start <= 1'b0;
            busy        <= 1'b0;
            slip        <= 1'b0;
        end else begin
            count_start <= 1'b0;
            slip        <= 1'b0;
            if (!watch)
                busy <= 1'b0;
            else if (!busy) begin
                count_start <= 1'b1;
                busy        <= 1'b1;
            end else if (count_done) begin
                busy <= 1'b0;
                slip <= (count > EXPECTED + 10'd1) || (count + 10'd1 < EXPECTED);
            end
        end

endmodule
