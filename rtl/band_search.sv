// ----------------------------------------------------------------------
// band_search.sv  binary band search at VM
// ----------------------------------------------------------------------

module band_search #(
    parameter int BAND_WAIT = 4
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       settled,
    input  logic       tick,
    input  logic [7:0] count,
    input  logic [6:0] target,
    output logic [3:0] band,
    output logic [1:0] hsel,
    output logic       restart,
    output logic       done,
    output logic       fail
);

    localparam logic [1:0] HSEL_VM = 2'b00;
    localparam logic [1:0] HSEL_VL = 2'b01;
    localparam logic [1:0] HSEL_VH = 2'b10;

    typedef enum logic [2:0] {
        S_START, S_WAIT, S_COUNT, S_DONE, S_FAIL
    } state_t;

    typedef enum logic [1:0] {
        STEP_BINARY, STEP_NEIGHBOUR, STEP_RECOUNT
    } step_t;

    state_t     state;
    step_t      step;
    logic [3:0] bit_mask;
    logic [3:0] first_band;
    logic [7:0] first_count;
    logic [3:0] wait_count;

    logic [8:0] distance_now;
    logic [8:0] distance_first;
    logic       at_or_below;
    logic       above;

    assign at_or_below    = count <= {1'b0, target};
    assign above          = count > {1'b0, target};
    assign distance_now   = above ? 9'(count) - 9'(target) : 9'(target) - 9'(count);
    assign distance_first = (first_count > {1'b0, target}) ? 9'(first_count) - 9'(target)
                                                            : 9'(target) - 9'(first_count);

    assign restart = (state == S_WAIT) && (wait_count == '0) && settled;
    assign done    = (state == S_DONE);
    assign fail    = (state == S_FAIL);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state       <= S_START;
            step        <= STEP_BINARY;
            band        <= 4'd8;
            hsel        <= HSEL_VM;
            bit_mask    <= 4'b1000;
            first_band  <= '0;
            first_count <= '0;
            wait_count  <= '0;
        end else if (!enable) begin
            state <= S_START;
            hsel  <= HSEL_VM;
        end else begin
            case (state)

                // first trial at the middle band
                S_START: begin
                    step       <= STEP_BINARY;
                    band       <= 4'd8;
                    hsel       <= HSEL_VM;
                    bit_mask   <= 4'b1000;
                    wait_count <= 4'(BAND_WAIT);
                    state      <= S_WAIT;
                end

                S_WAIT: begin
                    if (wait_count != '0)
                        wait_count <= wait_count - 1'b1;
                    else if (settled)
                        state <= S_COUNT;
                end

                S_COUNT: begin
                    if (tick) begin
                        wait_count <= 4'(BAND_WAIT);
                        state      <= S_WAIT;
                        case (step)

                            // keep the trial bit while the band is at or below 4N
                            STEP_BINARY: begin
                                if (bit_mask == 4'b0001) begin
                                    first_band  <= band;
                                    first_count <= count;
                                    if (band == 4'd15 && count == {1'b0, target}) begin
                                        state <= S_DONE;
                                    end else if (band == 4'd15 && at_or_below) begin
                                        hsel <= HSEL_VH;
                                        step <= STEP_RECOUNT;
                                    end else begin
                                        band <= at_or_below ? band + 1'b1 : band - 1'b1;
                                        step <= STEP_NEIGHBOUR;
                                    end
                                end else begin
                                    band     <= (at_or_below ? band : band & ~bit_mask)
                                                | (bit_mask >> 1);
                                    bit_mask <= bit_mask >> 1;
                                end
                            end

                            // Keep the band nearer 4N. The last trial is odd, so
                            // only band 0 can be reached here as an end band.
                            STEP_NEIGHBOUR: begin
                                if (distance_first <= distance_now) begin
                                    band  <= first_band;
                                    state <= S_DONE;
                                end else if (band == 4'd0 && above) begin
                                    hsel <= HSEL_VL;
                                    step <= STEP_RECOUNT;
                                end else begin
                                    state <= S_DONE;
                                end
                            end

                            // an end band must reach 4N at VH or VL
                            default: begin
                                hsel <= HSEL_VM;
                                if (hsel == HSEL_VH ? !at_or_below || count == {1'b0, target}
                                                    : at_or_below)
                                    state <= S_DONE;
                                else
                                    state <= S_FAIL;
                            end

                        endcase
                    end
                end

                default: ;

            endcase
        end
    end

endmodule
