// ----------------------------------------------------------------------
// freq_track.sv  frequency steps, then steering on frequency
// ----------------------------------------------------------------------

module freq_track #(
    parameter int STEP_GAIN   = 6,
    parameter int STEP_MAX    = 64,
    parameter int STEP_LIMIT  = 16,
    parameter int STEER_LIMIT = 16,
    parameter int PULSE_GAP   = 2,
    parameter int HOLD_WINDOWS = 16
) (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              enable,
    input  logic              tick,
    input  logic signed [8:0] d,
    input  logic signed [7:0] e,
    output logic              ssen,
    output logic              fup,
    output logic              fdn,
    output logic              restart,
    output logic              clear,
    output logic              done,
    output logic              fail
);

    typedef enum logic [2:0] {
        S_START, S_MEASURE, S_STEP, S_STEER, S_DIVIDE, S_CHARGE, S_GAP, S_DONE
    } state_t;

    state_t      state;
    logic        failed;
    logic        raise;
    logic [7:0]  pulse;
    logic [4:0]  gap;
    logic [4:0]  steps;
    logic [4:0]  steers;
    logic [7:0]  windows;
    logic signed [7:0] e_start;
    logic [3:0]  held;
    logic        steered;
    logic        last_raise;
    logic        repeat_steer;

    logic [8:0]  d_magnitude;
    logic [7:0]  e_magnitude;
    logic [8:0]  e_distance;
    logic [12:0] step_length;
    logic        divide_start;
    logic        divide_done;
    logic [7:0]  quotient;
    logic        overflow;
    logic [8:0]  steer_length;
    logic [9:0]  steer_charge;

    assign d_magnitude = d[8] ? 9'(-d) : 9'(d);
    assign e_magnitude = e[7] ? 8'(-e) : 8'(e);
    assign e_distance  = (e > e_start) ? 9'($signed({e[7], e}) - $signed({e_start[7], e_start}))
                                       : 9'($signed({e_start[7], e_start}) - $signed({e[7], e}));
    assign step_length = 13'(d_magnitude) * 13'(STEP_GAIN);

    // Steering charge STEP_GAIN (|e| - 1/2) / windows, rounded half up. e is
    // first seen at 2 when the phase has moved by 1 to 2 counts, so half a
    // count is taken off to avoid a charge that overshoots and hunts.
    assign steer_length = overflow ? 9'(STEP_MAX) : (9'(quotient) + 9'd1) >> 1;

    // A steer the same way as the last one means the ring drifts, as a pump
    // balance off VREF makes it do while it beats. That steer is doubled, so
    // the ring is carried past lock and the drift brings it back through the
    // detector's capture range instead of away from it.
    assign steer_charge = repeat_steer ? 10'(steer_length) << 1 : 10'(steer_length);

    divider #(
        .NUM_WIDTH (16),
        .DEN_WIDTH (8),
        .QUO_WIDTH (8)
    ) steer_divider (
        .clk         (clk),
        .rst_n       (rst_n),
        .start       (divide_start),
        .numerator   ((16'(e_magnitude) * 16'd2 - 16'd1) * 16'(STEP_GAIN)),
        .denominator (windows),
        .done        (divide_done),
        .quotient    (quotient),
        .overflow    (overflow)
    );

    assign restart = (state == S_GAP) && (gap == '0);
    assign done    = (state == S_DONE);
    assign fail    = failed;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= S_START;
            failed       <= 1'b0;
            raise        <= 1'b0;
            pulse        <= '0;
            gap          <= '0;
            steps        <= '0;
            steers       <= '0;
            windows      <= '0;
            e_start      <= '0;
            held         <= '0;
            steered      <= 1'b0;
            last_raise   <= 1'b0;
            repeat_steer <= 1'b0;
            ssen         <= 1'b0;
            fup          <= 1'b0;
            fdn          <= 1'b0;
            clear        <= 1'b0;
            divide_start <= 1'b0;
        end else if (!enable) begin
            state        <= S_START;
            failed       <= 1'b0;
            ssen         <= 1'b0;
            fup          <= 1'b0;
            fdn          <= 1'b0;
            clear        <= 1'b0;
            divide_start <= 1'b0;
        end else begin
            clear        <= 1'b0;
            divide_start <= 1'b0;
            case (state)

                S_START: begin
                    steps   <= '0;
                    steers  <= '0;
                    steered <= 1'b0;
                    ssen    <= 1'b0;
                    gap     <= '0;
                    state   <= S_GAP;
                end

                // frequency steps on d with the pump off
                S_MEASURE: begin
                    if (tick) begin
                        if (d_magnitude <= 9'd1) begin
                            clear   <= 1'b1;
                            ssen    <= 1'b1;
                            windows <= '0;
                            e_start <= '0;
                            held    <= '0;
                            state   <= S_STEER;
                        end else if (steps == 5'(STEP_LIMIT)) begin
                            failed <= 1'b1;
                        end else begin
                            steps <= steps + 1'b1;
                            raise <= d[8];
                            pulse <= (step_length > 13'(STEP_MAX)) ? 8'(STEP_MAX)
                                                                   : step_length[7:0];
                            state <= S_STEP;
                        end
                    end
                end

                S_STEP: begin
                    fup <= raise;
                    fdn <= !raise;
                    pulse <= pulse - 1'b1;
                    if (pulse == 8'd1)
                        state <= S_CHARGE;
                end

                // steering on the mean frequency error since e was cleared
                // Hand-over waits for HOLD_WINDOWS steady windows. Sixteen bound
                // the residual to 7.8 MHz, inside the detector's pull-in, where
                // eight let up to 15.6 MHz through.
                S_STEER: begin
                    if (tick) begin
                        windows <= (windows == 8'hff) ? windows : windows + 1'b1;
                        if (e_magnitude >= 8'd2) begin
                            if (steers == 5'(STEER_LIMIT)) begin
                                failed <= 1'b1;
                            end else begin
                                steers       <= steers + 1'b1;
                                raise        <= e[7];
                                steered      <= 1'b1;
                                last_raise   <= e[7];
                                repeat_steer <= steered && (e[7] == last_raise);
                                divide_start <= 1'b1;
                                state        <= S_DIVIDE;
                            end
                        end else if (e_distance > 9'd1) begin
                            e_start <= e;
                            held    <= '0;
                        end else if (held == 4'(HOLD_WINDOWS - 1)) begin
                            state <= S_DONE;
                        end else begin
                            held <= held + 1'b1;
                        end
                    end
                end

                S_DIVIDE: begin
                    if (divide_done) begin
                        pulse <= (steer_charge > 10'(STEP_MAX)) ? 8'(STEP_MAX) : steer_charge[7:0];
                        if (steer_charge == '0) begin
                            clear   <= 1'b1;
                            windows <= '0;
                            e_start <= '0;
                            held    <= '0;
                            state   <= S_STEER;
                        end else begin
                            state <= S_STEP;
                        end
                    end
                end

                // end of a pulse, then a short gap before a new window
                S_CHARGE: begin
                    fup   <= 1'b0;
                    fdn   <= 1'b0;
                    gap   <= 5'(PULSE_GAP);
                    state <= S_GAP;
                end

                S_GAP: begin
                    if (gap != '0) begin
                        gap <= gap - 1'b1;
                    end else if (ssen) begin
                        clear   <= 1'b1;
                        windows <= '0;
                        e_start <= '0;
                        held    <= '0;
                        state   <= S_STEER;
                    end else begin
                        state <= S_MEASURE;
                    end
                end

                default: ;

            endcase
        end
    end

endmodule
