// ----------------------------------------------------------------------
// divider.sv  sequential restoring divider, saturating quotient
// ----------------------------------------------------------------------

module divider #(
    parameter int NUM_WIDTH = 20,
    parameter int DEN_WIDTH = 16,
    parameter int QUO_WIDTH = 6
) (
    input  logic                 clk,
    input  logic                 rst_n,
    input  logic                 start,
    input  logic [NUM_WIDTH-1:0] numerator,
    input  logic [DEN_WIDTH-1:0] denominator,
    output logic                 done,
    output logic [QUO_WIDTH-1:0] quotient,
    output logic                 overflow
);

    localparam int REM_WIDTH = (NUM_WIDTH > DEN_WIDTH + QUO_WIDTH) ? NUM_WIDTH + 1
                                                                   : DEN_WIDTH + QUO_WIDTH + 1;
    localparam int STEP_WIDTH = $clog2(QUO_WIDTH + 1);

    logic [REM_WIDTH-1:0]  remainder;
    logic [REM_WIDTH-1:0]  shifted;
    logic [STEP_WIDTH-1:0] step;
    logic                  busy;

    assign shifted = REM_WIDTH'(denominator) << step;

    // The first step tests the quotient's full range, so a quotient that
    // does not fit is flagged as overflow and saturated.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            remainder <= '0;
            step      <= '0;
            quotient  <= '0;
            overflow  <= 1'b0;
            busy      <= 1'b0;
            done      <= 1'b0;
        end else begin
            done <= 1'b0;
            if (start) begin
                remainder <= REM_WIDTH'(numerator);
                step      <= STEP_WIDTH'(QUO_WIDTH);
                quotient  <= '0;
                overflow  <= (denominator == '0);
                busy      <= 1'b1;
            end else if (busy) begin
                if (step == STEP_WIDTH'(QUO_WIDTH)) begin
                    if (remainder >= shifted || overflow) begin
                        overflow <= 1'b1;
                        quotient <= '1;
                        busy     <= 1'b0;
                        done     <= 1'b1;
                    end
                end else if (remainder >= shifted) begin
                    remainder      <= remainder - shifted;
                    quotient       <= quotient | (QUO_WIDTH'(1) << step);
                end
                if (step == '0) begin
                    busy <= 1'b0;
                    done <= 1'b1;
                end else begin
                    step <= step - 1'b1;
                end
            end
        end
    end

endmodule
