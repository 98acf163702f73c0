// ----------------------------------------------------------------------
// regs.sv  register bank with range checks
// ----------------------------------------------------------------------

module regs #(
    parameter int GAIN_TARGET_RESET = 50
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [3:0]  bus_addr,
    input  logic [15:0] bus_wdata,
    input  logic        bus_write,
    output logic [15:0] bus_rdata,
    input  logic [3:0]  state,
    input  logic        locked,
    input  logic [2:0]  reason,
    input  logic [3:0]  band_now,
    input  logic [3:0]  trim_now,
    input  logic [7:0]  count,
    input  logic [7:0]  e,
    input  logic [15:0] cal_m,
    input  logic [15:0] cal_d,
    input  logic [7:0]  ofs,
    output logic        start,
    output logic        stop,
    output logic        retune,
    output logic        band_override,
    output logic        trim_override,
    output logic [3:0]  band_value,
    output logic [3:0]  trim_value,
    output logic [4:0]  ndiv,
    output logic [7:0]  gain_target
);

    localparam logic [3:0] ADDR_CTRL        = 4'h0;
    localparam logic [3:0] ADDR_NDIV        = 4'h1;
    localparam logic [3:0] ADDR_BAND        = 4'h2;
    localparam logic [3:0] ADDR_TRIM        = 4'h3;
    localparam logic [3:0] ADDR_GAIN_TARGET = 4'h4;
    localparam logic [3:0] ADDR_STATUS      = 4'h5;
    localparam logic [3:0] ADDR_COUNT       = 4'h6;
    localparam logic [3:0] ADDR_CAL_M       = 4'h7;
    localparam logic [3:0] ADDR_CAL_D       = 4'h8;
    localparam logic [3:0] ADDR_OFS         = 4'h9;

    localparam logic [3:0] STATE_FAIL = 4'd7;

    logic error;
    logic ndiv_legal;
    logic gain_legal;
    logic write_ctrl;

    // whole word checked, so stray upper bits are refused as well
    assign ndiv_legal = bus_wdata >= 16'd20 && bus_wdata <= 16'd28;
    assign gain_legal = bus_wdata >= 16'd32 && bus_wdata <= 16'd192;
    assign write_ctrl = bus_write && bus_addr == ADDR_CTRL;

    // START is judged against ERR as it stood before the write
    assign start = write_ctrl && bus_wdata[0] && !bus_wdata[1] && !error;
    assign stop  = write_ctrl && bus_wdata[1];

    // A legal NDIV is taken even while ERR is set, so the sequencer must act
    // on it as well. Otherwise the loop would run on with the old band.
    assign retune = bus_write && bus_addr == ADDR_NDIV && ndiv_legal;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            error         <= 1'b0;
            band_override <= 1'b0;
            trim_override <= 1'b0;
            band_value    <= 4'd8;
            trim_value    <= 4'd8;
            ndiv          <= 5'd24;
            gain_target   <= 8'(GAIN_TARGET_RESET);
        end else if (bus_write) begin
            case (bus_addr)
                ADDR_CTRL: begin
                    band_override <= bus_wdata[2];
                    trim_override <= bus_wdata[3];
                    if (bus_wdata[4])
                        error <= 1'b0;
                end
                ADDR_NDIV: begin
                    if (ndiv_legal)
                        ndiv <= bus_wdata[4:0];
                    else
                        error <= 1'b1;
                end
                ADDR_BAND:
                    band_value <= bus_wdata[3:0];
                ADDR_TRIM:
                    trim_value <= bus_wdata[3:0];
                ADDR_GAIN_TARGET: begin
                    if (gain_legal)
                        gain_target <= bus_wdata[7:0];
                    else
                        error <= 1'b1;
                end
                default: ;
            endcase
        end
    end

    // read mux
    always_comb begin
        case (bus_addr)
            ADDR_CTRL:        bus_rdata = {12'd0, trim_override, band_override, 2'b00};
            ADDR_NDIV:        bus_rdata = {11'd0, ndiv};
            ADDR_BAND:        bus_rdata = {12'd0, band_now};
            ADDR_TRIM:        bus_rdata = {12'd0, trim_now};
            ADDR_GAIN_TARGET: bus_rdata = {8'd0, gain_target};
            ADDR_STATUS:      bus_rdata = {6'd0, reason, error, state == STATE_FAIL,
                                           locked, state};
            ADDR_COUNT:       bus_rdata = {e, count};
            ADDR_CAL_M:       bus_rdata = cal_m;
            ADDR_CAL_D:       bus_rdata = cal_d;
            ADDR_OFS:         bus_rdata = {8'd0, ofs};
            default:          bus_rdata = 16'd0;
        endcase
    end

endmodule
