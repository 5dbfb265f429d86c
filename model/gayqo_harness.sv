// Gayqo loop harness
`timescale 1ns / 1fs

// PARAMS is untyped for the same reason as in gayqo_analog_model.
module gayqo_harness #(
    parameter              PARAMS             = "tests/cases/model_tt.params",
    parameter int          CORNERS            = 1,
    parameter logic        STARTED            = 1'b0,
    parameter logic [3:0]  BANK_RESET         = 4'd8,
    parameter logic [17:0] INTEGRAL_RESET     = 18'd131072,
    parameter logic [9:0]  SIGMA_RESET        = 10'd0,
    parameter logic [1:0]  GEAR_RESET         = 2'd0,
    parameter logic        P_RESET            = 1'b0,
    parameter int          SHIFT_AFTER_CYCLES = 0
) (
    input logic ref_clk,
    input logic rst_n
);

    // Bus, driven by the tasks below
    logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
    logic [4:0]  paddr = '0;
    logic [15:0] pwdata = '0;
    logic [15:0] prdata;
    logic        pready;

    // Codes and status
    logic        en, div_rst_n, p, mode, locked, cal_fail, tracking;
    logic [3:0]  bank, trim0, trim1, trim2, trim3, qtrim0, qtrim1, qtrim2, qtrim3;
    logic [7:0]  fine;

    // Model outputs and what the logic sees of them
    // A testbench sets fb_stuck to stop fb, early_delay_ns to delay the sign and offset_hz through
    // offset_frequency to move the oscillator.
    int         corner = 0;
    logic [2:0] corner_fb, corner_early;
    logic       fb_clk, early;
    logic       fb_logic, early_logic = 1'b0;
    bit         fb_stuck = 0;
    real        early_delay_ns = 0.0;
    real        offset_hz = 0.0;
    event       offset_changed;

    assign fb_logic = fb_clk && !fb_stuck;

    always @(early)
        early_logic <= #(early_delay_ns) early;

    // Logic, every other port by name
    // STARTED builds it running out of reset, with en high and the divider released.
    gayqo_ctrl #(
        .BANK_RESET        (BANK_RESET),
        .EN_RESET          (STARTED),
        .DIV_RST_N_RESET   (STARTED),
        .INTEGRAL_RESET    (INTEGRAL_RESET),
        .SIGMA_RESET       (SIGMA_RESET),
        .GEAR_RESET        (GEAR_RESET),
        .P_RESET           (P_RESET),
        .START_RUNNING     (STARTED),
        .SHIFT_AFTER_CYCLES(SHIFT_AFTER_CYCLES)
    ) ctrl (.*, .fb_clk(fb_logic), .early(early_logic));

    // Refuse a corner count that is not modelled
    initial
        if (CORNERS != 1 && CORNERS != 3)
            $fatal(1, "gayqo_harness: CORNERS must be 1 or 3, not %0d", CORNERS);

    // Analog model
    // With CORNERS = 3 the models of ss and ff join the one of PARAMS, and corner selects the model that
    // sees en and drives the logic. The others keep their own oscillator phase while idle.
    assign fb_clk = corner_fb[corner];
    assign early  = corner_early[corner];

    gayqo_analog_model #(.PARAMS(PARAMS)) analog (
        .ref_clk(ref_clk), .en(en && corner == 0), .div_rst_n(div_rst_n), .p(p), .mode(mode), .bank(bank), .fine(fine),
        .fb_clk(corner_fb[0]), .early(corner_early[0]));

    always @(offset_changed)
        analog.set_offset(offset_hz);

    if (CORNERS == 3) begin : other_corners
        gayqo_analog_model #(.PARAMS("tests/cases/model_ss.params")) analog_ss (
            .ref_clk(ref_clk), .en(en && corner == 1), .div_rst_n(div_rst_n), .p(p), .mode(mode), .bank(bank), .fine(fine),
            .fb_clk(corner_fb[1]), .early(corner_early[1]));

        gayqo_analog_model #(.PARAMS("tests/cases/model_ff.params")) analog_ff (
            .ref_clk(ref_clk), .en(en && corner == 2), .div_rst_n(div_rst_n), .p(p), .mode(mode), .bank(bank), .fine(fine),
            .fb_clk(corner_fb[2]), .early(corner_early[2]));

        always @(offset_changed) begin
            analog_ss.set_offset(offset_hz);
            analog_ff.set_offset(offset_hz);
        end
    end

    // Offset the oscillator of every model from its law (Hz)
    // The offset holds until the next call, across resets.
    task automatic offset_frequency(input real hz);
        offset_hz = hz;
        ->offset_changed;
    endtask

    // Write a register
    task automatic apb_write(input logic [4:0] address, input logic [15:0] data);
        @(posedge ref_clk);
        #1 psel = 1'b1; pwrite = 1'b1; paddr = address; pwdata = data;
        @(posedge ref_clk);
        #1 penable = 1'b1;
        @(posedge ref_clk);
        #1 psel = 1'b0; penable = 1'b0; pwrite = 1'b0;
    endtask

    // Write a register twice in back-to-back transfers, so the first value holds for exactly 2 cycles
    task automatic apb_write_twice(input logic [4:0] address, input logic [15:0] first, input logic [15:0] second);
        @(posedge ref_clk);
        #1 psel = 1'b1; pwrite = 1'b1; paddr = address; pwdata = first;
        @(posedge ref_clk);
        #1 penable = 1'b1;
        @(posedge ref_clk);
        #1 penable = 1'b0; pwdata = second;
        @(posedge ref_clk);
        #1 penable = 1'b1;
        @(posedge ref_clk);
        #1 psel = 1'b0; penable = 1'b0; pwrite = 1'b0;
    endtask

    // Read a register
    task automatic apb_read(input logic [4:0] address, output logic [15:0] data);
        @(posedge ref_clk);
        #1 psel = 1'b1; pwrite = 1'b0; paddr = address;
        @(posedge ref_clk);
        #1 penable = 1'b1;
        #1 data = prdata;
        @(posedge ref_clk);
        #1 psel = 1'b0; penable = 1'b0;
    endtask

endmodule
