// Register block on APB

module regs #(
    parameter logic [15:0] TRIM_RESET          = 16'h8888,
    parameter logic [15:0] QTRIM_RESET         = 16'h8888,
    parameter logic        AUTO_RELOCK_RESET   = 1'b1,
    parameter logic [39:0] GEAR_DEFAULTS       = {4'd8, 6'd0, 4'd5, 6'd1, 4'd3, 6'd8, 4'd0, 6'd24},
    parameter logic [11:0] FINE_GAIN_DEFAULT   = 12'd493,
    parameter logic [7:0]  SEARCH_DEFAULT      = 8'd137,
    // First estimate of the 3.0 GHz mode: the 3.2 GHz fine law until the oscillator's own is measured
    parameter logic [11:0] MODE_GAIN_DEFAULT   = FINE_GAIN_DEFAULT,
    parameter logic [7:0]  MODE_SEARCH_DEFAULT = SEARCH_DEFAULT,
    parameter logic [7:0]  WAIT_DEFAULT        = 8'd13,
    parameter logic [7:0]  WINDOW_DEFAULT      = 8'd32,
    parameter logic [7:0]  BACKOFF_RUN_DEFAULT = 8'd128
) (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [4:0]  paddr,
    input  logic [15:0] pwdata,
    output logic [15:0] prdata,
    output logic        pready,
    input  logic        locked,
    input  logic        cal_fail,
    input  logic        tracking,
    input  logic [1:0]  gear,
    input  logic [2:0]  state,
    input  logic [7:0]  fine,
    input  logic [3:0]  bank,
    input  logic [79:0] slots,
    output logic        enable,
    output logic        manual,
    output logic        auto_relock,
    output logic [7:0]  manual_fine,
    output logic [3:0]  manual_bank,
    output logic [39:0] gear_settings,
    output logic [11:0] live_fine_gain,
    output logic [7:0]  live_search_code,
    output logic [10:0] startup_wait,
    output logic [7:0]  lock_window,
    output logic [7:0]  backoff_run,
    output logic [15:0] trims,
    output logic [15:0] qtrims,
    output logic        mode
);

    localparam logic [4:0] CTRL      = 5'h00;
    localparam logic [4:0] STATUS    = 5'h01;
    localparam logic [4:0] CODES     = 5'h02;
    localparam logic [4:0] GEAR0     = 5'h03;
    localparam logic [4:0] FINE_GAIN = 5'h07;
    localparam logic [4:0] SEARCH    = 5'h08;
    localparam logic [4:0] LOCK      = 5'h09;
    localparam logic [4:0] TRIMS     = 5'h0a;
    localparam logic [4:0] COUNT0    = 5'h0b;
    localparam logic [4:0] QTRIM     = 5'h10;
    localparam logic [4:0] MODE      = 5'h11;
    localparam logic [4:0] MODE_GAIN = 5'h12;

    logic [7:0]  wait_units;
    logic [11:0] fine_gain;
    logic [7:0]  search_code;
    logic [11:0] mode_fine_gain;
    logic [7:0]  mode_search_code;
    logic        write;

    assign pready       = 1'b1;
    assign write        = psel && penable && pwrite;
    assign startup_wait = {wait_units, 3'd0};

    // Write the fields
    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) begin
            enable           <= 1'b1;
            manual           <= 1'b0;
            auto_relock      <= AUTO_RELOCK_RESET;
            manual_fine      <= '0;
            manual_bank      <= '0;
            gear_settings    <= GEAR_DEFAULTS;
            fine_gain        <= FINE_GAIN_DEFAULT;
            search_code      <= SEARCH_DEFAULT;
            wait_units       <= WAIT_DEFAULT;
            lock_window      <= WINDOW_DEFAULT;
            backoff_run      <= BACKOFF_RUN_DEFAULT;
            trims            <= TRIM_RESET;
            qtrims           <= QTRIM_RESET;
            mode             <= 1'b0;
            mode_search_code <= MODE_SEARCH_DEFAULT;
            mode_fine_gain   <= MODE_GAIN_DEFAULT;
        end else if (write)
            case (paddr)
                CTRL: begin
                    enable      <= pwdata[0];
                    manual      <= pwdata[1];
                    auto_relock <= pwdata[2];

                    // Start manual mode from the live codes, so the oscillator does not jump
                    if (pwdata[1] && !manual) begin
                        manual_fine <= fine;
                        manual_bank <= bank;
                    end
                end
                CODES:
                    if (manual) begin
                        manual_fine <= pwdata[7:0];
                        manual_bank <= pwdata[11:8];
                    end
                5'h03, 5'h04, 5'h05, 5'h06:
                    gear_settings[10 * (paddr - GEAR0) +: 10] <= pwdata[9:0];
                FINE_GAIN:
                    fine_gain <= pwdata[11:0];
                SEARCH: begin
                    search_code <= pwdata[7:0];
                    wait_units  <= pwdata[15:8];
                end
                LOCK: begin
                    lock_window <= pwdata[7:0];
                    backoff_run <= pwdata[15:8];
                end
                TRIMS:
                    trims <= pwdata;
                QTRIM:
                    qtrims <= pwdata;
                MODE: begin
                    mode             <= pwdata[0];
                    mode_search_code <= pwdata[15:8];
                end
                MODE_GAIN:
                    mode_fine_gain <= pwdata[11:0];
                default: ;
            endcase

    // Follow the mode with the search's fine gain and code
    // Each is a flop of its own, so the search code still reaches the fine line straight from a flop.
    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) begin
            live_fine_gain   <= FINE_GAIN_DEFAULT;
            live_search_code <= SEARCH_DEFAULT;
        end else begin
            live_fine_gain   <= mode ? mode_fine_gain : fine_gain;
            live_search_code <= mode ? mode_search_code : search_code;
        end

    // Read the fields
    // The read data is registered at the end of the setup phase, so the access phase reads a flop.
    logic [15:0] read_value;

    always_comb
        case (paddr)
            CTRL:      read_value = {13'd0, auto_relock, manual, enable};
            STATUS:    read_value = {8'd0, state, gear, tracking, cal_fail, locked};
            CODES:     read_value = {4'd0, bank, fine};
            5'h03, 5'h04, 5'h05, 5'h06:
                       read_value = {6'd0, gear_settings[10 * (paddr - GEAR0) +: 10]};
            FINE_GAIN: read_value = {4'd0, fine_gain};
            SEARCH:    read_value = {wait_units, search_code};
            LOCK:      read_value = {backoff_run, lock_window};
            TRIMS:     read_value = trims;
            5'h0b, 5'h0c, 5'h0d, 5'h0e, 5'h0f:
                       read_value = slots[16 * (paddr - COUNT0) +: 16];
            QTRIM:     read_value = qtrims;
            MODE:      read_value = {mode_search_code, 7'd0, mode};
            MODE_GAIN: read_value = {4'd0, mode_fine_gain};
            default:   read_value = 16'd0;
        endcase

    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n)
            prdata <= '0;
        else if (psel && !penable)
            prdata <= read_value;
        else if (!psel)
            prdata <= '0;

endmodule
