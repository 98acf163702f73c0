// ----------------------------------------------------------------------
// sequencer.sv  start-up sequence, time-outs and control outputs
// ----------------------------------------------------------------------

module sequencer #(
    parameter int BIAS_CYCLES   = 100,
    parameter int SETTLE_CYCLES = 100,
    parameter int ALIVE_COUNT   = 8,
    parameter int TIMEOUT_BIAS  = 1024,
    parameter int TIMEOUT_BAND  = 1024,
    parameter int TIMEOUT_TRIM  = 2048,
    parameter int TIMEOUT_TRACK = 8192,
    parameter int TIMEOUT_PHASE = 4096,
    parameter int RETURN_LIMIT  = 2,
    parameter int SEARCH_LIMIT  = 2,
    parameter int TRY_LIMIT     = 2,
    parameter int CLEAR_CYCLES  = 8192
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       stop,
    input  logic       retune,
    input  logic       band_override,
    input  logic       trim_override,
    input  logic [3:0] band_value,
    input  logic [3:0] trim_value,
    input  logic       tick,
    input  logic [7:0] count,

    output logic       band_enable,
    input  logic [3:0] band_found,
    input  logic [1:0] band_hsel,
    input  logic       band_done,
    input  logic       band_fail,

    output logic       trim_enable,
    input  logic [3:0] trim_found,
    input  logic [1:0] trim_hsel,
    input  logic       trim_done,
    input  logic       trim_fail,

    output logic       track_enable,
    input  logic       track_ssen,
    input  logic       track_fup,
    input  logic       track_fdn,
    input  logic       track_done,
    input  logic       track_fail,

    output logic       lock_enable,
    output logic       servo_tracking,
    output logic       servo_holding,
    input  logic       lock_locked,
    input  logic       lock_lost,

    output logic [1:0] servo_preset,

    output logic       check_enable,
    input  logic       check_passed,
    input  logic       check_balance,
    input  logic       check_fail,

    output logic       settled,
    output logic [3:0] state,
    output logic [2:0] reason,
    output logic       en,
    output logic [3:0] band,
    output logic [3:0] trim,
    output logic       hold,
    output logic [1:0] hsel,
    output logic       ssen,
    output logic       fup,
    output logic       fdn,
    output logic       locked
);

    // state codes
    localparam logic [3:0] IDLE        = 4'd0;
    localparam logic [3:0] BIAS_WAIT   = 4'd1;
    localparam logic [3:0] BAND_SEARCH = 4'd2;
    localparam logic [3:0] GAIN_TRIM   = 4'd3;
    localparam logic [3:0] FREQ_TRACK  = 4'd4;
    localparam logic [3:0] PHASE_LOCK  = 4'd5;
    localparam logic [3:0] LOCKED      = 4'd6;
    localparam logic [3:0] FAIL        = 4'd7;

    // fail reasons
    localparam logic [2:0] NO_BAND        = 3'd1;
    localparam logic [2:0] TRIM_RANGE     = 3'd2;
    localparam logic [2:0] NO_TRACK       = 3'd3;
    localparam logic [2:0] LOST_TOO_OFTEN = 3'd4;
    localparam logic [2:0] TIME_OUT       = 3'd5;
    localparam logic [2:0] NO_DETECTOR    = 3'd6;

    localparam logic [1:0] HSEL_VM = 2'b00;

    // servo presets
    localparam logic [1:0] OFS_KEEP = 2'd0;
    localparam logic [1:0] OFS_MID  = 2'd1;
    localparam logic [1:0] OFS_UP   = 2'd2;
    localparam logic [1:0] OFS_DOWN = 2'd3;

    logic [3:0]  state_next;
    logic [2:0]  reason_next;
    logic [13:0] in_state;
    logic [13:0] time_limit;
    logic [9:0]  settle_count;
    logic        alive;
    localparam int RETURN_BITS = $clog2(RETURN_LIMIT + 1);
    localparam int SEARCH_BITS = $clog2(SEARCH_LIMIT + 1);
    localparam int TRY_BITS    = $clog2(TRY_LIMIT + 2);

    logic [RETURN_BITS-1:0] returns;
    logic [RETURN_BITS-1:0] returns_next;
    logic [SEARCH_BITS-1:0] searches;
    logic [SEARCH_BITS-1:0] searches_next;
    logic                   search_left;
    logic [TRY_BITS-1:0]    tries;
    logic [TRY_BITS-1:0]    tries_next;
    logic                   loss;
    logic                   try_left;
    logic                   attempted;
    logic                   attempted_next;
    logic                   check_ok;
    logic                   check_ok_next;
    logic        new_rate;
    logic        search_again;

    logic        hold_next;
    logic [1:0]  hsel_next;

    // A new rate in any running state after BIAS_WAIT goes back to band
    // search. Band search drops its enable for one cycle when it is already
    // running, so that it starts again from band 8.
    assign new_rate = retune && state != IDLE && state != BIAS_WAIT;

    // searches counts the band searches after the first one
    assign search_left = 32'(searches) + 1 < SEARCH_LIMIT;

    assign band_enable  = (state == BAND_SEARCH) && !band_override && !search_again;
    assign trim_enable  = (state == GAIN_TRIM) && !trim_override;
    assign track_enable = (state == FREQ_TRACK);
    assign lock_enable  = (state == PHASE_LOCK) || (state == LOCKED);
    assign check_enable = (state == PHASE_LOCK);

    // the servo's strobe follows the coming state
    assign servo_tracking = state_next == PHASE_LOCK;
    assign servo_holding  = state_next == LOCKED;

    // a failed detector check counts as a loss of lock
    assign loss = lock_lost || (check_enable && check_fail);

    // An attempt whose check never saw a balanced stretch tries the next
    // code before the loss is counted.
    assign try_left = state == PHASE_LOCK && !check_balance && 32'(tries) < TRY_LIMIT;

    // hold and tap
    always_comb begin
        hold_next = !(state == FREQ_TRACK || state == PHASE_LOCK || state == LOCKED);
        case (state)
            BAND_SEARCH: hsel_next = band_override ? HSEL_VM : band_hsel;
            GAIN_TRIM:   hsel_next = trim_override ? HSEL_VM : trim_hsel;
            default:     hsel_next = HSEL_VM;
        endcase
    end

    // Settled is withheld in the cycle a change is being registered, so a
    // block that moves the tap never sees the old tap's settled flag.
    assign settled = (settle_count == 10'(SETTLE_CYCLES))
                     && hold_next == hold && hsel_next == hsel;

    always_comb begin
        case (state)
            BIAS_WAIT:   time_limit = 14'(TIMEOUT_BIAS);
            BAND_SEARCH: time_limit = 14'(TIMEOUT_BAND);
            GAIN_TRIM:   time_limit = 14'(TIMEOUT_TRIM);
            FREQ_TRACK:  time_limit = 14'(TIMEOUT_TRACK);
            PHASE_LOCK:  time_limit = 14'(TIMEOUT_PHASE);
            default:     time_limit = '1;
        endcase
    end

    // next state
    always_comb begin
        state_next    = state;
        reason_next   = reason;
        returns_next      = returns;
        searches_next     = searches;
        tries_next        = tries;
        servo_preset      = OFS_KEEP;
        attempted_next    = attempted || state == PHASE_LOCK;
        check_ok_next     = check_ok || (check_enable && check_passed);

        case (state)
            BIAS_WAIT:
                if (in_state >= 14'(BIAS_CYCLES) && alive)
                    state_next = BAND_SEARCH;

            // no verdict in the cycle that band search is started again
            BAND_SEARCH:
                if (!search_again) begin
                    if (band_override || band_done)
                        state_next = GAIN_TRIM;
                    else if (band_fail) begin
                        state_next  = FAIL;
                        reason_next = NO_BAND;
                    end
                end

            GAIN_TRIM:
                if (trim_override || trim_done)
                    state_next = FREQ_TRACK;
                else if (trim_fail) begin
                    state_next  = FAIL;
                    reason_next = TRIM_RANGE;
                end

            // a tracking failure after a loss searches the bands again
            FREQ_TRACK:
                if (track_done)
                    state_next = PHASE_LOCK;
                else if (track_fail) begin
                    tries_next = '0;
                    if ((returns != '0 || tries != '0) && search_left) begin
                        state_next    = BAND_SEARCH;
                        searches_next = searches + 1'b1;
                    end else begin
                        state_next  = FAIL;
                        reason_next = NO_TRACK;
                    end
                end

            // Retries after a loss, counted until LOCKED has held for
            // CLEAR_CYCLES, so a loop that cycles between lock and loss
            // still ends in FAIL.
            PHASE_LOCK, LOCKED:
                if (loss && try_left) begin
                    state_next   = FREQ_TRACK;
                    tries_next   = tries + 1'b1;
                    servo_preset = tries == '0 ? OFS_UP : OFS_DOWN;
                end else if (loss) begin
                    tries_next = '0;
                    if (state == PHASE_LOCK && !check_balance)
                        servo_preset = OFS_MID;
                    if (32'(returns) < RETURN_LIMIT) begin
                        state_next   = FREQ_TRACK;
                        returns_next = returns + 1'b1;
                    end else if (search_left) begin
                        state_next    = BAND_SEARCH;
                        searches_next = searches + 1'b1;
                    end else begin
                        state_next  = FAIL;
                        reason_next = LOST_TOO_OFTEN;
                    end
                end else if (lock_locked && state == PHASE_LOCK) begin
                    state_next = LOCKED;
                    tries_next = '0;
                end else if (state == LOCKED && in_state == 14'(CLEAR_CYCLES - 1)) begin
                    returns_next  = '0;
                    searches_next = '0;
                end

            default: ;
        endcase

        // time-out of a waiting state
        if (state_next == state && in_state == time_limit && state != LOCKED
            && state != IDLE && state != FAIL) begin
            state_next  = FAIL;
            reason_next = TIME_OUT;
        end

        // When attempts were made and none passed the detector check, a
        // failure to track, to hold lock or to leave a state in time is put
        // down to the detector, also when e was lost before the verdict.
        if (state_next == FAIL && state != FAIL && attempted_next && !check_ok_next
            && (reason_next == NO_TRACK || reason_next == LOST_TOO_OFTEN || reason_next == TIME_OUT))
            reason_next = NO_DETECTOR;

        if (stop) begin
            state_next  = IDLE;
        end else if (start || new_rate) begin
            state_next     = start ? BIAS_WAIT : BAND_SEARCH;
            reason_next    = '0;
            returns_next   = '0;
            searches_next  = '0;
            tries_next     = '0;
            attempted_next = 1'b0;
            check_ok_next  = 1'b0;
            servo_preset   = start ? OFS_MID : OFS_KEEP;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= IDLE;
            reason       <= '0;
            in_state     <= '0;
            alive        <= 1'b0;
            returns      <= '0;
            searches     <= '0;
            tries        <= '0;
            attempted    <= 1'b0;
            check_ok     <= 1'b0;
            settle_count <= '0;
            search_again <= 1'b0;
            en           <= 1'b0;
            band         <= 4'd8;
            trim         <= 4'd8;
            hold         <= 1'b1;
            hsel         <= HSEL_VM;
            ssen         <= 1'b0;
            fup          <= 1'b0;
            fdn          <= 1'b0;
            locked       <= 1'b0;
        end else begin
            state        <= state_next;
            reason       <= reason_next;
            returns      <= returns_next;
            searches     <= searches_next;
            tries        <= tries_next;
            attempted    <= attempted_next;
            check_ok     <= check_ok_next;
            search_again <= new_rate && state == BAND_SEARCH;

            if (state_next != state || start || new_rate)
                in_state <= '0;
            else if (in_state != '1)
                in_state <= in_state + 1'b1;

            // ring alive once a window counts edges in BIAS_WAIT
            if (state != BIAS_WAIT)
                alive <= 1'b0;
            else if (tick && count >= 8'(ALIVE_COUNT))
                alive <= 1'b1;

            // cycles since hold or tap last moved, or since en rose
            if (hold_next != hold || hsel_next != hsel || (state_next != IDLE && !en))
                settle_count <= '0;
            else if (settle_count != 10'(SETTLE_CYCLES))
                settle_count <= settle_count + 1'b1;

            // registered outputs
            en     <= (state_next != IDLE);
            band   <= band_override ? band_value : band_found;
            trim   <= trim_override ? trim_value : trim_found;
            hold   <= hold_next;
            hsel   <= hsel_next;
            ssen   <= (state == FREQ_TRACK && track_ssen) || state == PHASE_LOCK || state == LOCKED;
            fup    <= (state == FREQ_TRACK) && track_fup;
            fdn    <= (state == FREQ_TRACK) && track_fdn;
            locked <= (state_next == LOCKED);
        end
    end

endmodule
