// tb_streams: Icarus bench that runs tl_prbs into tl_gray from reset and writes the plane
// streams and the generator words as text, for the Python checks (tl.prbs). It is run by
// tests/test_rtl_streams.py, by the lane bench (which builds it with Icarus in its run folder)
// and by `make streams`. The generator's seed comes from tl_regs' SEED register, written
// through the register bus before data as software would write it.
//
// Plusargs
//   +seed=HEX         written to SEED (0x17) through tl_regs' bus after reset, before the
//                     generator is enabled, and read back (default: no write, the reset value
//                     1fff); the bench prints `tb_streams: SEED written HEX, reads HEX` (a zero
//                     write is refused: it reads the value it had)
//   +words=N          words to write (default 12); the planes file then has 2N lines
//   +out=FILE         planes file (default planes.txt): one line per 320 MHz cycle,
//                     `m_hex l_hex`, 8 hex digits each, bit i of the value = stream i
//   +words_out=FILE   words file (default words.txt): one word a line, 32 hex digits,
//                     word[127:0] with word[0] the first bit in time
//   +flip_word=W      checker self-check: word W (1 .. N-1, or -1 for none; default 3) goes to
//                     the checker with one bit flipped
//   +flip_bit=B       bit flipped in that word (0..127, default 70)
//   +vcd=FILE         dump every signal of the bench to a VCD file (default: no dump)
//   +chk_expect=E     checker errors expected (default 5 with a flip, 0 without); a wrong
//                     value must make the bench fail, which the tests use
//
// Line 0 of both files is word 0, the first word of data: the word that the first enabled
// rising clk160 edge loads, PRBS13 bits 0..127 after the state in SEED (all ones unless
// written). Line 2t + c of the planes file is 320 MHz cycle c of word t.
//
// Sequence: reset (rst_n low from 0.5 to 10.3 ns, as a synchroniser releases it), two idle
// clk160 cycles, the SEED write and its read-back (one access a cycle, each driven from the
// falling clk160 edge), one more cycle, then enable high from a falling edge.
//
// Clocks: clk320 has a 3.125 ns period; clk160 is clk320 divided by two by a flop (div) in
// the bench, and cyc = ~div is the cycle index tl_gray loads next (tl_top must give tl_gray
// the same relation between its word clock and cyc).
// All outputs are sampled at the falling clk320 edge, half a cycle from any change.
//
// Checker self-check: the checker (in tl_prbs) gets each generator word one clk160 cycle
// after it appears, with one bit flipped in word W. An isolated flipped bit must give exactly
// five errors: the flipped bit and the four bits whose predictions use it (1, 2, 12 and 13
// bits later, the polynomial's four delay taps); with no flip it must give zero. The bench
// prints the count and stops with $fatal when it differs.

`timescale 1ns / 100fs
`default_nettype none

module tb_streams;

    localparam real HALF_320_NS = 1.5625;   // half of the 3.125 ns clk320 period

    reg clk320;
    reg rst_n  = 1'b1;                      // falls at 0.5 ns: a real edge for the async resets
    reg div;                                // clk160, from clk320 by two
    wire clk160 = div;
    wire cyc    = ~div;                     // tl_gray: cycle index the next clk320 edge loads
    reg enable  = 1'b0;                     // high once the seed is in

    wire [127:0] word;
    wire [31:0]  m;
    wire [31:0]  l;

    reg  [127:0] chk_word;
    reg          chk_en;
    wire         chk_seeded;
    wire [7:0]   chk_word_errors;
    wire [31:0]  chk_errors;

    integer n_words;
    integer flip_word;
    integer flip_bit;
    string  planes_path;
    string  words_path;
    integer planes_fd;
    integer words_fd;

    integer word_count;                     // words loaded by the generator
    integer words_done;                     // words written
    integer planes_done;                    // plane lines written
    reg     planes_on;                      // tl_gray holds planes of a generated word
    initial begin
        word_count  = 0;
        words_done  = 0;
        planes_done = 0;
        planes_on   = 1'b0;
    end

    // the register block: only its bus and its seed output are used here
    reg         bus_sel   = 1'b0;
    reg         bus_we    = 1'b0;
    reg  [4:0]  bus_addr  = 5'd0;
    reg  [15:0] bus_wdata = 16'd0;
    wire [15:0] bus_rdata;
    wire [12:0] seed;

    tl_regs u_regs (
        .clk(clk160), .rst_n(rst_n),
        .bus_sel(bus_sel), .bus_we(bus_we), .bus_addr(bus_addr), .bus_wdata(bus_wdata),
        .bus_rdata(bus_rdata),
        .state(4'd5), .trained(1'b1), .flag_set(13'd0),
        .z(5'd0), .mc(6'd0), .lc(6'd0), .tc(4'd0),
        .chk_seeded(chk_seeded), .chk_lock(1'b0), .chk_dead(1'b0), .chk_errors(chk_errors),
        .run(), .sleep_req(), .zcal_en(), .ltrim_en(), .restart(), .chk_clr(), .tap_code(),
        .ovr_z(), .ovr_mc(), .ovr_lc(), .ovr_z_val(), .ovr_mc_val(), .ovr_lc_val(),
        .wait_code(), .wait_z(), .wait_sel(), .wait_swap(), .wait_level(), .wait_halve(),
        .wait_bias(), .wait_wake(), .to_bias(), .to_zcal(), .to_ltrim(), .to_tap(), .to_wake(),
        .seed(seed), .tol_z(), .tol_mc(), .tol_lc()
    );

    tl_prbs u_prbs (
        .clk             (clk160),
        .rst_n           (rst_n),
        .enable          (enable),
        .load            (1'b1),                // the seed on every edge before the enable
        .seed            (seed),
        .word            (word),
        .chk_en          (chk_en),
        .chk_clr         (1'b0),
        .chk_word        (chk_word),
        .chk_seeded      (chk_seeded),
        .chk_lock        (),
        .chk_dead        (),
        .chk_word_errors (chk_word_errors),
        .chk_errors      (chk_errors)
    );

    tl_gray u_gray (
        .clk320 (clk320),
        .rst_n  (rst_n),
        .cyc    (cyc),
        .word   (word),
        .m      (m),
        .l      (l)
    );

    initial clk320 = 1'b0;
    always #(HALF_320_NS) clk320 = ~clk320;

    always @(posedge clk320 or negedge rst_n) begin
        if (!rst_n) div <= 1'b0;
        else        div <= ~div;
    end

    // words loaded; the checker takes the word on the bus, word index word_count - 1
    always @(posedge clk160) begin
        if (rst_n && enable)
            word_count <= word_count + 1;
    end

    always @(*) begin
        chk_en   = (word_count > 0);
        chk_word = word;
        if (word_count - 1 == flip_word)
            chk_word[flip_bit] = ~word[flip_bit];
    end

    // tl_gray loads cycle 0 of word 0 on the first clk320 edge with cyc = 0 after word 0
    always @(posedge clk320) begin
        if (word_count > 0 && !cyc)
            planes_on <= 1'b1;
    end

    always @(negedge clk320) begin
        if (planes_on && planes_done < 2 * n_words) begin
            if ((^{m, l}) === 1'bx)
                $fatal(1, "tb_streams: unknown plane bit at %t", $realtime);
            $fdisplay(planes_fd, "%h %h", m, l);
            planes_done <= planes_done + 1;
        end
        if (div && word_count > words_done && words_done < n_words) begin
            if ((^word) === 1'bx)
                $fatal(1, "tb_streams: unknown word bit at %t", $realtime);
            $fdisplay(words_fd, "%h", word);
            words_done <= words_done + 1;
        end
    end

    integer expect_errors;
    string  vcd_path;
    reg [15:0] seed_arg;
    reg        seed_given;

    // one bus access, driven from the falling clk160 edge before the rising edge that takes it
    task automatic bus_access(input we, input [4:0] addr, input [15:0] data);
        begin
            @(negedge clk160);
            bus_sel = 1'b1; bus_we = we; bus_addr = addr; bus_wdata = data;
            @(negedge clk160);
            bus_sel = 1'b0; bus_we = 1'b0;
        end
    endtask

    initial begin
        if (!$value$plusargs("words=%d", n_words))      n_words = 12;
        if (!$value$plusargs("out=%s", planes_path))    planes_path = "planes.txt";
        if (!$value$plusargs("words_out=%s", words_path)) words_path = "words.txt";
        if (!$value$plusargs("flip_word=%d", flip_word)) flip_word = 3;
        if (!$value$plusargs("flip_bit=%d", flip_bit))  flip_bit = 70;
        if (n_words < 1)
            $fatal(1, "tb_streams: +words=%0d, must be at least 1", n_words);
        if (flip_word != -1 && (flip_word < 1 || flip_word >= n_words))
            $fatal(1, "tb_streams: +flip_word=%0d, must be -1 or 1..%0d", flip_word, n_words - 1);
        if (flip_bit < 0 || flip_bit > 127)
            $fatal(1, "tb_streams: +flip_bit=%0d, must be 0..127", flip_bit);
        if (!$value$plusargs("chk_expect=%d", expect_errors))
            expect_errors = (flip_word == -1) ? 0 : 5;
        seed_given = $value$plusargs("seed=%h", seed_arg);

        if ($value$plusargs("vcd=%s", vcd_path)) begin
            $dumpfile(vcd_path);
            $dumpvars(0, tb_streams);
        end

        planes_fd = $fopen(planes_path, "w");
        words_fd  = $fopen(words_path, "w");
        if (planes_fd == 0) $fatal(1, "tb_streams: cannot open %s", planes_path);
        if (words_fd == 0)  $fatal(1, "tb_streams: cannot open %s", words_path);
        $fdisplay(planes_fd, "# tb_streams: tl_prbs (PRBS13, x^13 + x^12 + x^2 + x + 1, seed from tl_regs SEED) into tl_gray");
        $fdisplay(planes_fd, "# one line per 320 MHz cycle: m_hex l_hex, 8 hex digits each, bit i = stream m[i], l[i]");
        $fdisplay(planes_fd, "# line 2t + c = cycle c of word t; word 0 = first word of data");
        $fdisplay(planes_fd, "# words: %0d, lines: %0d", n_words, 2 * n_words);
        $fdisplay(words_fd, "# tb_streams: tl_prbs words (PRBS13, x^13 + x^12 + x^2 + x + 1, seed from tl_regs SEED)");
        $fdisplay(words_fd, "# one word a line: word[127:0], 32 hex digits, word[0] first in time");
        $fdisplay(words_fd, "# line t = word t; word 0 = first word of data");
        $fdisplay(words_fd, "# words: %0d", n_words);

        // reset asserted before the first clk320 edge, released between clk320 edges as a
        // synchroniser would release it
        #(0.5) rst_n = 1'b0;
        #(9.8) rst_n = 1'b1;

        // the seed through the register bus, then data
        repeat (2) @(negedge clk160);
        if (seed_given)
            bus_access(1'b1, 5'h17, seed_arg);
        bus_access(1'b0, 5'h17, 16'd0);
        if (seed_given)
            $display("tb_streams: SEED written %04h, reads %04h", seed_arg, bus_rdata);
        else
            $display("tb_streams: SEED not written, reads %04h", bus_rdata);
        $fdisplay(planes_fd, "# SEED %04h", bus_rdata);
        $fdisplay(words_fd, "# SEED %04h", bus_rdata);
        @(negedge clk160);
        enable = 1'b1;

        wait (planes_done == 2 * n_words && words_done == n_words);
        // drain: the checker takes each word one clk160 cycle late and counts four cycles on
        repeat (6) @(posedge clk160);
        @(negedge clk320);
        $fclose(planes_fd);
        $fclose(words_fd);
        $display("tb_streams: words %0d, plane lines %0d", words_done, planes_done);
        $display("tb_streams: checker flip word %0d bit %0d, errors %0d, expected %0d (last word %0d)",
                 flip_word, flip_bit, chk_errors, expect_errors, chk_word_errors);
        if (!chk_seeded || chk_errors != expect_errors)
            $fatal(1, "tb_streams: checker self-check FAILED");
        $display("tb_streams: checker self-check passed");
        $finish;
    end

endmodule

`default_nettype wire
