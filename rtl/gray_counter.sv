// ----------------------------------------------------------------------
// gray_counter.sv  free-running Gray counter on PRE
// ----------------------------------------------------------------------

module gray_counter #(
    parameter int WIDTH = 8
) (
    input  logic             clk,
    input  logic             rst_n,
    output logic [WIDTH-1:0] gray
);

    localparam int LOW  = WIDTH / 2;
    localparam int HIGH = WIDTH - LOW;
    localparam logic [LOW-1:0] BEFORE_WRAP = {{(LOW - 1){1'b1}}, 1'b0};

    logic [LOW-1:0]   low;
    logic [HIGH-1:0]  high;
    logic             carry;
    logic [WIDTH-1:0] binary;

    assign binary = {high, low};

    // The carry into the upper half is registered a count ahead, and the
    // Gray code is taken from the registered count, so that no path
    // ripples through every bit at 2 GHz. The code trails the count by
    // one PRE cycle, which no window difference sees.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            low   <= '0;
            high  <= '0;
            carry <= 1'b0;
            gray  <= '0;
        end else begin
            low   <= low + 1'b1;
            carry <= (low == BEFORE_WRAP);
            high  <= high + HIGH'(carry);
            gray  <= binary ^ (binary >> 1);
        end
    end

endmodule
