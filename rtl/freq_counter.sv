// Divided-clock frequency counter

module freq_counter #(
    parameter int WINDOW_CYCLES = 256
) (
    input  logic       ref_clk,
    input  logic       fb_clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       abort,
    output logic       done,
    output logic [9:0] count
);

    // Release the fb-domain reset on fb
    // fb may already be running when the reset ends, so the counter leaves reset on its own edge.
    logic [1:0] fb_reset_sync;

    always_ff @(posedge fb_clk or negedge rst_n)
        if (!rst_n)
            fb_reset_sync <= 2'b00;
        else
            fb_reset_sync <= {fb_reset_sync[0], 1'b1};

    // Count fb edges and pass the count in Gray code
    logic [9:0] fb_binary;
    logic [9:0] fb_gray;
    logic [9:0] fb_binary_next;

    assign fb_binary_next = fb_binary + 10'd1;

    always_ff @(posedge fb_clk or negedge fb_reset_sync[1])
        if (!fb_reset_sync[1]) begin
            fb_binary <= '0;
            fb_gray   <= '0;
        end else begin
            fb_binary <= fb_binary_next;
            fb_gray   <= fb_binary_next ^ (fb_binary_next >> 1);
        end

    // Synchronise the Gray count to the reference
    logic [9:0] gray_meta;
    logic [9:0] gray_sync;
    logic [9:0] binary_sync;

    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) begin
            gray_meta <= '0;
            gray_sync <= '0;
        end else begin
            gray_meta <= fb_gray;
            gray_sync <= gray_meta;
        end

    function automatic logic [9:0] gray_to_binary(input logic [9:0] gray);
        logic [9:0] binary;
        binary[9] = gray[9];
        for (int i = 8; i >= 0; i--)
            binary[i] = binary[i + 1] ^ gray[i];
        return binary;
    endfunction

    assign binary_sync = gray_to_binary(gray_sync);

    // Time the window on the reference
    localparam int TIMER_WIDTH = $clog2(WINDOW_CYCLES + 1);

    logic [TIMER_WIDTH-1:0] timer;
    logic [9:0]             first;
    logic                   busy;

    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) begin
            timer <= '0;
            first <= '0;
            busy  <= 1'b0;
            done  <= 1'b0;
            count <= '0;
        end else begin
            done <= 1'b0;
            if (abort)
                busy <= 1'b0;
            else if (start) begin
                first <= binary_sync;
                timer <= TIMER_WIDTH'(WINDOW_CYCLES - 1);
                busy  <= 1'b1;
            end else if (busy) begin
                if (timer == '0) begin
                    count <= binary_sync - first;
                    busy  <= 1'b0;
                    done  <= 1'b1;
                end else
                    timer <= timer - 1'b1;
            end
        end

endmodule
