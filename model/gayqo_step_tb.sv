// Gayqo model step testbench
`timescale 1ns / 1fs

module gayqo_step_tb #(
    parameter              PARAMS          = "tests/cases/model_tt.params",
    parameter int          CYCLES          = 10,
    parameter real         FIRST_REF_NS    = 5.0,
    parameter logic [3:0]  BANK_RESET      = 4'd8,
    parameter logic [1:0]  GEAR_RESET      = 2'd1,
    parameter logic [17:0] INTEGRAL_RESET  = 18'd131072,
    parameter logic [9:0]  SIGMA_RESET     = 10'd0,
    parameter logic        P_RESET         = 1'b0,
    parameter int          SHIFT_AFTER     = 0
);

    localparam real REF_NS = 10.0;

    // Reference
    logic ref_clk = 1'b0;

    initial begin
        #(FIRST_REF_NS);
        forever begin
            ref_clk = 1'b1;
            #(REF_NS / 2.0);
            ref_clk = 1'b0;
            #(REF_NS / 2.0);
        end
    end

    // Logic started running, and the analog model with its first fb edge preset
    logic rst_n;

    gayqo_harness #(
        .PARAMS            (PARAMS),
        .STARTED           (1'b1),
        .BANK_RESET        (BANK_RESET),
        .INTEGRAL_RESET    (INTEGRAL_RESET),
        .SIGMA_RESET       (SIGMA_RESET),
        .GEAR_RESET        (GEAR_RESET),
        .P_RESET           (P_RESET),
        .SHIFT_AFTER_CYCLES(SHIFT_AFTER)
    ) dut (.ref_clk(ref_clk), .rst_n(rst_n));

    // Record each reference cycle
    // The phase error pairs each reference edge with the nearest fb rise; early is the decision of that
    // edge and fine and p are the codes that the logic drives through the cycle after it.
    real fb_rises [$];

    always @(posedge dut.fb_clk)
        fb_rises.push_back($realtime);

    initial begin : record
        real edge_ns, nearest_ns;
        rst_n = 1'b0;
        #0.5 rst_n = 1'b1;
        for (int k = 0; k < CYCLES; k++) begin
            @(posedge ref_clk);
            edge_ns = $realtime;
            #(REF_NS / 2.0 - 0.1);
            nearest_ns = -1.0e9;
            foreach (fb_rises[i])
                if ((fb_rises[i] - edge_ns) * (fb_rises[i] - edge_ns) < (nearest_ns - edge_ns) * (nearest_ns - edge_ns))
                    nearest_ns = fb_rises[i];
            $display("cycle %0d %0.6f %b %0d %b %0d %0d", k, (nearest_ns - edge_ns) * 1.0e3, dut.early, dut.fine, dut.p,
                     dut.ctrl.gear, dut.ctrl.integral);
        end
        $finish;
    end

endmodule
