// ----------------------------------------------------------------------
// offset_servo.sv  comparator offset trim to a 50% sign density
// ----------------------------------------------------------------------

module offset_servo #(
    parameter int SERVO_BLOCK = 16,
    parameter int SERVO_BAND  = 5
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       freeze,
    input  logic       comp,
    output logic [5:0] ofs
);

    localparam int COUNT_BITS = $clog2(SERVO_BLOCK + 1);

    logic [COUNT_BITS-1:0] position;
    logic [COUNT_BITS-1:0] ones;
    logic [COUNT_BITS-1:0] ones_total;
    logic                  block_end;

    assign ones_total = ones + COUNT_BITS'(comp);
    assign block_end  = position == COUNT_BITS'(SERVO_BLOCK - 1);

    // OFS keeps its code outside PHASE_LOCK and LOCKED, so a return to lock
    // starts from the last balance. A frozen servo drops its block.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ofs      <= 6'd32;
            position <= '0;
            ones     <= '0;
        end else if (!enable || freeze) begin
            position <= '0;
            ones     <= '0;
        end else if (block_end) begin
            position <= '0;
            ones     <= '0;
            if (ones_total >= COUNT_BITS'(SERVO_BLOCK - SERVO_BAND) && ofs != 6'd63)
                ofs <= ofs + 1'b1;
            else if (ones_total <= COUNT_BITS'(SERVO_BAND) && ofs != 6'd0)
                ofs <= ofs - 1'b1;
        end else begin
            position <= position + 1'b1;
            ones     <= ones_total;
        end
    end

endmodule
