// ----------------------------------------------------------------------
// reset_tb.sv  unknown output bits during and after reset
// ----------------------------------------------------------------------

`timescale 1ns / 1ps

module reset_tb;

    localparam int OUTPUT_BITS = 47;

    logic        clk = 1'b0;
    logic        pre = 1'b0;
    logic        comp = 1'b0;
    logic        rst_n = 1'b0;
    logic [3:0]  bus_addr = 4'd0;
    logic [15:0] bus_wdata = 16'd0;
    logic        bus_write = 1'b0;
    logic [15:0] bus_rdata;
    logic        en;
    logic [3:0]  band;
    logic [3:0]  trim;
    logic        hold;
    logic [1:0]  hsel;
    logic        fup;
    logic        fdn;
    logic        ssen;
    logic        locked;
    logic [7:0]  ofs;
    logic        cen;
    logic        nup;
    logic        ndn;

    logic [OUTPUT_BITS-1:0] outputs;
    logic [OUTPUT_BITS-1:0] unknown = '0;
    int samples = 0;

    luazi_ctrl dut (.*);

    always #2 clk = !clk;
    always #0.667 pre = !pre;
    always #6 comp = !comp;

    assign outputs = {bus_rdata, en, band, trim, hold, hsel, fup, fdn, ssen, locked, ofs, cen, nup, ndn};

    // every bit that is ever X or Z at a sample is counted once
    task automatic sample(input int cycles);
        repeat (cycles) begin
            @(negedge clk);
            bus_addr = bus_addr + 4'd1;
            #0.1;
            for (int i = 0; i < OUTPUT_BITS; i++)
                if ($isunknown(outputs[i]))
                    unknown[i] = 1'b1;
            samples++;
        end
    endtask

    task automatic write(input logic [3:0] address, input logic [15:0] value);
        @(negedge clk);
        bus_addr  = address;
        bus_wdata = value;
        bus_write = 1'b1;
        @(negedge clk);
        bus_write = 1'b0;
    endtask

    initial begin
        // in reset, after release, then after START
        #0.5;
        sample(20);
        @(negedge clk);
        rst_n = 1'b1;
        sample(200);
        write(4'h0, 16'h0001);
        sample(400);
        $display("samples = %0d", samples);
        $display("checked_bits = %0d", OUTPUT_BITS);
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
