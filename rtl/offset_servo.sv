// ----------------------------------------------------------------------
// offset_servo.sv  pump balance trim to a 50% sign density
// ----------------------------------------------------------------------

module offset_servo #(
    parameter int SERVO_BLOCK    = 16,
    parameter int SERVO_BAND     = 5,
    parameter int SERVO_INTERVAL = 4096,
    parameter int SLEW_RUN       = 32,
    parameter int OFS_TRY        = 64
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       tracking,
    input  logic       holding,
    input  logic       freeze,
    input  logic [1:0] preset,
    input  logic       comp,
    output logic       cen,
    output logic [7:0] ofs
);

    localparam int COUNT_BITS    = $clog2(SERVO_BLOCK + 1);
    localparam int INTERVAL_BITS = $clog2(SERVO_INTERVAL);
    localparam int WINDOW_START  = SERVO_INTERVAL - SERVO_BLOCK;
    localparam int RUN_BITS      = $clog2(SLEW_RUN + 1);

    // preset codes
    localparam logic [1:0] KEEP = 2'd0;
    localparam logic [1:0] MID  = 2'd1;
    localparam logic [1:0] UP   = 2'd2;
    localparam logic [1:0] DOWN = 2'd3;

    logic [COUNT_BITS-1:0]    position;
    logic [COUNT_BITS-1:0]    ones;
    logic [COUNT_BITS-1:0]    ones_total;
    logic                     block_end;
    logic [INTERVAL_BITS-1:0] interval;
    logic [INTERVAL_BITS-1:0] interval_next;
    logic                     window_next;
    logic                     tracked;
    logic                     held;
    logic                     cen_held;
    logic                     taking;
    logic                     taking_held;
    logic                     counting;
    logic [RUN_BITS-1:0]      run;
    logic [RUN_BITS-1:0]      run_next;
    logic                     last;
    logic                     slew;

    assign ones_total = ones + COUNT_BITS'(comp);
    assign block_end  = position == COUNT_BITS'(SERVO_BLOCK - 1);

    // In PHASE_LOCK every decision from the SLEW_RUN-th equal one in a row
    // steps OFS, so a large offset is crossed at a code a cycle. The run is
    // longer than the half-beat of a dead pump above 3.9 MHz, whose blocks
    // must stay still for the nudges to judge it. LOCKED has no slew.
    assign run_next = (run != '0 && comp == last) ? (run == RUN_BITS'(SLEW_RUN) ? run : run + 1'b1)
                                                  : RUN_BITS'(1);
    assign slew     = tracked && run_next == RUN_BITS'(SLEW_RUN);

    // Tracking and holding decode the coming state (PHASE_LOCK, LOCKED), so
    // CEN changes in the same cycle as the state. In LOCKED the comparator
    // runs for the last block of every interval counted from entry.
    assign interval_next = !(holding && held) ? '0
                         : 32'(interval) == SERVO_INTERVAL - 1 ? '0
                         : interval + 1'b1;
    assign window_next   = holding && 32'(interval_next) >= WINDOW_START;

    // A decision reaches comp one cycle after its strobe, so comp is taken
    // one cycle behind CEN. A block is dropped when the state changes under
    // it, so that nothing decided in PHASE_LOCK moves OFS in LOCKED.
    assign counting = (tracked || held) && taking && taking_held == held && !freeze;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            interval    <= '0;
            tracked     <= 1'b0;
            held        <= 1'b0;
            cen         <= 1'b0;
            cen_held    <= 1'b0;
            taking      <= 1'b0;
            taking_held <= 1'b0;
        end else begin
            interval    <= interval_next;
            tracked     <= tracking;
            held        <= holding;
            cen         <= tracking || window_next;
            cen_held    <= window_next;
            taking      <= cen;
            taking_held <= cen_held;
        end
    end

    // OFS keeps its code outside PHASE_LOCK and LOCKED, so a return to lock
    // starts from the last balance. A higher code lowers the pump's balance,
    // so a sign held high steps the code up. The sequencer presets mid-code
    // at START, and the try codes when an attempt finds no balance.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ofs      <= 8'd128;
            position <= '0;
            ones     <= '0;
            run      <= '0;
            last     <= 1'b0;
        end else if (preset != KEEP) begin
            position <= '0;
            ones     <= '0;
            run      <= '0;
            case (preset)
                MID:     ofs <= 8'd128;
                UP:      ofs <= 8'(128 + OFS_TRY);
                DOWN:    ofs <= 8'(128 - OFS_TRY);
                default: ;
            endcase
        end else if (!counting) begin
            position <= '0;
            ones     <= '0;
            run      <= '0;
        end else begin
            run  <= run_next;
            last <= comp;
            if (slew) begin
                position <= '0;
                ones     <= '0;
                if (comp && ofs != 8'd255)
                    ofs <= ofs + 1'b1;
                else if (!comp && ofs != 8'd0)
                    ofs <= ofs - 1'b1;
            end else if (block_end) begin
                position <= '0;
                ones     <= '0;
                if (ones_total >= COUNT_BITS'(SERVO_BLOCK - SERVO_BAND) && ofs != 8'd255)
                    ofs <= ofs + 1'b1;
                else if (ones_total <= COUNT_BITS'(SERVO_BAND) && ofs != 8'd0)
                    ofs <= ofs - 1'b1;
            end else begin
                position <= position + 1'b1;
                ones     <= ones_total;
            end
        end
    end

endmodule
