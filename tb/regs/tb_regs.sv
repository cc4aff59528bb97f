// tb_regs: Icarus bench of tl_regs alone, for tests/test_rtl_regs.py. It reads every address
// after reset, after writing all ones and after writing all zeros, and exercises the sticky
// flags and the one-cycle pulses, and the SEED register's refusal of zero; it prints one line
// per read for the test to compare with the register map in tl_regs's header:
//   reset ADDR VALUE | ones ADDR VALUE | zeros ADDR VALUE | flags STEP VALUE | pulse NAME N
//   | seed ADDR VALUE (reads of FLAGS and SEED in the order of the steps below)
//   | seed_port VALUE (tl_regs' seed output) | ctrl ADDR VALUE (CTRL after action writes)
//   | chk ADDR VALUE (CHK_LO, CHK_HI reads around a change of the count)
//   | clamp ADDR WRITTEN VALUE (the waits' floors and wait_halve's ceiling: each write to
//     WAIT_CODE, WAIT_SENSE, WAIT_LEVEL, WAIT_BIAS, WAIT_WAKE of the list below, then its read)
// (ADDR and VALUE in hex). Status inputs are fixed: state 5, trained 1, chk_seeded 1,
// chk_lock 1, chk_dead 0, z 0x15, mc 0x2A, lc 0x15, tc 9; chk_errors 0x12345678 until the
// chk step changes it.

`timescale 1ns / 1ps
`default_nettype none

module tb_regs;

    reg clk = 1'b0;
    reg rst_n = 1'b1;
    reg bus_sel = 1'b0;
    reg bus_we = 1'b0;
    reg [4:0] bus_addr = 5'd0;
    reg [15:0] bus_wdata = 16'd0;
    reg [12:0] flag_set = 13'd0;
    reg [31:0] chk_errors = 32'h1234_5678;
    wire [15:0] bus_rdata;
    wire run, sleep_req, zcal_en, ltrim_en, restart, chk_clr, ovr_z, ovr_mc, ovr_lc;
    wire [3:0] tap_code;
    wire [4:0] ovr_z_val;
    wire [5:0] ovr_mc_val, ovr_lc_val;
    wire [7:0] wait_code, wait_z, wait_sel, wait_swap, wait_level, wait_halve;
    wire [15:0] wait_bias, wait_wake, to_bias, to_zcal, to_ltrim, to_tap, to_wake;
    wire [12:0] seed;
    wire [7:0] tol_z, tol_mc, tol_lc;

    tl_regs u_regs (
        .clk(clk), .rst_n(rst_n), .bus_sel(bus_sel), .bus_we(bus_we), .bus_addr(bus_addr),
        .bus_wdata(bus_wdata), .bus_rdata(bus_rdata),
        .state(4'd5), .trained(1'b1), .flag_set(flag_set),
        .z(5'h15), .mc(6'h2A), .lc(6'h15), .tc(4'd9),
        .chk_seeded(1'b1), .chk_lock(1'b1), .chk_dead(1'b0), .chk_errors(chk_errors),
        .run(run), .sleep_req(sleep_req), .zcal_en(zcal_en), .ltrim_en(ltrim_en),
        .restart(restart), .chk_clr(chk_clr), .tap_code(tap_code),
        .ovr_z(ovr_z), .ovr_mc(ovr_mc), .ovr_lc(ovr_lc),
        .ovr_z_val(ovr_z_val), .ovr_mc_val(ovr_mc_val), .ovr_lc_val(ovr_lc_val),
        .wait_code(wait_code), .wait_z(wait_z), .wait_sel(wait_sel), .wait_swap(wait_swap),
        .wait_level(wait_level), .wait_halve(wait_halve), .wait_bias(wait_bias), .wait_wake(wait_wake),
        .to_bias(to_bias), .to_zcal(to_zcal), .to_ltrim(to_ltrim), .to_tap(to_tap),
        .to_wake(to_wake), .seed(seed), .tol_z(tol_z), .tol_mc(tol_mc), .tol_lc(tol_lc)
    );

    always #3.125 clk = ~clk;

    integer restarts = 0;
    integer clears = 0;
    always @(posedge clk) begin
        if (restart) restarts = restarts + 1;
        if (chk_clr) clears = clears + 1;
    end

    task automatic access(input we, input [4:0] addr, input [15:0] data);
        begin
            @(negedge clk);
            bus_sel = 1'b1; bus_we = we; bus_addr = addr; bus_wdata = data;
            @(negedge clk);
            bus_sel = 1'b0; bus_we = 1'b0;
        end
    endtask

    task automatic read_print(input string tag, input [4:0] addr);
        begin
            access(1'b0, addr, 16'd0);
            $display("%s %02h %04h", tag, addr, bus_rdata);
        end
    endtask

    // the waits' clamp: each field below, at and above its floor (wait_halve below and above
    // its ceiling), in both orders of the two fields of one word
    localparam integer N_CLAMP = 16;
    reg [20:0] clamp_list [0:N_CLAMP-1];    // {addr, written}
    initial begin
        clamp_list[0]  = {5'h0B, 16'h0101};  // code 1, z 1: both below (28, 29)
        clamp_list[1]  = {5'h0B, 16'hFF01};  // z above, code below
        clamp_list[2]  = {5'h0B, 16'h01FF};  // code above, z below
        clamp_list[3]  = {5'h0B, 16'h1E1D};  // code 29, z 30: one above each floor
        clamp_list[4]  = {5'h0B, 16'h1C1B};  // code 27, z 28: one below each floor
        clamp_list[5]  = {5'h15, 16'h0101};  // sel 1, swap 1: both below (46, 46)
        clamp_list[6]  = {5'h15, 16'hFF01};
        clamp_list[7]  = {5'h15, 16'h01FF};
        clamp_list[8]  = {5'h15, 16'h2D2F};  // sel 47 above, swap 45 below
        clamp_list[9]  = {5'h16, 16'h0001};  // level 1 below (46), halve 0 below its ceiling 4
        clamp_list[10] = {5'h16, 16'hFF01};  // halve 255 above its ceiling, level below
        clamp_list[11] = {5'h16, 16'h01FF};  // level above, halve 1 below the ceiling
        clamp_list[12] = {5'h16, 16'h052F};  // level 47 above, halve 5 one above the ceiling
        clamp_list[13] = {5'h0C, 16'h0001};  // wait_bias 1 below (64)
        clamp_list[14] = {5'h0C, 16'h0041};  // 65, one above
        clamp_list[15] = {5'h0D, 16'h001B};  // wait_wake 27, one below (28)
    end

    integer a;
    initial begin
        #1 rst_n = 1'b0;
        #10 rst_n = 1'b1;
        $display("seed_port %04h", {3'd0, seed});   // from reset: 1fff
        for (a = 0; a < 32; a = a + 1) read_print("reset", a[4:0]);
        for (a = 0; a < 32; a = a + 1) begin
            access(1'b1, a[4:0], 16'hFFFF);
            read_print("ones", a[4:0]);
        end
        for (a = 0; a < 32; a = a + 1) begin
            access(1'b1, a[4:0], 16'h0000);
            read_print("zeros", a[4:0]);
        end
        // SEED: the zeros pass above wrote 0 to it (refused: it kept the ones pass's 1fff)
        read_print("seed", 5'h02);                  // FLAGS 0100, seed_zero
        access(1'b1, 5'h02, 16'h0100);
        read_print("seed", 5'h02);                  // FLAGS 0000, cleared
        access(1'b1, 5'h17, 16'h0ABC);
        read_print("seed", 5'h17);                  // SEED 0abc
        read_print("seed", 5'h02);                  // FLAGS 0000, no refusal
        access(1'b1, 5'h17, 16'hE000);              // bits 12:0 zero, 15:13 set
        read_print("seed", 5'h17);                  // SEED 0abc, kept
        read_print("seed", 5'h02);                  // FLAGS 0100
        access(1'b1, 5'h17, 16'h0001);
        read_print("seed", 5'h17);                  // SEED 0001, the least accepted
        $display("seed_port %04h", {3'd0, seed});   // 0001
        access(1'b1, 5'h02, 16'h1FFF);              // every flag cleared for the steps below
        // sticky flags: set by pulses, cleared by ones written, setting wins over clearing;
        // bit 8 of flag_set is not tl_seq's (seed_zero is this block's own): ignored
        @(negedge clk) flag_set = 13'h1381;
        @(negedge clk) flag_set = 13'h0000;
        read_print("flags", 5'h02);                 // 1281
        access(1'b1, 5'h02, 16'h0001);
        read_print("flags", 5'h02);                 // 1280
        @(negedge clk);
        flag_set = 13'h0002; bus_sel = 1'b1; bus_we = 1'b1; bus_addr = 5'h02; bus_wdata = 16'h0002;
        @(negedge clk);
        flag_set = 13'h0000; bus_sel = 1'b0; bus_we = 1'b0;
        read_print("flags", 5'h02);                 // 1282
        // a pulse seen by a read on the cycle it arrives
        @(negedge clk);
        flag_set = 13'h0010; bus_sel = 1'b1; bus_we = 1'b0; bus_addr = 5'h02;
        @(negedge clk);
        flag_set = 13'h0000; bus_sel = 1'b0;
        $display("flags %02h %04h", 5'h1F, bus_rdata);   // 1292
        // CTRL: an action write (bit 4 or 5 set) keeps the four fields
        access(1'b1, 5'h00, 16'h000F);
        read_print("ctrl", 5'h00);                  // 000f
        access(1'b1, 5'h00, 16'h0010);
        read_print("ctrl", 5'h00);                  // 000f: restart alone
        access(1'b1, 5'h00, 16'h0023);
        read_print("ctrl", 5'h00);                  // 000f: chk_clr, the fields not written
        access(1'b1, 5'h00, 16'h0000);
        read_print("ctrl", 5'h00);                  // 0000
        // CHK_HI: the upper half at the last CHK_LO read
        read_print("chk", 5'h13);                   // 5678
        chk_errors = 32'hABCD_0001;
        read_print("chk", 5'h14);                   // 1234: the snapshot, not abcd
        read_print("chk", 5'h13);                   // 0001
        read_print("chk", 5'h14);                   // abcd
        chk_errors = 32'h1234_5678;
        // the waits' clamp (the list above): write, then read back
        for (a = 0; a < N_CLAMP; a = a + 1) begin
            access(1'b1, clamp_list[a][20:16], clamp_list[a][15:0]);
            access(1'b0, clamp_list[a][20:16], 16'd0);
            $display("clamp %02h %04h %04h", clamp_list[a][20:16], clamp_list[a][15:0], bus_rdata);
        end
        // one-cycle pulses: one write of 0x30 to CTRL gives one restart and one chk_clr
        restarts = 0; clears = 0;
        access(1'b1, 5'h00, 16'h0030);
        repeat (3) @(negedge clk);
        $display("pulse restart %0d", restarts);
        $display("pulse chk_clr %0d", clears);
        $finish;
    end

endmodule

`default_nettype wire
