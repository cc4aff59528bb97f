// tl_prbs: PRBS13 word generator and self-synchronising checker, 128 bits a cycle.
//
// Ports
//   clk                in   160 MHz word clock, rising edge
//   rst_n              in   reset, active low, asynchronous assertion; its release must be
//                           synchronised to clk by the caller (tl_seq / tl_top)
//   enable             in   generator: one new word on every rising clk edge while high
//   load               in   generator: take seed on every rising clk edge while high and
//                           enable is low; with both low the generator holds its state and
//                           its word (tl_top: the stream continues across a warm wake)
//   seed[12:0]         in   generator: its 13-bit state at the start of data, loaded on every
//                           rising clk edge with load high and enable low (non-zero: tl_regs'
//                           SEED register refuses zero; an all-zero state would lock the
//                           generator)
//   word[127:0]        out  generator word, registered; word[0] is the first bit in time
//   chk_en             in   checker: chk_word is taken on every rising clk edge while high
//   chk_clr            in   checker: synchronous clear of chk_errors and of the seeding
//   chk_word[127:0]    in   checker: received word, chk_word[0] first in time
//   chk_seeded         out  checker: high once a word has seeded the history
//   chk_lock           out  checker: the last word checked after the seeding one had no
//                           error and was neither all zeros nor all ones (updated with
//                           chk_errors); low from reset and chk_clr
//   chk_dead           out  checker, sticky until reset or chk_clr: a word taken was all
//                           zeros or all ones (PRBS13's longest run is 13 bits, so no 128-bit
//                           word of it is constant; an all-zero stream counts no error)
//   chk_word_errors[7:0] out checker: bit errors in the last word checked (0..128),
//                           updated on the second rising clk edge after the one that takes it
//   chk_errors[31:0]   out  checker: bit errors since reset or chk_clr, saturating at
//                           2^32 - 1, updated on the third edge after the one that takes it
//
// Polynomial
//   | name   | polynomial                | taps (delays) | period | source                          |
//   |--------|---------------------------|---------------|--------|---------------------------------|
//   | PRBS13 | x^13 + x^12 + x^2 + x + 1 | 13, 12, 2, 1  | 8191   | trimlevel: blocks and ports,    |
//   |        |                           |               |        | Logic                           |
//   Public PRBS tables give the same polynomial for IEEE 802.3's PRBS13Q test pattern; the
//   standard's own text was not consulted here, and no compliance with it is claimed.
//
// LFSR form: Fibonacci, in the delay convention of PRBS tables (x^k is a tap k bits back):
//   b[n] = b[n-1] ^ b[n-2] ^ b[n-12] ^ b[n-13]
// The 13-bit state holds the last 13 bits, oldest in state[0]: state[i] = b[n-13+i] before bit
// n is made, so the taps are state[12], state[11], state[1], state[0]. The output bit is the
// feedback bit itself (the new bit), then the register shifts toward state[0].
//
// Seed and reset: the state resets to all ones (13'h1FFF); word resets to zero. While enable
// is low and load high the state takes the seed input on every rising clk edge, so the
// generator starts every run of enabled edges that follows a load from the seed: the 13 bits b[-13..-1],
// state[i] = b[-13+i], which are not sent. The first enabled rising clk edge of the run loads
// word = b[0..127] (word[i] = b[i]); word t of the run is b[128t .. 128t+127]. After each
// word the state is word[127:115], the last 13 bits sent. With the seed at tl_regs' reset
// value 13'h1FFF, the words from reset are those of the all-ones state, b[0] = 1^1^1^1 = 0
// (an enable held high from reset loads no seed: the reset state is all ones too).
//
// Generator logic: each of the 128 output bits is a fixed linear function of the 13 state
// bits. The function word_of_state below finds, for every bit, the mask of state bits whose
// exclusive-or it is (a constant computation that synthesis folds), so every output is one
// XOR of at most 13 state bits, with no 128-deep chain.
//
// Checker: self-synchronising. It keeps the last 13 received bits (hist) and predicts every
// received bit from the 13 before it with the same recurrence; a bit that differs from its
// prediction is an error. The first word after reset or chk_clr only seeds hist: its bits
// 0..12, whose predictions need bits before it, are not counted; its bits 13..127 are.
// One flipped received bit gives five errors (the polynomial's number of terms): the bit
// itself differs from its prediction, and it enters the predictions of the four bits 1, 2,
// 12 and 13 places later, each once, so each of those four is mispredicted too. Two flips
// closer than 13 bits can cancel; counts are exact for isolated flips only.

`timescale 1ns / 1ps
`default_nettype none

module tl_prbs (
    input  wire         clk,
    input  wire         rst_n,
    input  wire         enable,
    input  wire         load,
    input  wire [12:0]  seed,
    output reg  [127:0] word,
    input  wire         chk_en,
    input  wire         chk_clr,
    input  wire [127:0] chk_word,
    output reg          chk_seeded,
    output reg          chk_lock,
    output reg          chk_dead,
    output reg  [7:0]   chk_word_errors,
    output reg  [31:0]  chk_errors
);

    localparam [12:0] RESET_STATE = 13'h1FFF;   // reset state: all ones (tl_regs' SEED reset value)

    // ---------------------------------------------------------------- generator
    // Bit t of the extended sequence x = {word, state} (t = 0..140, x[t] = b[n-13+t]) is the
    // exclusive-or of the state bits set in mask[13t +: 13].
    function automatic [127:0] word_of_state(input [12:0] s);
        reg [141*13-1:0] mask;
        integer t;
        begin
            mask = {141*13{1'b0}};
            for (t = 0; t < 13; t = t + 1)
                mask[13*t +: 13] = 13'b1 << t;
            for (t = 13; t < 141; t = t + 1)
                mask[13*t +: 13] = mask[13*(t-1) +: 13] ^ mask[13*(t-2) +: 13]
                                 ^ mask[13*(t-12) +: 13] ^ mask[13*(t-13) +: 13];
            for (t = 0; t < 128; t = t + 1)
                word_of_state[t] = ^(mask[13*(t+13) +: 13] & s);
        end
    endfunction

    reg  [12:0]  state;
    wire [127:0] word_next = word_of_state(state);

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= RESET_STATE;
            word  <= 128'd0;
        end else if (enable) begin
            state <= word_next[127:115];
            word  <= word_next;
        end else if (load) begin
            state <= seed;                      // the next start of data begins at the seed
        end
    end

    // ---------------------------------------------------------------- checker
    reg  [12:0]  hist;                          // last 13 received bits, oldest in hist[0]
    wire [140:0] rx = {chk_word, hist};         // rx[13+i] = chk_word[i]
    // prediction of chk_word[i] = rx[13+i] from rx[12+i], rx[11+i], rx[1+i], rx[i]
    wire [127:0] mismatch = rx[140:13] ^ rx[139:12] ^ rx[138:11] ^ rx[128:1] ^ rx[127:0];
    wire [127:0] counted  = chk_seeded ? mismatch : {mismatch[127:13], 13'd0};

    reg  [127:0] err_bits;                      // stage 1: error flags of the word taken
    reg  [39:0]  err_part;                      // stage 2: ones in each 16 bits of err_bits
    reg          err_valid;
    reg          part_valid;
    reg          cnt_valid;
    reg  [2:0]   full_q;                    // per stage: the word was checked in full
    reg  [2:0]   const_q;                   // per stage: the word was all zeros or all ones
    wire         word_const = (chk_word == {128{1'b0}}) || (chk_word == {128{1'b1}});

    // ones in v, as a balanced tree of adders: pairs, then pairs of pair counts (four levels);
    // a word's count is eight of these, registered, then summed in the next cycle (timing: a
    // chain of 128 additions, and then the seven-level tree in one cycle, missed the clk160
    // cycle at the flow's slow corner, by 0.27 and by 0.03 ns)
    function automatic [4:0] popcount16(input [15:0] v);
        reg [15:0] c1;                          // 8 counts of 2 bits, of 2 bits each
        reg [11:0] c2;                          // 4 counts of 3 bits, of 4 bits each
        reg [7:0]  c3;                          // 2 counts of 4 bits, of 8 bits each
        integer i;
        begin
            for (i = 0; i < 8; i = i + 1)
                c1[2*i +: 2] = {1'b0, v[2*i]} + {1'b0, v[2*i+1]};
            for (i = 0; i < 4; i = i + 1)
                c2[3*i +: 3] = {1'b0, c1[4*i +: 2]} + {1'b0, c1[4*i+2 +: 2]};
            for (i = 0; i < 2; i = i + 1)
                c3[4*i +: 4] = {1'b0, c2[6*i +: 3]} + {1'b0, c2[6*i+3 +: 3]};
            popcount16 = {1'b0, c3[3:0]} + {1'b0, c3[7:4]};
        end
    endfunction

    // the sum of eight 5-bit counts (0..128), as a balanced tree
    function automatic [7:0] sum8x5(input [39:0] p);
        reg [23:0] s1;                          // 4 sums of 6 bits
        reg [13:0] s2;                          // 2 sums of 7 bits
        integer i;
        begin
            for (i = 0; i < 4; i = i + 1)
                s1[6*i +: 6] = {1'b0, p[10*i +: 5]} + {1'b0, p[10*i+5 +: 5]};
            for (i = 0; i < 2; i = i + 1)
                s2[7*i +: 7] = {1'b0, s1[12*i +: 6]} + {1'b0, s1[12*i+6 +: 6]};
            sum8x5 = {1'b0, s2[6:0]} + {1'b0, s2[13:7]};
        end
    endfunction

    integer g;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            hist            <= 13'd0;
            chk_seeded      <= 1'b0;
            err_bits        <= 128'd0;
            err_part        <= 40'd0;
            err_valid       <= 1'b0;
            part_valid      <= 1'b0;
            cnt_valid       <= 1'b0;
            chk_word_errors <= 8'd0;
            chk_errors      <= 32'd0;
            chk_lock        <= 1'b0;
            chk_dead        <= 1'b0;
            full_q          <= 3'd0;
            const_q         <= 3'd0;
        end else if (chk_clr) begin
            hist            <= 13'd0;
            chk_seeded      <= 1'b0;
            err_bits        <= 128'd0;
            err_part        <= 40'd0;
            err_valid       <= 1'b0;
            part_valid      <= 1'b0;
            cnt_valid       <= 1'b0;
            chk_word_errors <= 8'd0;
            chk_errors      <= 32'd0;
            chk_lock        <= 1'b0;
            chk_dead        <= 1'b0;
            full_q          <= 3'd0;
            const_q         <= 3'd0;
        end else begin
            // stage 1: error flags, history
            err_valid <= chk_en;
            if (chk_en) begin
                err_bits   <= counted;
                hist       <= chk_word[127:115];
                chk_seeded <= 1'b1;
                full_q[0]  <= chk_seeded;
                const_q[0] <= word_const;
                if (word_const) chk_dead <= 1'b1;
            end
            // stage 2: errors in each 16 bits of the word
            part_valid <= err_valid;
            if (err_valid) begin
                for (g = 0; g < 8; g = g + 1)
                    err_part[5*g +: 5] <= popcount16(err_bits[16*g +: 16]);
                full_q[1]  <= full_q[0];
                const_q[1] <= const_q[0];
            end
            // stage 3: errors in the word
            cnt_valid <= part_valid;
            if (part_valid) begin
                chk_word_errors <= sum8x5(err_part);
                full_q[2]       <= full_q[1];
                const_q[2]      <= const_q[1];
            end
            // stage 4: running count, saturating
            if (cnt_valid) begin
                chk_lock <= full_q[2] && !const_q[2] && (chk_word_errors == 8'd0);
                if (chk_errors > 32'hFFFF_FFFF - {24'd0, chk_word_errors})
                    chk_errors <= 32'hFFFF_FFFF;
                else
                    chk_errors <= chk_errors + {24'd0, chk_word_errors};
            end
        end
    end

endmodule

`default_nettype wire
