// ----------------------------------------------------------------------
// detector_check.sv  stationarity and nudge checks of the detector
// ----------------------------------------------------------------------

module detector_check #(
    parameter int STATION_CYCLES = 128,
    parameter int STATION_STEPS  = 4,
    parameter int STATION_ONES   = 16,
    parameter int STATION_LIMIT  = 2048,
    parameter int NUDGES         = 8,
    parameter int GAP_BITS       = 6,
    parameter int FLIP_DELAY     = 3,
    parameter int FLIP_CYCLES    = 8,
    parameter int FLIP_ONES      = 5,
    parameter int RETURN_CYCLES  = 16,
    parameter int HOLD_BLOCK     = 32,
    parameter int HOLD_CYCLES    = 128,
    parameter int FAIL_TICKS     = 2
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       tick,
    input  logic       comp,
    input  logic [7:0] ofs,
    output logic       freeze,
    output logic       nup,
    output logic       ndn,
    output logic       passed,
    output logic       balance_found,
    output logic       fail
);

    localparam int NUDGE_END = RETURN_CYCLES + HOLD_CYCLES;
    localparam int GAP_STEPS = 7;
    localparam int FLIP_END  = FLIP_DELAY + FLIP_CYCLES;
    localparam int WAIT_BITS = $clog2(STATION_LIMIT + 1);
    localparam int STEP_BITS = $clog2((STATION_CYCLES > NUDGE_END ? STATION_CYCLES : NUDGE_END) + 1);

    // check states
    localparam logic [2:0] IDLE    = 3'd0;
    localparam logic [2:0] STATION = 3'd1;
    localparam logic [2:0] NUDGE   = 3'd2;
    localparam logic [2:0] PASSED  = 3'd3;
    localparam logic [2:0] FAILING = 3'd4;
    localparam logic [2:0] FAILED  = 3'd5;
    localparam logic [2:0] GAP     = 3'd6;

    // gap generator seed
    localparam logic [7:0] LFSR_SEED = 8'hB5;

    localparam int NUDGE_BITS = $clog2(NUDGES + 1);
    localparam int TICK_BITS  = $clog2(FAIL_TICKS + 1);

    logic [2:0]                  state;
    logic [NUDGE_BITS-1:0]       nudges;
    logic                        down;
    logic [WAIT_BITS-1:0]        waited;
    logic [STEP_BITS-1:0]        step;
    logic [STEP_BITS-1:0]        ones;
    logic [STEP_BITS-1:0]        ones_total;
    logic [7:0]                  ofs_start;
    logic [8:0]                  ofs_moved;
    logic                        stretch_end;
    logic                        balanced;
    logic                        railed;
    logic                        in_flip;
    logic                        flip_end;
    logic                        flipped;
    logic                        in_hold;
    logic                        hold_block_end;
    logic                        hold_balanced;
    logic                        nudge_end;
    logic [TICK_BITS-1:0]        ticks;
    logic [7:0]                  lfsr;
    logic [7:0]                  lfsr_next;
    logic [GAP_BITS-1:0]         drawn;
    logic [GAP_BITS-1:0]         gap_left;
    logic                        next_down;
    logic                        found;

    // x^8 + x^6 + x^5 + x^4 + 1, a period of 255 states
    function automatic logic [7:0] lfsr_shift(logic [7:0] value);
        return {value[6:0], value[7] ^ value[5] ^ value[4] ^ value[3]};
    endfunction

    // Seven shifts a draw, coprime to the period, so that every gap has six
    // fresh bits and the draws still visit all 255 states.
    always_comb begin
        lfsr_next = lfsr;
        for (int shift = 0; shift < GAP_STEPS; shift++)
            lfsr_next = lfsr_shift(lfsr_next);
    end
    assign drawn = lfsr_next[GAP_BITS-1:0];

    // Nudges alternate, NUP first. nudges counts those already judged, and
    // the count moves on in the cycle that the next nudge may be sent.
    assign down       = nudges[0];
    assign next_down  = state == NUDGE ? !nudges[0] : nudges[0];
    assign freeze     = state == NUDGE || state == GAP;
    assign passed     = state == PASSED;
    assign balance_found = found;
    assign ones_total = ones + STEP_BITS'(comp);

    // stationarity: OFS near its value at the stretch start, density near half
    assign ofs_moved   = ofs >= ofs_start ? 9'(ofs - ofs_start) : 9'(ofs_start - ofs);
    assign stretch_end = step == STEP_BITS'(STATION_CYCLES - 1);
    assign balanced    = 32'(ones_total) >= STATION_CYCLES / 2 - STATION_ONES
                         && 32'(ones_total) <= STATION_CYCLES / 2 + STATION_ONES;

    // OFS at an end of its range with the sign one way for a whole stretch:
    // the balance is out of the trim's reach, or the detector is dead.
    assign railed      = (ofs == 8'd0 || ofs == 8'd255)
                         && (ones_total == '0 || 32'(ones_total) == STATION_CYCLES);

    // nudge: a flip in its window, then balanced blocks from RETURN_CYCLES on
    assign in_flip        = 32'(step) >= FLIP_DELAY && 32'(step) < FLIP_END;
    assign flip_end       = step == STEP_BITS'(FLIP_END - 1);
    assign flipped        = down ? 32'(ones_total) <= FLIP_CYCLES - FLIP_ONES
                                 : 32'(ones_total) >= FLIP_ONES;
    assign in_hold        = 32'(step) >= RETURN_CYCLES;
    assign hold_block_end = in_hold && (32'(step) - RETURN_CYCLES) % HOLD_BLOCK == HOLD_BLOCK - 1;
    assign hold_balanced  = ones_total != '0 && 32'(ones_total) != HOLD_BLOCK;
    assign nudge_end      = step == STEP_BITS'(NUDGE_END - 1);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state     <= IDLE;
            waited    <= '0;
            nudges    <= '0;
            ticks     <= '0;
            step      <= '0;
            ones      <= '0;
            ofs_start <= 8'd128;
            lfsr      <= LFSR_SEED;
            gap_left  <= '0;
            found     <= 1'b0;
            nup       <= 1'b0;
            ndn       <= 1'b0;
            fail      <= 1'b0;
        end else if (!enable) begin
            state <= IDLE;
            found <= 1'b0;
            nup   <= 1'b0;
            ndn   <= 1'b0;
            fail  <= 1'b0;
        end else begin
            nup  <= 1'b0;
            ndn  <= 1'b0;
            fail <= 1'b0;

            case (state)
                IDLE: begin
                    state     <= STATION;
                    waited    <= '0;
                    nudges    <= '0;
                    ticks     <= '0;
                    step      <= '0;
                    ones      <= '0;
                    ofs_start <= ofs;
                end

                // The servo must settle within STATION_LIMIT, or the detector
                // is taken as not working.
                STATION: begin
                    if (waited != '1)
                        waited <= waited + 1'b1;
                    if (32'(waited) >= STATION_LIMIT - 1) begin
                        state <= FAILING;
                    end else if (32'(ofs_moved) > STATION_STEPS) begin
                        step      <= '0;
                        ones      <= '0;
                        ofs_start <= ofs;
                    end else if (stretch_end) begin
                        step      <= '0;
                        ones      <= '0;
                        ofs_start <= ofs;
                        if (balanced) begin
                            found <= 1'b1;
                            lfsr  <= lfsr_next;
                            if (drawn == '0) begin
                                state <= NUDGE;
                                nup   <= !next_down;
                                ndn   <= next_down;
                            end else begin
                                state    <= GAP;
                                gap_left <= drawn - 1'b1;
                            end
                        end else if (railed) begin
                            state <= FAILING;
                        end
                    end else begin
                        step <= step + 1'b1;
                        ones <= ones_total;
                    end
                end

                GAP: begin
                    if (gap_left == '0) begin
                        state <= NUDGE;
                        nup   <= !next_down;
                        ndn   <= next_down;
                    end else begin
                        gap_left <= gap_left - 1'b1;
                    end
                end

                // step counts cycles since the nudge's own cycle
                NUDGE: begin
                    step <= step + 1'b1;
                    if (in_flip)
                        ones <= ones_total;
                    if (flip_end) begin
                        ones <= '0;
                        if (!flipped) begin
                            state <= FAILING;
                        end
                    end
                    if (in_hold) begin
                        ones <= ones_total;
                        if (hold_block_end) begin
                            ones <= '0;
                            if (!hold_balanced) begin
                                state <= FAILING;
                            end else if (nudge_end) begin
                                step   <= '0;
                                nudges <= nudges + 1'b1;
                                if (32'(nudges) == NUDGES - 1) begin
                                    state <= PASSED;
                                end else begin
                                    lfsr <= lfsr_next;
                                    if (drawn == '0) begin
                                        nup <= !next_down;
                                        ndn <= next_down;
                                    end else begin
                                        state    <= GAP;
                                        gap_left <= drawn - 1'b1;
                                    end
                                end
                            end
                        end
                    end
                end

                // A disturbance that upsets the check also moves e, and lock
                // detection then reports the loss within two windows. The
                // failure waits for those ticks, so that only a check failed
                // with e at rest is laid to the detector.
                FAILING: begin
                    if (tick) begin
                        ticks <= ticks + 1'b1;
                        if (32'(ticks) == FAIL_TICKS - 1) begin
                            state <= FAILED;
                            fail  <= 1'b1;
                        end
                    end
                end

                default: ;
            endcase
        end
    end

endmodule
