// Gayqo loop control

module gayqo_ctrl #(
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
    input  logic        ref_clk,
    input  logic        fb_clk,
    input  logic        rst_n,
    input  logic        early,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [4:0]  paddr,
    input  logic [15:0] pwdata,
    output logic [15:0] prdata,
    output logic        pready,
    output logic        en,
    output logic        div_rst_n,
    output logic [3:0]  bank,
    output logic [7:0]  fine,
    output logic        p,
    output logic [3:0]  trim0,
    output logic [3:0]  trim1,
    output logic [3:0]  trim2,
    output logic [3:0]  trim3,
    output logic [3:0]  qtrim0,
    output logic [3:0]  qtrim1,
    output logic [3:0]  qtrim2,
    output logic [3:0]  qtrim3,
    output logic        mode,
    output logic        locked,
    output logic        cal_fail,
    output logic        tracking
);

    localparam logic [2:0] SEARCH = 3'd2;

    // Synchronise the reset release
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // Registers
    // A logic started running holds its loop for the bench, so it does not relock by itself.
    logic        enable, manual, auto_relock;
    logic [7:0]  manual_fine;
    logic [3:0]  manual_bank;
    logic [39:0] gear_settings;
    logic [11:0] fine_gain;
    logic [7:0]  search_code;
    logic [10:0] startup_wait;
    logic [7:0]  lock_window, backoff_run;
    logic [15:0] trims, qtrims;
    logic [79:0] slots;
    logic [2:0]  state;
    logic [1:0]  gear;

    regs #(
        .TRIM_RESET       (TRIM_RESET),
        .QTRIM_RESET      (QTRIM_RESET),
        .AUTO_RELOCK_RESET(!START_RUNNING)
    ) registers (
        .ref_clk         (ref_clk),
        .rst_n           (reset_n),
        .psel            (psel),
        .penable         (penable),
        .pwrite          (pwrite),
        .paddr           (paddr),
        .pwdata          (pwdata),
        .prdata          (prdata),
        .pready          (pready),
        .locked          (locked),
        .cal_fail        (cal_fail),
        .tracking        (tracking),
        .gear            (gear),
        .state           (state),
        .fine            (fine),
        .bank            (bank),
        .slots           (slots),
        .enable          (enable),
        .manual          (manual),
        .auto_relock     (auto_relock),
        .manual_fine     (manual_fine),
        .manual_bank     (manual_bank),
        .gear_settings   (gear_settings),
        .live_fine_gain  (fine_gain),
        .live_search_code(search_code),
        .startup_wait    (startup_wait),
        .lock_window     (lock_window),
        .backoff_run     (backoff_run),
        .trims           (trims),
        .qtrims          (qtrims),
        .mode            (mode)
    );

    assign {trim3, trim2, trim1, trim0}     = trims;
    assign {qtrim3, qtrim2, qtrim1, qtrim0} = qtrims;

    // Restart the start-up on a change of mode
    // The new N and tank move the lock point by whole bands, so the loop starts again from the search.
    logic applied_mode, mode_changed;

    always_ff @(posedge ref_clk or negedge reset_n)
        if (!reset_n)
            applied_mode <= 1'b0;
        else
            applied_mode <= mode;

    assign mode_changed = (mode != applied_mode);

    // Sequence the start-up
    logic search_start, search_done, search_fail, search_implausible;
    logic filter_load, filter_run, from_manual, loss;
    logic drive_manual, drive_search_code, drive_search_bank;

    startup_seq #(
        .START_RUNNING  (START_RUNNING),
        .EN_RESET       (EN_RESET),
        .DIV_RST_N_RESET(DIV_RST_N_RESET)
    ) sequencer (
        .ref_clk           (ref_clk),
        .rst_n             (reset_n),
        .enable            (enable),
        .restart           (mode_changed),
        .manual            (manual),
        .auto_relock       (auto_relock),
        .startup_wait      (startup_wait),
        .search_done       (search_done),
        .search_fail       (search_fail),
        .search_implausible(search_implausible),
        .loss              (loss),
        .state             (state),
        .en                (en),
        .div_rst_n         (div_rst_n),
        .search_start      (search_start),
        .filter_load       (filter_load),
        .filter_run        (filter_run),
        .from_manual       (from_manual),
        .cal_fail          (cal_fail),
        .drive_manual      (drive_manual),
        .drive_search_code (drive_search_code),
        .drive_search_bank (drive_search_bank)
    );

    // Count fb and search the bank
    logic        count_start, count_done;
    logic [9:0]  count;
    logic [3:0]  search_bank, chosen_bank;
    logic [17:0] preset_integral;

    freq_counter counter (
        .ref_clk(ref_clk),
        .fb_clk (fb_clk),
        .rst_n  (reset_n),
        .start  (count_start),
        .abort  (state != SEARCH),
        .done   (count_done),
        .count  (count)
    );

    band_search search (
        .ref_clk        (ref_clk),
        .rst_n          (reset_n),
        .start          (search_start),
        .active         (state == SEARCH),
        .search_code    (search_code),
        .fine_gain      (fine_gain),
        .kp_acquisition (gear_settings[5:0]),
        .count_start    (count_start),
        .count_done     (count_done),
        .count          (count),
        .bank           (search_bank),
        .done           (search_done),
        .fail           (search_fail),
        .implausible    (search_implausible),
        .chosen_bank    (chosen_bank),
        .preset_integral(preset_integral),
        .slots          (slots)
    );

    // Hold the band chosen for the loop
    logic [3:0] loop_bank;

    always_ff @(posedge ref_clk or negedge reset_n)
        if (!reset_n)
            loop_bank <= BANK_RESET;
        else if (filter_load)
            loop_bank <= from_manual ? manual_bank : chosen_bank;

    // Allow gear shifts after a fixed count from the reset release
    localparam int SHIFT_WIDTH = (SHIFT_AFTER_CYCLES < 1) ? 1 : $clog2(SHIFT_AFTER_CYCLES + 1);

    logic [SHIFT_WIDTH-1:0] shift_count;
    logic                   allow_shift;

    assign allow_shift = (shift_count >= SHIFT_WIDTH'(SHIFT_AFTER_CYCLES));

    always_ff @(posedge ref_clk or negedge reset_n)
        if (!reset_n)
            shift_count <= '0;
        else if (!allow_shift)
            shift_count <= shift_count + 1'b1;

    // Filter the detector sign
    logic [7:0]  filter_fine;
    logic        filter_p, filter_tracking, sign, shifted, railed, backoff;
    logic [17:0] integral;

    bb_filter #(
        .INTEGRAL_RESET(INTEGRAL_RESET),
        .SIGMA_RESET   (SIGMA_RESET),
        .GEAR_RESET    (GEAR_RESET),
        .FINE_RESET    (FINE_RESET),
        .P_RESET       (P_RESET),
        .EARLY_RESET   (EARLY_RESET)
    ) filter (
        .ref_clk      (ref_clk),
        .rst_n        (reset_n),
        .early        (early),
        .run          (filter_run),
        .allow_shift  (allow_shift),
        .backoff      (backoff),
        .load         (filter_load),
        .load_integral(from_manual ? {manual_fine, 10'd0} : preset_integral),
        .gear_settings(gear_settings),
        .fine         (filter_fine),
        .p            (filter_p),
        .gear         (gear),
        .tracking     (filter_tracking),
        .integral     (integral),
        .sign         (sign),
        .shifted      (shifted),
        .railed       (railed)
    );

    // Watch for cycle slips
    logic watching, slip;

    slip_monitor slips (
        .ref_clk(ref_clk),
        .fb_clk (fb_clk),
        .rst_n  (reset_n),
        .watch  (watching),
        .slip   (slip)
    );

    // Detect lock in the tracking gear
    logic lock_held;

    lock_detect lock (
        .ref_clk      (ref_clk),
        .rst_n        (reset_n),
        .run          (filter_run),
        .restart      (filter_load),
        .tracking     (filter_tracking),
        .fastest      (gear == 2'd0),
        .allow_backoff(allow_shift),
        .sign         (sign),
        .shifted      (shifted),
        .railed       (railed),
        .slip         (slip),
        .window       (lock_window),
        .backoff_run  (backoff_run),
        .locked       (lock_held),
        .loss         (loss),
        .backoff      (backoff),
        .watching     (watching)
    );

    // Drive the codes
    // The selects are the sequencer's flops for MANUAL, WAIT or SEARCH, and SEARCH.
    assign fine = drive_manual ? manual_fine
                : drive_search_code ? search_code
                : filter_fine;
    assign bank = drive_manual ? manual_bank
                : drive_search_bank ? search_bank
                : loop_bank;
    assign p        = filter_p && filter_run;
    assign tracking = filter_tracking && filter_run;

    // Report lock only in the tracking gear of RUN
    // The detector clears its flag one edge after a back-off or a change of state, so the gate
    // drops locked on the same edge as tracking.
    assign locked = lock_held && tracking;

endmodule
