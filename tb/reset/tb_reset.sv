// tb_reset: reset test of tl_top in Icarus. After reset every output of tl_top must be known
// (no X or Z bit) from CHECK_FROM_NS to the end of the run, CHECK_CYCLES clk160 cycles after
// the release; the bench prints how many output ports had an unknown bit at any check, and
// which.
//
// Reset: rst_n starts high, falls at 0.5 ns (a real edge for the asynchronous resets) and is
// released at 10.3 ns, between clock edges (docs/failures.md, first note).
// Inputs: the bus idle (bus_sel 0, address and data 0), the checker off (chk_en 0, chk_word 0),
// cmp_out 0. With cmp_out held low the termination search ends at 31 in both swaps and the
// sequencer stops in its safe state with reach_z: the run covers idle, bias, zcal and safe.
// Checks: at every falling clk320 edge (half a cycle from any change) from CHECK_FROM_NS.
//
// Plusargs: +cycles=N (default 2000) clk160 cycles after the release.
// Output: one line per port with an unknown bit (first time and value), then
//   reset_cycles = N
//   reset_unknown = N

`timescale 1ns / 100fs
`default_nettype none

module tb_reset;

    localparam real STEP_NS = 1.5625;       // half a clk320 period
    localparam real CHECK_FROM_NS = 1.0;    // from just after rst_n falls
    localparam integer N_PORTS = 11;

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

    tl_top u_dut (
        .clk160(clk160), .clk320(clk320), .rst_n(rst_n),
        .bus_sel(bus_sel), .bus_we(bus_we), .bus_addr(bus_addr), .bus_wdata(bus_wdata),
        .bus_rdata(bus_rdata), .chk_en(chk_en), .chk_word(chk_word),
        .z(z), .mc(mc), .lc(lc), .tc(tc), .sleep(sleep), .sel(sel), .swap(swap),
        .cmp_clk(cmp_clk), .cmp_out(cmp_out), .m(m), .l(l)
    );

    integer k = 0;                          // half periods of clk320 since time 0
    integer cycles = 2000;
    integer n_cycles = 0;                   // clk160 rising edges since the release
    reg [N_PORTS-1:0] bad = {N_PORTS{1'b0}};
    integer i;
    integer n_bad;

    initial begin
        forever begin
            #(STEP_NS);
            k = k + 1;
            clk320 = (k % 2) == 1;
            clk160 = (k % 4) == 1 || (k % 4) == 2;
        end
    end

    initial begin
        if ($value$plusargs("cycles=%d", cycles)) ;
        #0.5  rst_n = 1'b0;
        #9.8  rst_n = 1'b1;
    end

    always @(posedge clk160) if (rst_n) n_cycles = n_cycles + 1;

    // one port: report the first unknown sample
    task automatic look(input integer idx, input string name, input logic [127:0] value,
                        input integer width);
        logic [127:0] mask;
        begin
            mask = (width == 128) ? {128{1'b1}} : ((128'd1 << width) - 128'd1);
            if (!bad[idx] && ^(value & mask) === 1'bx) begin
                bad[idx] = 1'b1;
                $display("unknown output %s at %0.3f ns: %h", name, $realtime, value & mask);
            end
        end
    endtask

    always @(negedge clk320) begin
        if ($realtime >= CHECK_FROM_NS) begin
            look(0, "bus_rdata", {112'd0, bus_rdata}, 16);
            look(1, "z", {123'd0, z}, 5);
            look(2, "mc", {122'd0, mc}, 6);
            look(3, "lc", {122'd0, lc}, 6);
            look(4, "tc", {124'd0, tc}, 4);
            look(5, "sleep", {127'd0, sleep}, 1);
            look(6, "sel", {125'd0, sel}, 3);
            look(7, "swap", {127'd0, swap}, 1);
            look(8, "cmp_clk", {127'd0, cmp_clk}, 1);
            look(9, "m", {96'd0, m}, 32);
            look(10, "l", {96'd0, l}, 32);
        end
        if (n_cycles >= cycles) begin
            n_bad = 0;
            for (i = 0; i < N_PORTS; i = i + 1)
                n_bad = n_bad + bad[i];
            $display("reset_cycles = %0d", n_cycles);
            $display("reset_unknown = %0d", n_bad);
            $finish;
        end
    end

endmodule

`default_nettype wire
