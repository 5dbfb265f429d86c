// Bank binary search and fine preset

module band_search #(
    parameter int         SETTLE_CYCLES = 8,
    parameter logic [9:0] COUNT_TARGET  = 10'd256,
    parameter logic [9:0] COUNT_LOW     = 10'd192,
    parameter logic [9:0] COUNT_HIGH    = 10'd320
) (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        active,
    input  logic [7:0]  search_code,
    input  logic [11:0] fine_gain,
    input  logic [5:0]  kp_acquisition,
    output logic        count_start,
    input  logic        count_done,
    input  logic [9:0]  count,
    output logic [3:0]  bank,
    output logic        done,
    output logic        fail,
    output logic        implausible,
    output logic [3:0]  chosen_bank,
    output logic [17:0] preset_integral,
    output logic [79:0] slots
);

    localparam int SLOTS = 5;

    typedef enum logic [3:0] {
        IDLE,
        SETTLE,
        COUNT,
        CHOOSE,
        CHECK,
        LOAD,
        MULTIPLY,
        JUDGE,
        ALTERNATE,
        FINISH
    } state_t;

    state_t     state;
    logic [3:0] settle;
    logic [2:0] trial;
    logic [3:0] decided;
    logic [2:0] used;
    logic       fifth_taken;
    logic       second;

    // Keep the bank and count of every trial
    logic       slot_valid [SLOTS];
    logic [3:0] slot_bank  [SLOTS];
    logic [9:0] slot_count [SLOTS];

    for (genvar s = 0; s < SLOTS; s++) begin : pack
        assign slots[16 * s +: 16] = {slot_valid[s], 1'b0, slot_bank[s], slot_count[s]};
    end

    // Track the count nearest the target as the counts come in
    function automatic logic [9:0] distance(input logic [9:0] value);
        return (value >= COUNT_TARGET) ? value - COUNT_TARGET : COUNT_TARGET - value;
    endfunction

    logic [2:0] nearest;
    logic [9:0] nearest_distance;

    // Look a bank up among the trials
    logic [4:0] wanted_bank;
    logic       wanted_counted;
    logic [2:0] wanted_slot;

    always_comb begin
        wanted_counted = 1'b0;
        wanted_slot    = '0;
        for (int s = 0; s < SLOTS; s++)
            if (slot_valid[s] && {1'b0, slot_bank[s]} == wanted_bank) begin
                wanted_counted = 1'b1;
                wanted_slot    = 3'(s);
            end
    end

    // The neighbour on the other side of the target is one bank up when the chosen bank runs fast
    logic [2:0] chosen_slot;
    logic [9:0] chosen_count;
    logic [4:0] neighbour_bank;
    logic       neighbour_exists;

    assign chosen_count     = slot_count[chosen_slot];
    assign neighbour_bank   = (chosen_count > COUNT_TARGET) ? {1'b0, chosen_bank} + 5'd1 : {1'b0, chosen_bank} - 5'd1;
    assign neighbour_exists = !neighbour_bank[4] && (chosen_count != COUNT_TARGET);

    // Preset the fine code from a bank's own count, one step a cycle
    // A count above the target means a fast oscillator, so the preset lies below the search code.
    // The result has 10 fractional bits and is not yet limited to the code range.
    logic [2:0]         alternate_slot;
    logic signed [24:0] multiplicand;
    logic [11:0]        multiplier;
    logic signed [24:0] preset_product;
    logic signed [31:0] preset_value;
    logic               preset_in_range;
    logic               preset_clear;
    logic               preset_low;

    assign preset_value    = 32'($signed({13'd0, search_code, 4'd0}) - preset_product) <<< 6;
    assign preset_in_range = (preset_value >= 0) && (preset_value < 32'sd262144);
    assign preset_low      = (preset_value < $signed({16'd0, kp_acquisition, 10'd0}));
    assign preset_clear    = !preset_low
                          && (preset_value <= 32'sd261120 - $signed({16'd0, kp_acquisition, 10'd0}));

    // Remember a preset that reaches the code range without clearing its ends
    logic        fallback_valid;
    logic [3:0]  fallback_bank;
    logic [17:0] fallback_integral;

    // Drive the bank from a flop, set as each trial starts
    logic [3:0] trial_bank;

    assign bank = (state == SETTLE || state == COUNT) ? trial_bank : chosen_bank;

    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) begin
            state             <= IDLE;
            settle            <= '0;
            trial             <= '0;
            decided           <= '0;
            used              <= '0;
            fifth_taken       <= 1'b0;
            second            <= 1'b0;
            count_start       <= 1'b0;
            done              <= 1'b0;
            fail              <= 1'b0;
            implausible       <= 1'b0;
            chosen_bank       <= 4'd8;
            chosen_slot       <= '0;
            trial_bank        <= 4'd8;
            nearest           <= '0;
            nearest_distance  <= 10'h3ff;
            wanted_bank       <= '0;
            alternate_slot    <= '0;
            multiplicand      <= '0;
            multiplier        <= '0;
            preset_product    <= '0;
            preset_integral   <= '0;
            fallback_valid    <= 1'b0;
            fallback_bank     <= '0;
            fallback_integral <= '0;
            for (int s = 0; s < SLOTS; s++) begin
                slot_valid[s] <= 1'b0;
                slot_bank[s]  <= '0;
                slot_count[s] <= '0;
            end
        end else begin
            count_start <= 1'b0;
            done        <= 1'b0;
            fail        <= 1'b0;
            implausible <= 1'b0;

            // Abandon a search whenever the sequencer leaves SEARCH
            // A later start then runs a whole new search, so no result of a stale one reaches the loop.
            if (!active)
                state <= IDLE;
            else
                case (state)
                    IDLE:
                        if (start) begin
                            trial            <= '0;
                            decided          <= '0;
                            used             <= '0;
                            fifth_taken      <= 1'b0;
                            second           <= 1'b0;
                            fallback_valid   <= 1'b0;
                            nearest_distance <= 10'h3ff;
                            trial_bank       <= 4'd8;
                            settle           <= 4'(SETTLE_CYCLES - 1);
                            for (int s = 0; s < SLOTS; s++) begin
                                slot_valid[s] <= 1'b0;
                                slot_bank[s]  <= '0;
                                slot_count[s] <= '0;
                            end
                            state <= SETTLE;
                        end

                    // Let the tank settle at the new bank
                    SETTLE:
                        if (settle == '0) begin
                            count_start <= 1'b1;
                            state       <= COUNT;
                        end else
                            settle <= settle - 1'b1;

                    // Store the count and take the next bit
                    COUNT:
                        if (count_done) begin
                            slot_valid[used] <= 1'b1;
                            slot_bank[used]  <= bank;
                            slot_count[used] <= count;
                            used             <= used + 3'd1;
                            if (distance(count) < nearest_distance) begin
                                nearest          <= used;
                                nearest_distance <= distance(count);
                            end

                            if (trial == '0 && (count < COUNT_LOW || count > COUNT_HIGH)) begin
                                implausible <= 1'b1;
                                state       <= IDLE;
                            end else if (trial == 3'd4)
                                state <= CHOOSE;
                            else begin
                                if (count >= COUNT_TARGET)
                                    decided <= bank;
                                trial      <= trial + 3'd1;
                                trial_bank <= ((count >= COUNT_TARGET) ? bank : decided) | (4'd4 >> trial);
                                if (trial == 3'd3)
                                    state <= CHOOSE;
                                else begin
                                    settle <= 4'(SETTLE_CYCLES - 1);
                                    state  <= SETTLE;
                                end
                            end
                        end

                    CHOOSE: begin
                        chosen_slot <= nearest;
                        chosen_bank <= slot_bank[nearest];
                        state       <= CHECK;
                    end

                    // Count the far neighbour once where the search ended at the end of the range
                    CHECK: begin
                        wanted_bank <= neighbour_bank;
                        if (fifth_taken || !neighbour_exists)
                            state <= LOAD;
                        else if (wanted_bank == neighbour_bank && !wanted_counted) begin
                            fifth_taken <= 1'b1;
                            trial       <= 3'd4;
                            trial_bank  <= neighbour_bank[3:0];
                            settle      <= 4'(SETTLE_CYCLES - 1);
                            state       <= SETTLE;
                        end else if (wanted_bank == neighbour_bank)
                            state <= LOAD;
                    end

                    LOAD: begin
                        multiplicand   <= 25'($signed({1'b0, second ? slot_count[alternate_slot] : chosen_count})
                                            - $signed({1'b0, COUNT_TARGET}));
                        multiplier     <= fine_gain;
                        preset_product <= '0;
                        state          <= MULTIPLY;
                    end

                    // Multiply by shift and add, one bit of the fine gain a cycle
                    // A single-cycle multiplier missed setup at the slow corner in a trial of the flow.
                    MULTIPLY: begin
                        if (multiplier[0])
                            preset_product <= preset_product + multiplicand;
                        multiplicand <= multiplicand <<< 1;
                        multiplier   <= multiplier >> 1;
                        if (multiplier[11:1] == '0)
                            state <= JUDGE;
                    end

                    // Keep the chosen bank where its preset clears both ends by Kp
                    // A preset near code 0 asks for a slower band, one bank up, and one near 255 for a faster one.
                    JUDGE:
                        if (!second) begin
                            fallback_valid    <= preset_in_range;
                            fallback_bank     <= chosen_bank;
                            fallback_integral <= preset_value[17:0];
                            wanted_bank       <= preset_low ? {1'b0, chosen_bank} + 5'd1 : {1'b0, chosen_bank} - 5'd1;
                            if (preset_clear) begin
                                preset_integral <= preset_value[17:0];
                                state           <= FINISH;
                            end else
                                state <= ALTERNATE;
                        end else if (preset_clear || (preset_in_range && !fallback_valid)) begin
                            preset_integral <= preset_value[17:0];
                            state           <= FINISH;
                        end else if (fallback_valid) begin
                            chosen_bank     <= fallback_bank;
                            preset_integral <= fallback_integral;
                            state           <= FINISH;
                        end else begin
                            fail  <= 1'b1;
                            state <= IDLE;
                        end

                    // Take the counted neighbour instead, or fall back to the chosen bank
                    ALTERNATE:
                        if (wanted_counted) begin
                            alternate_slot <= wanted_slot;
                            chosen_bank    <= slot_bank[wanted_slot];
                            second         <= 1'b1;
                            state          <= LOAD;
                        end else if (fallback_valid) begin
                            preset_integral <= fallback_integral;
                            state           <= FINISH;
                        end else begin
                            fail  <= 1'b1;
                            state <= IDLE;
                        end

                    FINISH: begin
                        done  <= 1'b1;
                        state <= IDLE;
                    end

                    default:
                        state <= IDLE;
                endcase
        end

endmodule
