// Gayqo logic for d_cosim

`timescale 1ns/1ps

module gayqo_cosim #(
    parameter logic [3:0]  BANK_RESET         = 4'd8,
    parameter logic        EN_RESET           = 1'b0,
    parameter logic        DIV_RST_N_RESET    = 1'b0,
    parameter logic [15:0] TRIM_RESET         = 16'h8888,
    parameter logic [15:0] QTRIM_RESET        = 16'h8888,
    parameter logic [17:0] INTEGRAL_RESET     = 18'd131072,
    parameter logic [9:0]  SIGMA_RESET        = 10'd0,
    parameter logic [1:0]  GEAR_RESET         = 2'd0,
    parameter logic [7:0]  FINE_RESET         = INTEGRAL_RESET[17:10],
    parameter logic        P_RESET            = 1'b0,
    parameter logic        EARLY_RESET        = 1'b0,
    parameter logic        START_RUNNING      = 1'b0,
    parameter int          SHIFT_AFTER_CYCLES = 0
) (
    input  logic [3:0]  din,
    output logic [31:0] dout,
    output logic [16:0] dext
);

    // Use vectors of at most 32 bits, in port order, because d_cosim orders its nodes by port position and a
    // wider port stalled the run
    logic [3:0]  trim0, trim1, trim2, trim3;
    logic        locked, cal_fail, pready;
    logic [15:0] prdata;

    gayqo_ctrl #(
        .BANK_RESET        (BANK_RESET),
        .EN_RESET          (EN_RESET),
        .DIV_RST_N_RESET   (DIV_RST_N_RESET),
        .TRIM_RESET        (TRIM_RESET),
        .QTRIM_RESET       (QTRIM_RESET),
        .INTEGRAL_RESET    (INTEGRAL_RESET),
        .SIGMA_RESET       (SIGMA_RESET),
        .GEAR_RESET        (GEAR_RESET),
        .FINE_RESET        (FINE_RESET),
        .P_RESET           (P_RESET),
        .EARLY_RESET       (EARLY_RESET),
        .START_RUNNING     (START_RUNNING),
        .SHIFT_AFTER_CYCLES(SHIFT_AFTER_CYCLES)
    ) ctrl (
        .ref_clk  (din[0]),
        .rst_n    (din[1]),
        .early    (din[2]),
        .fb_clk   (din[3]),
        .psel     (1'b0),
        .penable  (1'b0),
        .pwrite   (1'b0),
        .paddr    (5'd0),
        .pwdata   (16'd0),
        .prdata   (prdata),
        .pready   (pready),
        .p        (dout[0]),
        .fine     (dout[8:1]),
        .bank     (dout[12:9]),
        .en       (dout[13]),
        .div_rst_n(dout[14]),
        .trim0    (trim0),
        .trim1    (trim1),
        .trim2    (trim2),
        .trim3    (trim3),
        .qtrim0   (dext[3:0]),
        .qtrim1   (dext[7:4]),
        .qtrim2   (dext[11:8]),
        .qtrim3   (dext[15:12]),
        .mode     (dext[16]),
        .locked   (locked),
        .cal_fail (cal_fail),
        .tracking (dout[31])
    );

    assign dout[18:15] = trim0;
    assign dout[22:19] = trim1;
    assign dout[26:23] = trim2;
    assign dout[30:27] = trim3;

endmodule
