// tb_logic: the clocks around tl_top for the cocotb benches (tl/train.py drives the rest).
//
// clk320 (3.125 ns) and clk160 (6.25 ns) are made in one process with blocking assignments,
// so that every rising clk160 edge falls in the same simulation step as a rising clk320 edge,
// edge-aligned as tl_gray expects, with no delta-cycle order between them. Every other input
// of tl_top is a variable here, set by the cocotb test: rst_n starts high (the test lowers it
// and releases it), the bus idle, the checker off, cmp_out and cmp_dec low.

`timescale 1ns / 100fs
`default_nettype none

module tb_logic;

    localparam real STEP_NS = 1.5625;       // half a clk320 period

    reg clk320 = 1'b0;
    reg clk160 = 1'b0;
    reg rst_n = 1'b1;
    reg bus_sel = 1'b0;
    reg bus_we = 1'b0;
    reg [4:0] bus_addr = 5'd0;
    reg [15:0] bus_wdata = 16'd0;
    reg chk_en = 1'b0;
    reg [127:0] chk_word = 128'd0;
    reg cmp_out = 1'b0;
    reg cmp_dec = 1'b0;

    wire [15:0] bus_rdata;
    wire [4:0]  z;
    wire [5:0]  mc;
    wire [5:0]  lc;
    wire [3:0]  tc;
    wire        sleep;
    wire [2:0]  sel;
    wire        swap;
    wire        cmp_clk;
    wire [31:0] m;
    wire [31:0] l;

    integer k = 0;                          // half periods of clk320 since time 0

    initial begin
        forever begin
            #(STEP_NS);
            k = k + 1;
            clk320 = (k % 2) == 1;          // rises at odd k
            clk160 = (k % 4) == 1 || (k % 4) == 2;   // rises with clk320 at k = 1 mod 4
        end
    end

    tl_top u_dut (
        .clk160(clk160), .clk320(clk320), .rst_n(rst_n),
        .bus_sel(bus_sel), .bus_we(bus_we), .bus_addr(bus_addr), .bus_wdata(bus_wdata),
        .bus_rdata(bus_rdata), .chk_en(chk_en), .chk_word(chk_word),
        .z(z), .mc(mc), .lc(lc), .tc(tc), .sleep(sleep), .sel(sel), .swap(swap),
        .cmp_clk(cmp_clk), .cmp_out(cmp_out), .cmp_dec(cmp_dec), .m(m), .l(l)
    );

endmodule

`default_nettype wire
