// tl_top: the logic of the trimlevel slice. PRBS13 words (tl_prbs) or a static level for the
// level trim, Gray-mapped and split into the plane streams (tl_gray); the register block
// (tl_regs); the termination and level-trim loops (tl_zcal, tl_ltrim) on one comparator
// (tl_cmpctl); the bring-up sequencer (tl_seq).
//
// Ports
//   clk160           in   160 MHz word and logic clock, rising edge; clk320 divided by two,
//                         edge-aligned with it (as tl_gray expects)
//   clk320           in   320 MHz plane clock, rising edge
//   rst_n            in   reset, active low, asynchronous assertion; released inside through
//                         two flops on each clock (release takes effect 2 to 3 cycles later)
//   bus_sel          in   register bus (tl_regs): access on this clk160 edge
//   bus_we           in   1 write, 0 read
//   bus_addr[4:0]    in   register address
//   bus_wdata[15:0]  in   write data
//   bus_rdata[15:0]  out  read data, registered, valid from the edge after the read
//   chk_en           in   PRBS checker: take chk_word on this clk160 edge
//   chk_word[127:0]  in   PRBS checker input word (from a receiver or a loop-back), bit 0 first
//   z[4:0]           out  termination code, to tx_drv's trim and tx_zrep (CMOS)
//   mc[5:0]          out  MSB DAC code, to tx_idac (CMOS); 0 .. LEVEL_CODE_MAX
//   lc[5:0]          out  LSB DAC code, to tx_idac (CMOS); 0 .. LEVEL_CODE_MAX
//   tc[3:0]          out  tap DAC code, to tx_idac c0..c3 (CMOS); 0 from reset to the tap step
//   sleep            out  tails and bias off (tx_bias sleep); high in reset and until the bias
//                         step; it rises 2 clk160 cycles after the sequencer's state asks for
//                         it and falls on the edge where the state stops asking (Sleep and the
//                         words, below)
//   sel[2:0]         out  tx_sense select (0 idle, 1 replica, 2 + L the pads' differential
//                         pad_p - pad_n against level L's target (t_L - t_(3-L)) / 3)
//   swap             out  tx_sense swap of in_p and in_n
//   cmp_clk          out  tx_cmp clock: clk160 divided, high for 2 cycles per comparison
//                         (longer while tl_cmpctl waits for cmp_dec), low when no comparison
//                         is made
//   cmp_out          in   tx_cmp out_p (1: in_p above in_n plus offset), held until the next
//                         comparison and decided within 12.5 ns of cmp_clk rising
//   cmp_dec          in   tx_cmp dec: high once its latch has decided (its two latch outputs
//                         differ), low while cmp_clk is low; tl_cmpctl waits for it, and a
//                         step that waits too long times out with FLAGS no_dec (tl_seq)
//   m[31:0]          out  MSB plane streams to tx_sel8 (clk320), tl_gray
//   l[31:0]          out  LSB plane streams to tx_sel8 (clk320), tl_gray
//
// Data path: in the data state the words are PRBS13 from the state in tl_regs' SEED register
// (reset value 13'h1FFF). The generator runs only in the data state; it takes SEED in every
// state of a training (idle, bias, zcal, ltrim, tap) and in safe, so each cold entry into the
// data state starts again from it, and it holds its state in sleep and wake, so that after a
// warm wake the stream continues with the word after the last one sent: the generator's word
// is one ahead of the word register, the word it made on the last data cycle before sleep is
// the first one sent after the wake, and no word is lost or repeated. On a cold entry the
// first data cycle's word is 0 (the generator's first word is made on that cycle), then word 0
// of the seed follows; during the level trim
// every symbol is the static level L of tl_ltrim (Gray pair 01 for L = 1, 00 for L = 0);
// otherwise every symbol is level 0 (data path idle). The word is registered on clk160 and taken by tl_gray on the next two
// clk320 edges (cycle index from a clk160 toggle seen on both clocks).
//
// Sleep and the words: tl_seq decodes sleep from its state (sleep_state: idle, sleep, safe
// with CTRL.sleep). The word made on the last data cycle is taken by the word register on the
// edge where the state enters sleep, and tl_gray sends its two halves on the planes from half
// a cycle to 1.5 cycles after that edge. The sleep pin rises 2 cycles (12.5 ns) after that
// edge: one clk320 cycle (3.125 ns, 32 UI) after the last half of the last data word has left
// the planes, the time that the selectors (tx_sel8, one plane cycle) and the muxes (about 8 UI,
// trimlevel: architecture, Timing) take to carry it on to the output stage. Before this the pin
// was sleep_state itself and rose 1.5 cycles before that half had left the planes: half of one
// word and all of the next left the planes with sleep already high. The pin falls on the edge
// where sleep_state falls, as before (no data word is in flight then): at a warm wake the first
// data word reaches the planes wait_wake + 2.5 cycles after the pin falls (wait_wake + 1 cycles
// in the wake step, the word register and tl_gray), unchanged, so the wake bench (which drives
// the pin from its own source and counts from its fall) and tx_drv's wake timing see no change.
// In the safe state the pin follows CTRL.sleep likewise: it rises 2 cycles after the write
// takes effect, and falls with it. The logic bench's case wake_planes reads the planes and the
// pin across a sleep and a warm wake. The two flops and the gate met the flow's timing (signoff
// sim signoff/trimlevel.toml flow --corner tt, commit a827b9c: setup slack 0.3239 ns, hold
// 0.0706 ns, 0 violations, 5 % derate).
//
// Codes: z, mc, lc come from their loops unless overridden (tl_regs OVR); tc is the TC
// register's value from the tap step on. Sleep keeps every code. mc and lc never exceed
// LEVEL_CODE_MAX (the conducting output devices' VCE headroom, tl_ltrim's header; 63, the
// DAC's full scale): the trim searches only up to it, and an OVR_MC or OVR_LC value above it is
// driven as LEVEL_CODE_MAX (the register keeps the value written; MC and LC read the code
// driven). At 63 no 6-bit value lies above it; the clamp stays for a lower ceiling, which
// tests/test_rtl_ovr.py gives as a parameter.

`timescale 1ns / 1ps
`default_nettype none

module tl_top #(
    parameter [5:0] LEVEL_CODE_MAX = 6'd63   // ceiling of mc and lc at the pins (tl_ltrim's header)
) (
    input  wire         clk160,
    input  wire         clk320,
    input  wire         rst_n,
    input  wire         bus_sel,
    input  wire         bus_we,
    input  wire [4:0]   bus_addr,
    input  wire [15:0]  bus_wdata,
    output wire [15:0]  bus_rdata,
    input  wire         chk_en,
    input  wire [127:0] chk_word,
    output wire [4:0]   z,
    output wire [5:0]   mc,
    output wire [5:0]   lc,
    output reg  [3:0]   tc,
    output wire         sleep,
    output wire [2:0]   sel,
    output wire         swap,
    output wire         cmp_clk,
    input  wire         cmp_out,
    input  wire         cmp_dec,
    output wire [31:0]  m,
    output wire [31:0]  l
);

    // ------------------------------------------------------------ reset release, per clock
    reg [1:0] rst160_q;
    reg [1:0] rst320_q;
    wire      rst160_n = rst160_q[1];
    wire      rst320_n = rst320_q[1];

    always @(posedge clk160 or negedge rst_n) begin
        if (!rst_n) rst160_q <= 2'b00;
        else        rst160_q <= {rst160_q[0], 1'b1};
    end

    always @(posedge clk320 or negedge rst_n) begin
        if (!rst_n) rst320_q <= 2'b00;
        else        rst320_q <= {rst320_q[0], 1'b1};
    end

    // ------------------------------------------------------------ registers
    wire        run, sleep_req, zcal_en, ltrim_en, restart, chk_clr;
    wire [3:0]  tap_code;
    wire        ovr_z, ovr_mc, ovr_lc;
    wire [4:0]  ovr_z_val;
    wire [5:0]  ovr_mc_val, ovr_lc_val;
    wire [7:0]  wait_code, wait_z, wait_sel, wait_swap, wait_level, wait_halve;
    wire [15:0] wait_bias, wait_wake, to_bias, to_zcal, to_ltrim, to_tap, to_wake;
    wire [3:0]  state;
    wire        trained;
    wire [12:0] flag_set;
    wire        chk_seeded, chk_lock, chk_dead;
    wire [7:0]  tol_z, tol_mc, tol_lc;
    wire [31:0] chk_errors;
    wire [12:0] seed;

    tl_regs u_regs (
        .clk(clk160), .rst_n(rst160_n),
        .bus_sel(bus_sel), .bus_we(bus_we), .bus_addr(bus_addr), .bus_wdata(bus_wdata),
        .bus_rdata(bus_rdata),
        .state(state), .trained(trained), .flag_set(flag_set),
        .z(z), .mc(mc), .lc(lc), .tc(tc),
        .chk_seeded(chk_seeded), .chk_lock(chk_lock), .chk_dead(chk_dead),
        .chk_errors(chk_errors),
        .run(run), .sleep_req(sleep_req), .zcal_en(zcal_en), .ltrim_en(ltrim_en),
        .restart(restart), .chk_clr(chk_clr), .tap_code(tap_code),
        .ovr_z(ovr_z), .ovr_mc(ovr_mc), .ovr_lc(ovr_lc),
        .ovr_z_val(ovr_z_val), .ovr_mc_val(ovr_mc_val), .ovr_lc_val(ovr_lc_val),
        .wait_code(wait_code), .wait_z(wait_z), .wait_sel(wait_sel), .wait_swap(wait_swap),
        .wait_level(wait_level), .wait_halve(wait_halve), .wait_bias(wait_bias),
        .wait_wake(wait_wake),
        .to_bias(to_bias), .to_zcal(to_zcal), .to_ltrim(to_ltrim), .to_tap(to_tap),
        .to_wake(to_wake), .seed(seed), .tol_z(tol_z), .tol_mc(tol_mc), .tol_lc(tol_lc)
    );

    // ------------------------------------------------------------ sequencer and loops
    wire       zcal_start, ltrim_start, loop_abort, tap_load, tap_clear, data_en;
    wire       sleep_state;         // tl_seq's sleep, decoded from its state
    wire       zcal_done, zcal_reach, zcal_swap_bad, zcal_swap, zcal_req;
    wire [4:0] zcal_z;
    wire [2:0] zcal_sel;
    wire       ltrim_busy, ltrim_done, ltrim_reach_mc, ltrim_reach_lc;
    wire       ltrim_swap_mc, ltrim_swap_lc;
    wire       ltrim_swap, ltrim_req;
    wire [5:0] ltrim_mc, ltrim_lc;
    wire [1:0] ltrim_level;
    wire [2:0] ltrim_sel;
    wire       cmp_done, cmp_d, cmp_nodec;

    tl_seq u_seq (
        .clk(clk160), .rst_n(rst160_n),
        .run(run), .sleep_req(sleep_req), .restart(restart),
        .zcal_en(zcal_en), .ltrim_en(ltrim_en),
        .wait_bias(wait_bias), .wait_wake(wait_wake),
        .to_bias(to_bias), .to_zcal(to_zcal), .to_ltrim(to_ltrim), .to_tap(to_tap),
        .to_wake(to_wake),
        .zcal_done(zcal_done), .zcal_reach(zcal_reach), .zcal_swap_bad(zcal_swap_bad),
        .ltrim_done(ltrim_done), .ltrim_reach_mc(ltrim_reach_mc), .ltrim_reach_lc(ltrim_reach_lc),
        .ltrim_swap_mc(ltrim_swap_mc), .ltrim_swap_lc(ltrim_swap_lc), .cmp_nodec(cmp_nodec),
        .zcal_start(zcal_start), .ltrim_start(ltrim_start), .loop_abort(loop_abort),
        .tap_load(tap_load), .tap_clear(tap_clear), .data_en(data_en), .sleep(sleep_state),
        .trained(trained), .state(state), .flag_set(flag_set)
    );

    tl_zcal u_zcal (
        .clk(clk160), .rst_n(rst160_n), .start(zcal_start), .abort(loop_abort), .tol(tol_z),
        .busy(), .done(zcal_done), .reach(zcal_reach), .swap_bad(zcal_swap_bad),
        .z(zcal_z), .sel(zcal_sel), .swap(zcal_swap),
        .req(zcal_req), .cmp_done(cmp_done), .cmp_d(cmp_d)
    );

    tl_ltrim #(.LEVEL_CODE_MAX(LEVEL_CODE_MAX)) u_ltrim (
        .clk(clk160), .rst_n(rst160_n), .start(ltrim_start), .abort(loop_abort),
        .tol_mc(tol_mc), .tol_lc(tol_lc),
        .busy(ltrim_busy), .done(ltrim_done), .reach_mc(ltrim_reach_mc),
        .reach_lc(ltrim_reach_lc), .swap_mc(ltrim_swap_mc), .swap_lc(ltrim_swap_lc),
        .mc(ltrim_mc), .lc(ltrim_lc), .level(ltrim_level),
        .sel(ltrim_sel), .swap(ltrim_swap),
        .req(ltrim_req), .cmp_done(cmp_done), .cmp_d(cmp_d)
    );

    // one loop runs at a time (tl_seq): the idle one drives sel, swap, req at 0
    assign sel  = zcal_sel | ltrim_sel;
    assign swap = zcal_swap | ltrim_swap;

    // the static level the data path is asked for: the trim's level while it runs, else 0
    // (the word register, then tl_gray, bring it to the plane streams within 2 cycles)
    wire [1:0] level_req = ltrim_busy ? ltrim_level : 2'd0;

    tl_cmpctl #(.HIGH_CYCLES(2), .LEVEL_LATENCY(2)) u_cmp (
        .clk(clk160), .rst_n(rst160_n), .req(zcal_req | ltrim_req),
        .z(z), .mc(mc), .lc(lc), .sel(sel), .swap(swap), .level(level_req),
        .wait_code(wait_code), .wait_z(wait_z), .wait_sel(wait_sel), .wait_swap(wait_swap),
        .wait_level(wait_level), .wait_halve(wait_halve), .cmp_out(cmp_out),
        .cmp_dec(cmp_dec), .cmp_clk(cmp_clk), .done(cmp_done), .d(cmp_d), .nodec(cmp_nodec)
    );

    // an override above the ceiling is driven as the ceiling (tl_ltrim's codes never exceed it)
    wire [5:0] ovr_mc_lim = (ovr_mc_val > LEVEL_CODE_MAX) ? LEVEL_CODE_MAX : ovr_mc_val;
    wire [5:0] ovr_lc_lim = (ovr_lc_val > LEVEL_CODE_MAX) ? LEVEL_CODE_MAX : ovr_lc_val;

    assign z  = ovr_z  ? ovr_z_val  : zcal_z;
    assign mc = ovr_mc ? ovr_mc_lim : ltrim_mc;
    assign lc = ovr_lc ? ovr_lc_lim : ltrim_lc;

    always @(posedge clk160 or negedge rst160_n) begin
        if (!rst160_n)      tc <= 4'd0;
        else if (tap_clear) tc <= 4'd0;
        else if (tap_load)  tc <= tap_code;
    end

    // ------------------------------------------------------------ sleep at the pin
    // The words reach the planes 1.5 cycles after the state (the word register, then
    // tl_gray): the sleep pin rises only once sleep_state has been high for two clk160 cycles,
    // so that the last words sent leave the planes, and the selectors carry them on, before
    // the tails turn off; it falls with sleep_state (no word is in flight at a wake): the
    // header, Sleep and the words.
    reg  [1:0]   sleep_q;

    always @(posedge clk160 or negedge rst160_n) begin
        if (!rst160_n) sleep_q <= 2'b11;
        else           sleep_q <= {sleep_q[0], sleep_state};
    end

    assign sleep = sleep_state & sleep_q[1];

    // ------------------------------------------------------------ data path
    wire [127:0] prbs_word;
    // the generator takes SEED outside data, sleep and wake (a cold start), holds in sleep
    // and wake (a warm wake continues the stream)
    wire         prbs_load = !(state == 4'd5 || state == 4'd6 || state == 4'd7);

    tl_prbs u_prbs (
        .clk(clk160), .rst_n(rst160_n), .enable(data_en), .load(prbs_load), .seed(seed),
        .word(prbs_word),
        .chk_en(chk_en), .chk_clr(chk_clr), .chk_word(chk_word), .chk_seeded(chk_seeded),
        .chk_lock(chk_lock), .chk_dead(chk_dead), .chk_word_errors(), .chk_errors(chk_errors)
    );

    // Gray pair of the static level: (g1, g0) = (L[1], L[1] ^ L[0])
    wire [1:0]   gray_level  = {ltrim_level[1], ltrim_level[1] ^ ltrim_level[0]};
    wire [127:0] static_word = {64{gray_level}};
    reg  [127:0] word;
    reg          gen_ahead;             // the generator's word is made and not yet sent

    always @(posedge clk160 or negedge rst160_n) begin
        if (!rst160_n) begin
            word      <= 128'd0;
            gen_ahead <= 1'b0;
        end else begin
            if (data_en)        gen_ahead <= 1'b1;
            else if (prbs_load) gen_ahead <= 1'b0;
            if (data_en && gen_ahead) word <= prbs_word;
            else if (ltrim_busy)      word <= static_word;
            else                      word <= 128'd0;
        end
    end

    // cycle index for tl_gray: t160 toggles on every clk160 edge; t320 follows it on clk320.
    // Between a clk160 edge and the next clk320 edge they differ: that edge loads cycle 0.
    reg  t160;
    reg  t320;
    wire cyc = ~(t160 ^ t320);

    always @(posedge clk160 or negedge rst160_n) begin
        if (!rst160_n) t160 <= 1'b0;
        else           t160 <= ~t160;
    end

    always @(posedge clk320 or negedge rst320_n) begin
        if (!rst320_n) t320 <= 1'b0;
        else           t320 <= t160;
    end

    tl_gray u_gray (
        .clk320(clk320), .rst_n(rst320_n), .cyc(cyc), .word(word), .m(m), .l(l)
    );

endmodule

`default_nettype wire
