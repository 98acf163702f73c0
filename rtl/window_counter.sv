// ----------------------------------------------------------------------
// window_counter.sv  prescaled count over 32 reference cycles
// ----------------------------------------------------------------------

module window_counter (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [7:0] gray_sync,
    input  logic       restart,
    output logic       window,
    output logic [7:0] count
);

    logic [7:0] position;
    logic [7:0] base;
    logic [4:0] phase;

    // Gray to binary
    always_comb
        for (int i = 0; i < 8; i++)
            position[i] = ^(gray_sync >> i);

    // Windows follow each other with no gap, so no PRE edge is lost between
    // them. A restart opens a new window and discards the one in progress.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase  <= '0;
            base   <= '0;
            count  <= '0;
            window <= 1'b0;
        end else if (restart) begin
            phase  <= '0;
            base   <= position;
            window <= 1'b0;
        end else begin
            phase  <= phase + 1'b1;
            window <= (phase == 5'd31);
            if (phase == 5'd31) begin
                count <= position - base;
                base  <= position;
            end
        end
    end

endmodule
