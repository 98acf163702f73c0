// ----------------------------------------------------------------------
// gain_trim.sv  pump trim from counts at VM and VH
// ----------------------------------------------------------------------

module gain_trim #(
    parameter int DELTA_FLOOR = 8
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic        settled,
    input  logic        tick,
    input  logic [7:0]  count,
    input  logic [7:0]  gain_target,
    output logic [3:0]  trim,
    output logic [1:0]  hsel,
    output logic        restart,
    output logic [15:0] cal_m,
    output logic [15:0] cal_d,
    output logic        done,
    output logic        fail
);

    localparam logic [1:0] HSEL_VM = 2'b00;
    localparam logic [1:0] HSEL_VH = 2'b10;

    typedef enum logic [2:0] {
        S_START, S_WAIT_M, S_COUNT_M, S_WAIT_H, S_COUNT_H, S_DIVIDE, S_DONE, S_FAIL
    } state_t;

    state_t       state;
    logic [2:0]   windows;
    logic [10:0]  sum;
    logic [10:0]  sum_next;
    logic [10:0]  c_mid;
    logic signed [11:0] delta;
    logic         divide_start;
    logic         divide_done;
    logic [5:0]   quotient;
    logic         overflow;
    logic         code_legal;
    logic [5:0]   code_plus_8;

    assign sum_next = sum + 11'(count);
    assign restart  = ((state == S_WAIT_M) || (state == S_WAIT_H)) && settled;
    assign done     = (state == S_DONE) && settled;
    assign fail     = (state == S_FAIL);

    // Divider output q = floor(2 G c_M / Delta), so round(c*) = (q + 1) / 2 - 8.
    // Legal codes need 15 <= q <= 46, which is c* from -0.5 up to but not
    // including 15.5.
    assign code_legal  = !overflow && quotient >= 6'd15 && quotient <= 6'd46;
    assign code_plus_8 = (quotient + 6'd1) >> 1;

    divider #(
        .NUM_WIDTH (19),
        .DEN_WIDTH (16),
        .QUO_WIDTH (6)
    ) trim_divider (
        .clk         (clk),
        .rst_n       (rst_n),
        .start       (divide_start),
        .numerator   (19'(gain_target) * 19'(c_mid)),
        .denominator ({delta[10:0], 5'b00000}),
        .done        (divide_done),
        .quotient    (quotient),
        .overflow    (overflow)
    );

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= S_START;
            trim         <= 4'd8;
            hsel         <= HSEL_VM;
            windows      <= '0;
            sum          <= '0;
            c_mid        <= '0;
            delta        <= '0;
            cal_m        <= '0;
            cal_d        <= '0;
            divide_start <= 1'b0;
        end else if (!enable) begin
            state        <= S_START;
            hsel         <= HSEL_VM;
            divide_start <= 1'b0;
        end else begin
            divide_start <= 1'b0;
            case (state)

                S_START: begin
                    hsel  <= HSEL_VM;
                    state <= S_WAIT_M;
                end

                S_WAIT_M: begin
                    windows <= '0;
                    sum     <= '0;
                    if (settled)
                        state <= S_COUNT_M;
                end

                // eight windows at VM
                S_COUNT_M: begin
                    if (tick) begin
                        sum     <= sum_next;
                        windows <= windows + 1'b1;
                        if (windows == 3'd7) begin
                            c_mid <= sum_next;
                            cal_m <= 16'(sum_next);
                            hsel  <= HSEL_VH;
                            state <= S_WAIT_H;
                        end
                    end
                end

                S_WAIT_H: begin
                    windows <= '0;
                    sum     <= '0;
                    if (settled)
                        state <= S_COUNT_H;
                end

                // eight windows at VH, then back to VM
                S_COUNT_H: begin
                    if (tick) begin
                        sum     <= sum_next;
                        windows <= windows + 1'b1;
                        if (windows == 3'd7) begin
                            delta <= $signed({1'b0, sum_next}) - $signed({1'b0, c_mid});
                            cal_d <= 16'($signed({1'b0, sum_next}) - $signed({1'b0, c_mid}));
                            hsel  <= HSEL_VM;
                            state <= S_DIVIDE;
                            divide_start <= 1'b1;
                        end
                    end
                end

                // the hold settles back at VM while the divider runs
                S_DIVIDE: begin
                    if (delta < 12'(DELTA_FLOOR)) begin
                        state <= S_FAIL;
                    end else if (divide_done) begin
                        if (code_legal) begin
                            trim  <= 4'(code_plus_8 - 6'd8);
                            state <= S_DONE;
                        end else begin
                            state <= S_FAIL;
                        end
                    end
                end

                default: ;

            endcase
        end
    end

endmodule
