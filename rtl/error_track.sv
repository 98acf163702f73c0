// ----------------------------------------------------------------------
// error_track.sv  window error d and accumulated error e
// ----------------------------------------------------------------------

module error_track (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              window,
    input  logic              restart,
    input  logic [7:0]        count,
    input  logic [6:0]        target,
    input  logic              clear,
    output logic              tick,
    output logic signed [8:0] d,
    output logic signed [7:0] e
);

    logic signed [8:0] d_now;
    logic signed [9:0] e_sum;
    logic signed [7:0] e_next;

    assign d_now = $signed({1'b0, count}) - $signed({2'b00, target});
    assign e_sum = $signed({{2{e[7]}}, e}) + $signed({d_now[8], d_now});

    // saturate e to 8 bits
    assign e_next = (e_sum > 10'sd127)  ? 8'sd127
                  : (e_sum < -10'sd128) ? -8'sd128
                  : e_sum[7:0];

    // Tick follows window by one cycle, with d and e updated. A window that
    // ends as a restart is issued belongs to the old setting, so it gives no
    // tick.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            tick <= 1'b0;
            d    <= '0;
            e    <= '0;
        end else begin
            tick <= window && !restart;
            if (window)
                d <= d_now;
            if (clear)
                e <= '0;
            else if (window)
                e <= e_next;
        end
    end

endmodule
