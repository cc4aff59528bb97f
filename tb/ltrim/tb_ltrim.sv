// tb_ltrim: self-checking Icarus bench of tl_ltrim alone, for tests/test_rtl_ltrim.py. The bench
// plays the comparator: d = 1 (the pads' differential level above its target, code too low) while
// the code under trial is below the target of its level, with no offset. The bench counts the
// trim's searches by its level changes (1, 0, 1, 0: searches 1 to 4). lc's target at level 0 is
// lc_t in the second search and lc_t4 in the fourth (lc_t unless a case sets it), so that a
// target at lc_t4 = lc_t is found inside the fourth search's window around the lc pair's results,
// and another lc_t4 puts it elsewhere inside, beyond either edge (the full tracked search must
// follow) or beyond the ceiling. mc's target at level 1 follows lc as the pads' differential
// does: m_t + floor((lc - 32) / 2), where m_t is mc_lo until the bench has seen the lc search
// (level 0) of the trim and mc_hi after it, so that a target at mc_hi = mc_lo is found inside the
// third search's window shifted by floor((lc - 32) / 2), and another mc_hi puts it beyond either
// edge of that window (the full search must follow) or at the end of the code range (out of
// reach). It may offset its two swaps by +-k codes (the swap 0 search sees target + k, the swap 1
// search target - k), so that a pair's results lie 2 k apart: within the tolerance (35, as
// tl_regs' reset value) the pair converges, beyond it the pair runs again with swap_mc; with 12
// codes either side (about 3 sigma), each swap's third and fourth searches stay in their own
// windows. A pair that does not converge runs again until the bench aborts it after a set number
// of comparisons (as tl_seq's time-out would); the codes are then the last pairs' means (mc
// tracked to the last lc pair's mean). At every comparison of the second search (the first lc
// search) the bench checks mc against clamp(m1 + floor((lc - 32) / 2), 0, ceiling), m1 the first
// mc pair's mean as the case's targets give it, and counts the trial codes below, at and above 32
// and the clamped ones; at every comparison of the fourth search against clamp(m3 + floor((lc -
// 32) / 2) - floor((q2 - 32) / 2), 0, ceiling), m3 the mc window pair's mean and q2 the lc pair's
// as the case states them (set4; a fourth search in a case that states none is a mismatch), and
// counts the trials where floor((lc - q2) / 2), the other reference, would give another mc. The
// top of the code range is tl_ltrim's ceiling LEVEL_CODE_MAX (read from the instance: its
// default): targets at and beyond it, a window that ends at it, and no mc or lc above it at any
// cycle of the run. Parameter CEIL: 0 (default) runs tl_ltrim with its own default ceiling (63:
// every trial and result lies at or below it); 15 .. 62 runs it with LEVEL_CODE_MAX = CEIL
// (iverilog -Ptb_ltrim.CEIL=52), where trials above the ceiling exist and must be driven as it.
// Prints "CHECK name: ok" or "CHECK name: FAILED ..." per check, then "checks N failed M"; ends
// with $fatal when a check failed.

`timescale 1ns / 1ps
`default_nettype none

module tb_ltrim #(parameter integer CEIL = 0);

    reg clk = 1'b0;
    reg rst_n = 1'b1;
    reg start = 1'b0, abort = 1'b0;
    reg cmp_done = 1'b0, cmp_d = 1'b0;
    wire busy, done, reach_mc, reach_lc, swap_mc, swap_lc, swap, req;
    localparam [7:0] TOL = 8'd35;
    integer k_off = 0;                  // the swaps' offset, codes
    reg done_seen = 1'b0;
    wire [5:0] mc, lc;
    wire [1:0] level;
    wire [2:0] sel;

    generate
        if (CEIL == 0) begin : g_dut
            tl_ltrim u_dut (
                .clk(clk), .rst_n(rst_n), .start(start), .abort(abort), .tol_mc(TOL),
                .tol_lc(TOL), .busy(busy), .done(done), .reach_mc(reach_mc),
                .reach_lc(reach_lc), .swap_mc(swap_mc), .swap_lc(swap_lc), .mc(mc), .lc(lc),
                .level(level), .sel(sel), .swap(swap), .req(req), .cmp_done(cmp_done),
                .cmp_d(cmp_d)
            );
        end else begin : g_dut
            tl_ltrim #(.LEVEL_CODE_MAX(CEIL)) u_dut (
                .clk(clk), .rst_n(rst_n), .start(start), .abort(abort), .tol_mc(TOL),
                .tol_lc(TOL), .busy(busy), .done(done), .reach_mc(reach_mc),
                .reach_lc(reach_lc), .swap_mc(swap_mc), .swap_lc(swap_lc), .mc(mc), .lc(lc),
                .level(level), .sel(sel), .swap(swap), .req(req), .cmp_done(cmp_done),
                .cmp_d(cmp_d)
            );
        end
    endgenerate

    always #3.125 clk = ~clk;

    // targets: mc at level 1 is mc_lo + floor((lc - 32) / 2) until the lc search is seen, then
    // mc_hi + floor((lc - 32) / 2); lc at level 0 is lc_t
    integer mc_lo, mc_hi, lc_t;
    integer lc_t4 = -1;                 // lc's target in the fourth search (-1: lc_t)
    reg     lc_seen = 1'b0;             // the trim under way has reached its lc search
    integer phase = 0;                  // search under way, 0 .. 3, by the level changes seen
    reg [1:0] last_level = 2'd1;
    integer ceil_code;                  // the instance's LEVEL_CODE_MAX
    integer code_max_seen = 0;          // highest mc or lc at any rising edge
    integer bad_select = 0;             // busy cycles with a level other than 0, 1 or sel not 2 + level
    integer comparisons;
    integer checks = 0;
    integer failed = 0;
    // the tracking monitor: comparisons of the lc search this trim, mismatches, trial codes
    // below, at and above 32, and those whose tracked mc was clamped at 0 or at the ceiling
    integer m1_exp = 0;                 // the case's first mc pair's mean
    integer trk_n, trk_bad, trk_below, trk_at, trk_above, trk_clamp0, trk_clampc;
    integer trk_first_bad_lc, trk_first_bad_mc;
    // the fourth search's monitor: its origin m3 and reference q2 as the case states them
    // (-1: none stated), comparisons, mismatches, trials where floor((lc - q2) / 2) would give
    // another mc, clamped at the ceiling
    integer m3_exp = -1, q2_exp = -1;
    integer t4_n, t4_bad, t4_parity, t4_clampc, t4_first_bad_lc, t4_first_bad_mc;

    task automatic check(input string name, input ok, input string detail);
        begin
            checks = checks + 1;
            if (ok) $display("CHECK %s: ok", name);
            else begin
                failed = failed + 1;
                $display("CHECK %s: FAILED %s", name, detail);
            end
        end
    endtask

    function automatic integer floor_half(input integer x);    // floor(x / 2), any sign
        floor_half = (x >= 0) ? x / 2 : -((1 - x) / 2);
    endfunction

    function automatic integer clamped(input integer t);        // to 0 .. the ceiling
        clamped = (t < 0) ? 0 : (t > ceil_code) ? ceil_code : t;
    endfunction

    function automatic integer tracked(input integer from, input integer c);
        tracked = clamped(from + floor_half(c - 32));
    endfunction

    // the fourth search's mc: clamp(m3 + floor((c - 32) / 2) - floor((q2 - 32) / 2))
    function automatic integer tracked4(input integer c);
        tracked4 = tracked(m3_exp - floor_half(q2_exp - 32), c);
    endfunction

    // the case's expectations of the fourth search: m3, q2 and lc's target there (-1: lc_t)
    task automatic set4(input integer m3, input integer q2, input integer t4);
        begin
            m3_exp = m3; q2_exp = q2; lc_t4 = t4;
        end
    endtask

    // the comparator: three cycles after a request, one done pulse; a cycle off after it
    always @(posedge clk) begin : comparator
        integer target, raw;
        cmp_done <= 1'b0;
        if (req && !cmp_done) begin
            repeat (3) @(posedge clk);
            if (level != last_level) begin
                phase      = phase + 1;
                last_level = level;
            end
            if (level == 2'd0 && phase == 3) begin         // the fourth search
                t4_n = t4_n + 1;
                if (m3_exp < 0 || mc != tracked4(lc)) begin
                    if (t4_bad == 0) begin
                        t4_first_bad_lc = lc;
                        t4_first_bad_mc = mc;
                    end
                    t4_bad = t4_bad + 1;
                end
                if (m3_exp >= 0 && tracked4(lc) != clamped(m3_exp + floor_half(lc - q2_exp)))
                    t4_parity = t4_parity + 1;
                if (m3_exp >= 0 && m3_exp + floor_half(lc - 32) - floor_half(q2_exp - 32) > ceil_code)
                    t4_clampc = t4_clampc + 1;
            end else if (level == 2'd0) begin
                lc_seen = 1'b1;
                trk_n   = trk_n + 1;
                if (mc != tracked(m1_exp, lc)) begin
                    if (trk_bad == 0) begin
                        trk_first_bad_lc = lc;
                        trk_first_bad_mc = mc;
                    end
                    trk_bad = trk_bad + 1;
                end
                if (lc < 32) trk_below = trk_below + 1;
                else if (lc == 32) trk_at = trk_at + 1;
                else trk_above = trk_above + 1;
                raw = m1_exp + floor_half(lc - 32);
                if (raw < 0) trk_clamp0 = trk_clamp0 + 1;
                if (raw > ceil_code) trk_clampc = trk_clampc + 1;
            end
            target = (level == 2'd0) ? ((phase == 3 && lc_t4 >= 0) ? lc_t4 : lc_t) :
                     ((lc_seen ? mc_hi : mc_lo) + floor_half(lc - 32));
            target      = swap ? target - k_off : target + k_off;
            cmp_d       <= (level == 2'd0) ? (lc < target) : (mc < target);
            cmp_done    <= 1'b1;
            comparisons = comparisons + 1;
            @(posedge clk);
            cmp_done <= 1'b0;
        end
    end

    always @(posedge clk) begin
        if (mc > code_max_seen) code_max_seen = mc;
        if (lc > code_max_seen) code_max_seen = lc;
        if (busy && ((level != 2'd0 && level != 2'd1) || sel != {1'b0, level} + 3'd2))
            bad_select = bad_select + 1;    // only levels 1 and 0 are trimmed, sel is 2 + level
    end

    // a trim to done, or aborted once it has made `limit` comparisons without done; m1: the
    // first mc pair's mean that the case's targets give (the tracking monitor's origin)
    task automatic trim_limit(input integer lo, input integer hi, input integer t,
                              input integer m1, input integer limit);
        begin
            mc_lo = lo; mc_hi = hi; lc_t = t; m1_exp = m1;
            comparisons = 0;
            lc_seen = 1'b0;
            phase = 0; last_level = 2'd1;
            t4_n = 0; t4_bad = 0; t4_parity = 0; t4_clampc = 0;
            trk_n = 0; trk_bad = 0; trk_below = 0; trk_at = 0; trk_above = 0;
            trk_clamp0 = 0; trk_clampc = 0;
            done_seen = 1'b0;
            @(negedge clk) start = 1'b1;
            @(negedge clk) start = 1'b0;
            while (!done && comparisons < limit) @(posedge clk);
            if (done) done_seen = 1'b1;
            @(negedge clk);
            if (!done_seen) begin
                abort = 1'b1;
                @(negedge clk) abort = 1'b0;
                @(negedge clk);
            end
            m3_exp = -1; q2_exp = -1; lc_t4 = -1;        // each case states its own
        end
    endtask

    task automatic trim(input integer lo, input integer hi, input integer t, input integer m1);
        trim_limit(lo, hi, t, m1, 1000);
    endtask

    function automatic string trk_text();
        trk_text = $sformatf("lc search: %0d comparisons, %0d mismatched (first lc %0d mc %0d), below/at/above 32 %0d/%0d/%0d, clamped at 0 %0d, at the ceiling %0d",
                             trk_n, trk_bad, trk_first_bad_lc, trk_first_bad_mc, trk_below,
                             trk_at, trk_above, trk_clamp0, trk_clampc);
    endfunction

    function automatic string t4_text();
        t4_text = $sformatf("fourth search: %0d comparisons, %0d mismatched (first lc %0d mc %0d), %0d where the other reference differs, clamped at the ceiling %0d",
                            t4_n, t4_bad, t4_first_bad_lc, t4_first_bad_mc, t4_parity, t4_clampc);
    endfunction

    initial begin
        ceil_code = g_dut.u_dut.LEVEL_CODE_MAX;
        $display("tb_ltrim: ceiling %0d", ceil_code);
        #1 rst_n = 1'b0;
        #10 rst_n = 1'b1;
        repeat (3) @(negedge clk);

        // mc target 40 at lc 32: m1 39; lc target 50: lc 49, mc tracked to 39 + 8 = 47, the
        // level 1 target 48: found inside the window shifted by 8 (39 .. 54 at the ceiling 63,
        // 37 .. 52 at 52): 12 + 12 + 8 comparisons; the fourth search, lc's window around 49
        // (41 .. 56; 37 .. 52), finds 49 again with mc tracked from 47: 8 more. The lc trials
        // are at and above 32.
        set4(47, 49, -1);
        trim(40, 40, 50, 39);
        check("window_inside", mc == 6'd47 && lc == 6'd49 && comparisons == 40 && t4_bad == 0 &&
              !reach_mc && !reach_lc, $sformatf("mc %0d lc %0d, %0d comparisons", mc, lc,
              comparisons));
        check("track_at_and_above_32", trk_n == 12 && trk_bad == 0 && trk_at > 0 &&
              trk_above > 0 && trk_below == 0, trk_text());

        // lc target 10: lc 9, the shift floor(-23 / 2) = -12 (a truncation would give -11), mc
        // tracked to 27, level 1's target 28: found in the window 19 .. 34 around the shifted
        // result (one around the unshifted 39, 31 .. 46, would hold 27 below its edge and fall
        // back to a full search: 8 more comparisons). The lc trials are at and below 32. The
        // fourth search finds 9 again in its window 1 .. 16: 40 comparisons in all.
        set4(27, 9, -1);
        trim(40, 40, 10, 39);
        check("window_shifted_down", mc == 6'd27 && lc == 6'd9 && comparisons == 40 && t4_bad == 0 &&
              !reach_mc && !reach_lc, $sformatf("mc %0d lc %0d, %0d comparisons", mc, lc,
              comparisons));
        check("track_below_32", trk_n == 12 && trk_bad == 0 && trk_at > 0 && trk_below > 0 &&
              trk_clamp0 == 0 && trk_clampc == 0, trk_text());

        // the result pair: aborted in the third search's first comparison, mc and lc are the
        // last pairs' results: lc the lc pair's mean, mc = clamp(m1 + floor((lc - 32) / 2))
        // (39 + 8 = 47 at lc 49; 39 - 12 = 27 at lc 9, a truncation would give 28)
        trim_limit(40, 40, 50, 39, 25);
        begin : result_pair
            reg ok_hi;
            integer mc_hi_seen, lc_hi_seen;
            ok_hi = !done_seen && mc == 6'd47 && lc == 6'd49;
            mc_hi_seen = mc; lc_hi_seen = lc;
            trim_limit(40, 40, 10, 39, 25);
            check("result_pair", ok_hi && !done_seen && mc == 6'd27 && lc == 6'd9,
                  $sformatf("lc 49: mc %0d lc %0d; lc 9: mc %0d lc %0d", mc_hi_seen,
                  lc_hi_seen, mc, lc));
        end

        // mc target 40 at lc 32, 20 (+ 8) once lc is 49: 27, below the shifted window: the
        // full search follows (12 + 12 + 4 + 12), then the fourth search's window (8)
        set4(27, 49, -1);
        trim(40, 20, 50, 39);
        check("window_below_edge", mc == 6'd27 && lc == 6'd49 && comparisons == 48 && t4_bad == 0 &&
              !reach_mc, $sformatf("mc %0d lc %0d, %0d comparisons", mc, lc, comparisons));

        // mc target 40 at lc 32, then 2 below the ceiling once lc is 39 (shift 3): above the
        // shifted window (34 .. 49 at either ceiling), the full search follows, then the
        // fourth search's window (8; its tracked mc clamped at the ceiling above lc 40)
        set4(ceil_code - 3, 39, -1);
        trim(40, ceil_code - 5, 40, 39);
        check("window_above_edge", mc == ceil_code - 3 && lc == 6'd39 && comparisons == 48 && t4_bad == 0 &&
              !reach_mc, $sformatf("mc %0d lc %0d, %0d comparisons", mc, lc, comparisons));

        // mc target 3 at lc 32 (m1 2), lc 19 (shift -7): the shifted result is clamped to 0,
        // the window starts at code 0, whose edge is the end of the range; level 1's target
        // there is 7 - 7 = 0 (unreachable): out of reach, and the search runs again in full
        // (12 more), until the abort. The lc search's trials below 32 clamp the tracked mc at 0.
        trim_limit(3, 7, 20, 2, 44);
        check("window_at_range_end", mc == 6'd0 && lc == 6'd19 && reach_mc && !reach_lc &&
              !done_seen && comparisons == 44, $sformatf("mc %0d lc %0d reach_mc %0d done %0d, %0d comparisons",
              mc, lc, reach_mc, done_seen, comparisons));
        check("track_clamped_at_0", trk_n == 12 && trk_bad == 0 && trk_clamp0 > 0, trk_text());

        // mc target at the ceiling: reached there (the code below it, m1); lc target 33, lc 32
        // (no shift); the third search's window is the top one, ending at the ceiling, and
        // finds it inside: 12 + 12 + 8, and the fourth search's window 8 more. The lc trials
        // above 32 clamp the tracked mc at the ceiling.
        set4(ceil_code - 1, 32, -1);
        trim(ceil_code, ceil_code, 33, ceil_code - 1);
        check("ceiling_reached", mc == ceil_code - 1 && lc == 6'd32 && comparisons == 40 && t4_bad == 0 &&
              !reach_mc && !reach_lc, $sformatf("mc %0d lc %0d, %0d comparisons", mc, lc,
              comparisons));
        check("track_clamped_at_ceiling", trk_n == 12 && trk_bad == 0 && trk_clampc > 0,
              trk_text());

        // mc target one above the ceiling: not reached at the ceiling, the first search
        // sets reach_mc and runs again, mc the ceiling (12 comparisons a pair; aborted at 24)
        trim_limit(ceil_code + 1, ceil_code + 1, 50, ceil_code, 24);
        check("mc_over_ceiling", mc == ceil_code && reach_mc && !reach_lc && !done_seen &&
              comparisons == 24, $sformatf("mc %0d reach_mc %0d done %0d, %0d comparisons",
              mc, reach_mc, done_seen, comparisons));

        // lc target at full scale: not reached at the ceiling, reach_lc, lc at the ceiling and
        // mc tracked to it (39 + floor((ceiling - 32) / 2), within the ceiling)
        trim_limit(40, 40, 64, 39, 36);
        check("lc_over_ceiling", lc == ceil_code && mc == tracked(39, ceil_code) && reach_lc &&
              !reach_mc && !done_seen && comparisons == 36 && trk_bad == 0,
              $sformatf("lc %0d mc %0d reach_lc %0d done %0d, %0d comparisons; %s", lc, mc,
              reach_lc, done_seen, comparisons, trk_text()));

        // mc target 40, then full scale once lc is 39: the shifted window's top edge, the full
        // search, not reached at the ceiling: reach_mc, mc at the ceiling (12 + 12, 4 in the
        // window at swap 0, 12), and again (12) until the abort
        trim_limit(40, 64, 40, 39, 52);
        check("window_then_over_ceiling", mc == ceil_code && lc == 6'd39 && reach_mc &&
              !done_seen && comparisons == 52, $sformatf("mc %0d lc %0d reach_mc %0d done %0d, %0d comparisons",
              mc, lc, reach_mc, done_seen, comparisons));

        // the fourth search, lc's window at level 0 with mc tracking from the third search's
        // result m3 at the lc pair's result q2: mc = clamp(m3 + floor((c - 32) / 2) - floor((q2
        // - 32) / 2)). mc target 40 at lc 32 (m1 39), lc target 50 (q2 49, shift 8, mc tracked
        // to 47); level 1's target then 42 + 8 = 50, so the third search moves mc to m3 = 49
        // (inside its window); lc's target in the fourth search 46: found at 45 inside the
        // window around 49 (41 .. 56; 37 .. 52 at the ceiling 52), mc = 49 + 6 - 8 = 47. Its
        // trial 46 gives mc 48 (49 + 7 - 8), where floor((c - q2) / 2), the other reference,
        // would give 47: the monitor counts such trials, and every trial must match.
        set4(49, 49, 46);
        trim(40, 42, 50, 39);
        check("lc_window_inside", done_seen && mc == 6'd47 && lc == 6'd45 && comparisons == 40 &&
              !reach_mc && !reach_lc, $sformatf("mc %0d lc %0d done %0d, %0d comparisons", mc,
              lc, done_seen, comparisons));
        check("track4_reference", t4_n == 8 && t4_bad == 0 && t4_parity > 0, t4_text());

        // lc's target in the fourth search above its window: mc target 40 (m1 39), lc target
        // 30 (q2 29, shift -2, mc 37; the third search keeps 37); lc's target then 45, above
        // the window 21 .. 36: its swap 0 search ends at the top edge (4) and the fourth search
        // runs again as a full tracked search (12): lc 44, mc 37 + 6 + 2 = 45; 48 comparisons.
        set4(37, 29, 45);
        trim(40, 40, 30, 39);
        check("lc_window_above_edge", done_seen && mc == 6'd45 && lc == 6'd44 &&
              comparisons == 48 && !reach_lc && t4_n == 16 && t4_bad == 0,
              $sformatf("mc %0d lc %0d done %0d, %0d comparisons; %s", mc, lc, done_seen,
              comparisons, t4_text()));
        // and below it (target 15): the bottom edge, the full tracked search: lc 14, mc 37 - 9
        // + 2 = 30
        set4(37, 29, 15);
        trim(40, 40, 30, 39);
        check("lc_window_below_edge", done_seen && mc == 6'd30 && lc == 6'd14 &&
              comparisons == 48 && !reach_lc && t4_n == 16 && t4_bad == 0,
              $sformatf("mc %0d lc %0d done %0d, %0d comparisons; %s", mc, lc, done_seen,
              comparisons, t4_text()));

        // the fourth search at the ceiling: mc target ceiling - h at lc 32, h = floor((ceiling -
        // 36) / 2) (13 at 63, 8 at 52): m1 ceiling - h - 1; lc target ceiling - 3 (q2 ceiling -
        // 4, shift h); the third search finds m3 = ceiling - 1 in the top window; lc's target in
        // the fourth search full scale: its window is the top one (ceiling - 15 .. ceiling, no
        // edge there), both swaps end at the ceiling, not reached: reach_lc, and the fourth
        // search runs again in full until the abort (12 + 12 + 8 + 8 + 12 + 12). lc the
        // ceiling, mc tracked to it: ceiling - 1 + 2, clamped at the ceiling.
        set4(ceil_code - 1, ceil_code - 4, 64);
        trim_limit(ceil_code - floor_half(ceil_code - 36), ceil_code - floor_half(ceil_code - 36),
                   ceil_code - 3, ceil_code - floor_half(ceil_code - 36) - 1, 64);
        check("lc4_over_ceiling", !done_seen && lc == ceil_code && mc == ceil_code && reach_lc &&
              !reach_mc && comparisons == 64 && t4_n == 32 && t4_bad == 0 && t4_clampc > 0,
              $sformatf("mc %0d lc %0d reach_lc %0d reach_mc %0d done %0d, %0d comparisons; %s",
              mc, lc, reach_lc, reach_mc, done_seen, comparisons, t4_text()));

        // the swaps 4 codes either side (8 apart, within 35): converged, the mean cancels it
        // (mc swaps 51 and 43 in the third search, mean 47; lc 53 and 45, mean 49)
        k_off = 4;
        set4(47, 49, -1);
        trim(40, 40, 50, 39);
        check("swap_within_tolerance", done_seen && mc >= 6'd46 && mc <= 6'd48 && lc >= 6'd48 &&
              lc <= 6'd50 && !swap_mc && !swap_lc && comparisons == 40 && t4_bad == 0,
              $sformatf("mc %0d lc %0d swap_mc %0d swap_lc %0d, %0d comparisons", mc, lc,
              swap_mc, swap_lc, comparisons));
        // 12 codes either side (24 apart, within 35), about a 3 sigma offset at a - b: the
        // first swap 0 result 51, the swap 1 result 27 (mean 39); lc 41 and 17 (mean 29, shift
        // -2). Each swap's third search has its own window around its own shifted first result
        // (49: 41 .. 56, or 37 .. 52 at the ceiling 52; 25: 17 .. 32), which holds it (49 and
        // 25, mean 37): 12 + 12 + 8 comparisons. One window around the mean (29 .. 44) would
        // end the swap 0 search at its top edge and fall back to a full search. The fourth
        // search likewise has a window per swap around that swap's lc result (41: 33 .. 48;
        // 17: 9 .. 24), which holds it (41 and 17 again, mean 29), 8 comparisons: one window
        // around the mean (21 .. 36) would end its swap 0 search at its top edge.
        k_off = 12;
        set4(37, 29, -1);
        trim(40, 40, 30, 39);
        check("window_per_swap", done_seen && mc == 6'd37 && lc == 6'd29 && !swap_mc &&
              !swap_lc && !reach_mc && !reach_lc && comparisons == 40 && trk_bad == 0,
              $sformatf("mc %0d lc %0d swap_mc %0d swap_lc %0d done %0d, %0d comparisons; %s", mc,
              lc, swap_mc, swap_lc, done_seen, comparisons, trk_text()));
        check("lc_window_per_swap", done_seen && lc == 6'd29 && comparisons == 40 &&
              t4_n == 8 && t4_bad == 0, $sformatf("lc %0d, %0d comparisons; %s", lc,
              comparisons, t4_text()));
        // 18 codes either side (36 apart, beyond 35): the mc pair runs again, swap_mc
        k_off = 18;
        trim_limit(30, 30, 30, 29, 24);
        check("swap_beyond_tolerance", !done_seen && swap_mc && !swap_lc && !reach_mc &&
              comparisons == 24, $sformatf("swap_mc %0d swap_lc %0d done %0d, %0d comparisons",
              swap_mc, swap_lc, done_seen, comparisons));
        k_off = 0;

        check("levels_0_and_1", bad_select == 0, $sformatf("%0d busy cycles with another level or sel", bad_select));
        check("never_above_ceiling", code_max_seen == ceil_code,
              $sformatf("highest code %0d, ceiling %0d", code_max_seen, ceil_code));

        $display("checks %0d failed %0d", checks, failed);
        if (failed != 0) $fatal(1, "tb_ltrim: %0d checks failed", failed);
        $finish;
    end

endmodule

`default_nettype wire
