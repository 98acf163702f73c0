// ----------------------------------------------------------------------
// luazi_ctrl.sv  frequency-locked helper logic, top level
// ----------------------------------------------------------------------

module luazi_ctrl #(
    parameter int GAIN_TARGET_RESET = 50,
    parameter int BIAS_CYCLES       = 100,
    parameter int SETTLE_CYCLES     = 100,
    parameter int BAND_WAIT         = 4,
    parameter int DELTA_FLOOR       = 16,
    parameter int STEP_GAIN         = 6,
    parameter int STEP_MAX          = 64,
    parameter int STEP_LIMIT        = 16,
    parameter int STEER_LIMIT       = 16,
    parameter int HOLD_WINDOWS      = 16,
    parameter int LOCK_WINDOWS      = 32,
    parameter int LOSS_LIMIT        = 3,
    parameter int TIMEOUT_BIAS      = 1024,
    parameter int TIMEOUT_BAND      = 1024,
    parameter int TIMEOUT_TRIM      = 2048,
    parameter int TIMEOUT_TRACK     = 8192,
    parameter int TIMEOUT_PHASE     = 5120,
    parameter int RETURN_LIMIT      = 2,
    parameter int SEARCH_LIMIT      = 2,
    parameter int TRY_LIMIT         = 2,
    parameter int CLEAR_CYCLES      = 8192,
    parameter int SERVO_BLOCK       = 16,
    parameter int SERVO_BAND        = 5,
    parameter int SERVO_INTERVAL    = 4096,
    parameter int SLEW_RUN          = 32,
    // 64 codes is about A/2 at ss (128 mV at about 1 mV a code), the corner
    // where a die far up the characteristic keeps the least gain.
    parameter int OFS_TRY           = 64,
    parameter int STATION_CYCLES    = 128,
    parameter int STATION_STEPS     = 4,
    parameter int STATION_ONES      = 16,
    parameter int STATION_LIMIT     = 2048,
    parameter int NUDGES            = 8,
    parameter int GAP_BITS          = 6,
    parameter int FLIP_DELAY        = 3,
    parameter int FLIP_CYCLES       = 8,
    parameter int FLIP_ONES         = 5,
    parameter int RETURN_CYCLES     = 16,
    parameter int HOLD_BLOCK        = 32,
    parameter int HOLD_CYCLES       = 128,
    parameter int FAIL_TICKS        = 2
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        pre,
    input  logic        comp,
    input  logic [3:0]  bus_addr,
    input  logic [15:0] bus_wdata,
    input  logic        bus_write,
    output logic [15:0] bus_rdata,
    output logic        en,
    output logic [3:0]  band,
    output logic [3:0]  trim,
    output logic        hold,
    output logic [1:0]  hsel,
    output logic        fup,
    output logic        fdn,
    output logic        ssen,
    output logic        locked,
    output logic [7:0]  ofs,
    output logic        cen,
    output logic        nup,
    output logic        ndn
);

    logic        rst_sync_n;
    logic        pre_rst_n;
    logic [7:0]  gray;
    logic [7:0]  gray_sync;

    logic        restart;
    logic        window;
    logic [7:0]  count;
    logic        tick;
    logic signed [8:0] d;
    logic signed [7:0] e;
    logic        clear;

    logic        start;
    logic        stop;
    logic        retune;
    logic        band_override;
    logic        trim_override;
    logic [3:0]  band_value;
    logic [3:0]  trim_value;
    logic [4:0]  ndiv;
    logic [7:0]  gain_target;
    logic [6:0]  target;
    logic [3:0]  state;
    logic [2:0]  reason;
    logic        settled;

    logic        band_enable;
    logic [3:0]  band_found;
    logic [1:0]  band_hsel;
    logic        band_restart;
    logic        band_done;
    logic        band_fail;

    logic        trim_enable;
    logic [3:0]  trim_found;
    logic [1:0]  trim_hsel;
    logic        trim_restart;
    logic [15:0] cal_m;
    logic [15:0] cal_d;
    logic        trim_done;
    logic        trim_fail;

    logic        track_enable;
    logic        track_ssen;
    logic        track_fup;
    logic        track_fdn;
    logic        track_restart;
    logic        track_done;
    logic        track_fail;

    logic        lock_enable;
    logic        servo_tracking;
    logic        servo_holding;
    logic        lock_locked;
    logic        lock_lost;

    logic        comp_sync;
    logic        check_enable;
    logic        check_freeze;
    logic        check_passed;
    logic        check_balance;
    logic [1:0]  servo_preset;
    logic        check_fail;

    assign target  = {ndiv, 2'b00};
    assign restart = band_restart || trim_restart || track_restart;

    // ---------------------------------------------------------------- resets
    reset_sync clk_reset (
        .clk        (clk),
        .rst_n      (rst_n),
        .rst_sync_n (rst_sync_n)
    );

    reset_sync pre_reset (
        .clk        (pre),
        .rst_n      (rst_n),
        .rst_sync_n (pre_rst_n)
    );

    // ---------------------------------------------------------------- counting
    gray_counter #(.WIDTH(8)) pre_counter (
        .clk   (pre),
        .rst_n (pre_rst_n),
        .gray  (gray)
    );

    sync2 #(.WIDTH(8)) gray_synchroniser (
        .clk      (clk),
        .rst_n    (rst_sync_n),
        .async_in (gray),
        .sync_out (gray_sync)
    );

    window_counter windows (
        .clk       (clk),
        .rst_n     (rst_sync_n),
        .gray_sync (gray_sync),
        .restart   (restart),
        .window    (window),
        .count     (count)
    );

    error_track errors (
        .clk     (clk),
        .rst_n   (rst_sync_n),
        .window  (window),
        .restart (restart),
        .count   (count),
        .target  (target),
        .clear   (clear && track_enable),
        .tick    (tick),
        .d       (d),
        .e       (e)
    );

    // The comparator decides about 2 ns before REFO rises, in the reference
    // domain, so one flop retimes it.
    always_ff @(posedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n)
            comp_sync <= 1'b0;
        else
            comp_sync <= comp;
    end

    // ---------------------------------------------------------------- registers
    regs #(.GAIN_TARGET_RESET(GAIN_TARGET_RESET)) registers (
        .clk           (clk),
        .rst_n         (rst_sync_n),
        .bus_addr      (bus_addr),
        .bus_wdata     (bus_wdata),
        .bus_write     (bus_write),
        .bus_rdata     (bus_rdata),
        .state         (state),
        .locked        (locked),
        .reason        (reason),
        .band_now      (band),
        .trim_now      (trim),
        .count         (count),
        .e             (e),
        .cal_m         (cal_m),
        .cal_d         (cal_d),
        .ofs           (ofs),
        .start         (start),
        .stop          (stop),
        .retune        (retune),
        .band_override (band_override),
        .trim_override (trim_override),
        .band_value    (band_value),
        .trim_value    (trim_value),
        .ndiv          (ndiv),
        .gain_target   (gain_target)
    );

    // ---------------------------------------------------------------- sequence
    sequencer #(
        .BIAS_CYCLES   (BIAS_CYCLES),
        .SETTLE_CYCLES (SETTLE_CYCLES),
        .TIMEOUT_BIAS  (TIMEOUT_BIAS),
        .TIMEOUT_BAND  (TIMEOUT_BAND),
        .TIMEOUT_TRIM  (TIMEOUT_TRIM),
        .TIMEOUT_TRACK (TIMEOUT_TRACK),
        .TIMEOUT_PHASE (TIMEOUT_PHASE),
        .RETURN_LIMIT  (RETURN_LIMIT),
        .SEARCH_LIMIT  (SEARCH_LIMIT),
        .TRY_LIMIT     (TRY_LIMIT),
        .CLEAR_CYCLES  (CLEAR_CYCLES)
    ) control (
        .clk            (clk),
        .rst_n          (rst_sync_n),
        .start          (start),
        .stop           (stop),
        .retune         (retune),
        .band_override  (band_override),
        .trim_override  (trim_override),
        .band_value     (band_value),
        .trim_value     (trim_value),
        .tick           (tick),
        .count          (count),
        .band_enable    (band_enable),
        .band_found     (band_found),
        .band_hsel      (band_hsel),
        .band_done      (band_done),
        .band_fail      (band_fail),
        .trim_enable    (trim_enable),
        .trim_found     (trim_found),
        .trim_hsel      (trim_hsel),
        .trim_done      (trim_done),
        .trim_fail      (trim_fail),
        .track_enable   (track_enable),
        .track_ssen     (track_ssen),
        .track_fup      (track_fup),
        .track_fdn      (track_fdn),
        .track_done     (track_done),
        .track_fail     (track_fail),
        .lock_enable    (lock_enable),
        .servo_tracking (servo_tracking),
        .servo_holding  (servo_holding),
        .lock_locked    (lock_locked),
        .lock_lost      (lock_lost),
        .servo_preset   (servo_preset),
        .check_enable   (check_enable),
        .check_passed   (check_passed),
        .check_balance  (check_balance),
        .check_fail     (check_fail),
        .settled        (settled),
        .state          (state),
        .reason         (reason),
        .en             (en),
        .band           (band),
        .trim           (trim),
        .hold           (hold),
        .hsel           (hsel),
        .ssen           (ssen),
        .fup            (fup),
        .fdn            (fdn),
        .locked         (locked)
    );

    band_search #(.BAND_WAIT(BAND_WAIT)) search (
        .clk     (clk),
        .rst_n   (rst_sync_n),
        .enable  (band_enable),
        .settled (settled),
        .tick    (tick),
        .count   (count),
        .target  (target),
        .band    (band_found),
        .hsel    (band_hsel),
        .restart (band_restart),
        .done    (band_done),
        .fail    (band_fail)
    );

    gain_trim #(.DELTA_FLOOR(DELTA_FLOOR)) trimming (
        .clk         (clk),
        .rst_n       (rst_sync_n),
        .enable      (trim_enable),
        .settled     (settled),
        .tick        (tick),
        .count       (count),
        .gain_target (gain_target),
        .trim        (trim_found),
        .hsel        (trim_hsel),
        .restart     (trim_restart),
        .cal_m       (cal_m),
        .cal_d       (cal_d),
        .done        (trim_done),
        .fail        (trim_fail)
    );

    freq_track #(
        .STEP_GAIN    (STEP_GAIN),
        .STEP_MAX     (STEP_MAX),
        .STEP_LIMIT   (STEP_LIMIT),
        .STEER_LIMIT  (STEER_LIMIT),
        .HOLD_WINDOWS (HOLD_WINDOWS)
    ) tracking (
        .clk     (clk),
        .rst_n   (rst_sync_n),
        .enable  (track_enable),
        .tick    (tick),
        .d       (d),
        .e       (e),
        .ssen    (track_ssen),
        .fup     (track_fup),
        .fdn     (track_fdn),
        .restart (track_restart),
        .clear   (clear),
        .done    (track_done),
        .fail    (track_fail)
    );

    lock_detect #(
        .LOCK_WINDOWS (LOCK_WINDOWS),
        .LOSS_LIMIT   (LOSS_LIMIT)
    ) lock (
        .clk     (clk),
        .rst_n   (rst_sync_n),
        .enable  (lock_enable),
        .tick    (tick),
        .e       (e),
        .checked (check_passed),
        .locked  (lock_locked),
        .lost    (lock_lost)
    );

    // ---------------------------------------------------------------- detector check
    offset_servo #(
        .SERVO_BLOCK    (SERVO_BLOCK),
        .SERVO_BAND     (SERVO_BAND),
        .SERVO_INTERVAL (SERVO_INTERVAL),
        .SLEW_RUN       (SLEW_RUN),
        .OFS_TRY        (OFS_TRY)
    ) servo (
        .clk      (clk),
        .rst_n    (rst_sync_n),
        .tracking (servo_tracking),
        .holding  (servo_holding),
        .freeze   (check_freeze),
        .preset   (servo_preset),
        .comp     (comp_sync),
        .cen      (cen),
        .ofs      (ofs)
    );

    detector_check #(
        .STATION_CYCLES (STATION_CYCLES),
        .STATION_STEPS  (STATION_STEPS),
        .STATION_ONES   (STATION_ONES),
        .STATION_LIMIT  (STATION_LIMIT),
        .NUDGES         (NUDGES),
        .GAP_BITS       (GAP_BITS),
        .FLIP_DELAY     (FLIP_DELAY),
        .FLIP_CYCLES    (FLIP_CYCLES),
        .FLIP_ONES      (FLIP_ONES),
        .RETURN_CYCLES  (RETURN_CYCLES),
        .HOLD_BLOCK     (HOLD_BLOCK),
        .HOLD_CYCLES    (HOLD_CYCLES),
        .FAIL_TICKS     (FAIL_TICKS)
    ) check (
        .clk           (clk),
        .rst_n         (rst_sync_n),
        .enable        (check_enable),
        .tick          (tick),
        .comp          (comp_sync),
        .ofs           (ofs),
        .freeze        (check_freeze),
        .nup           (nup),
        .ndn           (ndn),
        .passed        (check_passed),
        .balance_found (check_balance),
        .fail          (check_fail)
    );

endmodule
