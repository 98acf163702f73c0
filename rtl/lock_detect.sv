// ----------------------------------------------------------------------
// lock_detect.sv  LOCKED on steady e and a working detector
// ----------------------------------------------------------------------

module lock_detect #(
    parameter int LOCK_WINDOWS = 32,
    parameter int LOSS_LIMIT   = 3
) (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              enable,
    input  logic              tick,
    input  logic signed [7:0] e,
    input  logic              checked,
    output logic              locked,
    output logic              lost
);

    logic signed [7:0] e_latched;
    logic signed [7:0] e_lock;
    logic signed [7:0] e_handover;
    logic signed [7:0] e_last;
    localparam int STEADY_BITS = $clog2(LOCK_WINDOWS + 1);

    logic [STEADY_BITS-1:0] steady;
    logic              started;
    logic              settling;
    logic              e_ready;
    logic [8:0]        from_latched;
    logic [8:0]        from_lock;
    logic [8:0]        from_handover;

    function automatic logic [8:0] distance(logic signed [7:0] a, logic signed [7:0] b);
        logic signed [8:0] difference;
        difference = $signed({a[7], a}) - $signed({b[7], b});
        return difference[8] ? 9'(-difference) : 9'(difference);
    endfunction

    assign from_latched  = distance(e, e_latched);
    assign from_lock     = distance(e, e_lock);
    assign from_handover = distance(e, e_handover);

    // Before LOCKED, e_lock takes e whenever e holds for a whole window within
    // one count of its value at hand-over, because that value can be one
    // count off. The bound keeps a dead detector's slow drift from carrying
    // e_lock along with it. At LOCKED, e_lock becomes the value latched at the
    // start of the confirming stretch.
    assign settling = e == e_last && from_handover <= 9'd1;

    // e may finish its stretch before the detector check passes. The count
    // then stops at LOCK_WINDOWS and LOCKED waits for the check, while a
    // move of e still restarts the stretch.
    assign e_ready = steady == STEADY_BITS'(LOCK_WINDOWS);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            e_latched  <= '0;
            e_lock     <= '0;
            e_handover <= '0;
            e_last     <= '0;
            steady     <= '0;
            started    <= 1'b0;
            locked     <= 1'b0;
            lost       <= 1'b0;
        end else if (!enable) begin
            started <= 1'b0;
            locked  <= 1'b0;
            lost    <= 1'b0;
        end else if (!started) begin
            e_latched  <= e;
            e_lock     <= e;
            e_handover <= e;
            e_last     <= e;
            steady     <= '0;
            started    <= 1'b1;
        end else if (tick && !lost) begin
            e_last <= e;
            if (from_lock >= 9'(LOSS_LIMIT)) begin
                lost <= 1'b1;
            end else if (!locked) begin
                if (settling)
                    e_lock <= e;
                if (from_latched > 9'd1) begin
                    e_latched <= e;
                    steady    <= '0;
                end else if (steady >= STEADY_BITS'(LOCK_WINDOWS - 1) && checked) begin
                    locked <= 1'b1;
                    e_lock <= e_latched;
                end else if (!e_ready) begin
                    steady <= steady + 1'b1;
                end
            end
        end else if (!locked && !lost && e_ready && checked) begin
            locked <= 1'b1;
            e_lock <= e_latched;
        end
    end

endmodule
