// tl_ltrim: level trim, 6-bit successive approximation of the MSB and LSB DAC codes mc and lc
// on the comparator's decisions at static levels (trimlevel: architecture, Calibration and trim).
//
// Ports
//   clk         in   160 MHz logic clock, rising edge
//   rst_n       in   reset, active low, asynchronous assertion, release synchronised to clk;
//                    mc and lc reset to mid-scale 32
//   start       in   one-cycle pulse: begin a trim (ignored while busy)
//   abort       in   one-cycle pulse: stop at once; mc and lc go to the results of their last
//                    finished pairs (mid-scale 32 for a code whose search has not finished one;
//                    after an lc pair, mc is its search's tracked code at that pair's lc)
//   tol_mc[7:0] in   swap tolerance of an mc pair (codes, tl_regs SWAP_TOL): a pair converges
//                    when its two results differ by at most this
//   tol_lc[7:0] in   swap tolerance of an lc pair (codes, tl_regs SWAP_TOL_LC)
//   busy        out  high from start to done or abort
//   done        out  one-cycle pulse: every search converged, mc and lc hold the results
//   reach_mc    out  sticky from start: an mc pair ended with both searches at 0 or both at
//                    the ceiling LEVEL_CODE_MAX (the target not reached there)
//   reach_lc    out  sticky from start: an lc pair likewise
//   swap_mc     out  sticky from start: an mc pair's two results differed by more than tol_mc
//   swap_lc     out  sticky from start: an lc pair's two results differed by more than tol_lc
//   mc[5:0]     out  MSB DAC code: the trial code while its search runs (at most
//                    LEVEL_CODE_MAX), the tracked code while an lc search runs (search 2:
//                    m1 + floor((lc - 32) / 2); search 4: m3 + floor((lc - 32) / 2) -
//                    floor((q2 - 32) / 2); clamped to 0 .. LEVEL_CODE_MAX), else the result
//   lc[5:0]     out  LSB DAC code: the trial code while its search runs, else the result
//   level[1:0]  out  static level L that the data path must hold while busy (1 or 0)
//   sel[2:0]    out  sense select: 2 + L while busy (the pads' differential pad_p - pad_n
//                    against level L's target (t_L - t_(3-L)) / 3), else 0
//   swap        out  comparator input swap of the search under way, 0 when idle
//   req         out  comparison request to tl_cmpctl
//   cmp_done    in   tl_cmpctl: decision ready (one-cycle pulse)
//   cmp_d       in   tl_cmpctl: d = out_p ^ swap, 1 when the pads' differential level is
//                    above its target
//
// Parameter
//   LEVEL_CODE_MAX  ceiling of mc and lc, 15 .. 63 (the window search needs 16 codes); 63, the
//                   DAC's full scale: the devices that conduct allow every code. tx_drv's header
//                   (Figures, the ceiling's headroom; blk_drv_sleep bench, level 3, z 4, tap 0,
//                   extracted tx_drv of commit b6c3f5f) gives the conducting side of each main
//                   output pair VCE 0.596 V at code 63 at ss (0.624 tt, 0.649 ff, 0.642 ss_cold;
//                   0.659, 0.687, 0.710, 0.707 at code 52), against a floor of 0.44 V (the kit
//                   model's 0.4 V, the 8 samples' 20 mV spread and as much again); z 4 is the
//                   lowest z trained at any corner (ff) and a lower z leaves less VCE, a tap code
//                   above 0 lifts every output VCE, so that case bounds the static ones. Only the
//                   tap pair with its tail off (tap code 0), which carries nothing, falls under
//                   0.4 V; the ceiling is set from the devices that conduct. No code above it is
//                   driven: the trim searches 0 .. LEVEL_CODE_MAX, and tl_top clamps the OVR_MC
//                   and OVR_LC overrides to it. At 63 neither clamp can act (a 6-bit code holds
//                   nothing above 63); both stay for a lower ceiling, and the RTL benches of the
//                   level trim and of the overrides run at the default and again at a ceiling
//                   of 52 given as a parameter (tests/test_rtl_ltrim.py, tests/test_rtl_ovr.py),
//                   where a trial, a result and an override above the ceiling exist and must be
//                   driven as it.
//
// The ceiling's history: the output pairs' VCE headroom. The kit's npn13G2 is valid for VCE
// 0.4 .. 2.0 V, and every npn13G2 must keep VCE in 0.4 .. 1.6 V (trimlevel: architecture and
// block contracts, Signal levels). Before tx_drv's sleep fix, with mc = lc = 63 and tap code 0
// at the static levels, tx_drv's output HBTs fell to VCE 0.381 .. 0.401 V at tt and 0.362 ..
// 0.380 V at ff over 8 mismatch samples (outstage bench, extracted tx_drv, commit 717f54b). The
// worst device was a tap pair (qotlp or qotln) with its tail off. One-off sweeps of the
// outstage bench's final deck on that netlist (static levels 0 .. 3, mc = lc = code, tap 0,
// without mismatch; working tree of branch clamp on 8c4f519) gave VCE min (V), every output
// HBT, the off tap pairs among them:
//   | corner, z          | code 48 | 50    | 52    | 54    | 56    | 63    |
//   | tt, z 14           | 0.469   | 0.458 | 0.447 | 0.435 | 0.424 | 0.385 |
//   | tt, z 16           | 0.482   | 0.471 | 0.460 | 0.449 | 0.438 | 0.399 |
//   | ff, z 4            | 0.457   | 0.444 | 0.432 | 0.420 | 0.408 | 0.365 |
//   | ff, z 6            | 0.472   | 0.460 | 0.448 |       |       |       |
//   | ss, z 25           |         |       | 0.481 |       |       | 0.425 |
//   | ss, z 27           |         |       | 0.492 |       |       | 0.437 |
//   | ss_cold, z 23      |         |       | 0.533 |       |       | 0.475 |
//   | ss_cold, z 25      |         |       | 0.544 |       |       | 0.488 |
// and the ceiling was 52 (0.432 V at ff, z 4). The outstage bench prints the smallest VCE of
// every output HBT at the ceiling as vce_min_cmax_v (benches/outstage.py: mc = lc =
// LEVEL_CODE_MAX, tap 0; a printed figure of the bench, not a row of the specification); at 63
// it takes in the off tap pairs, so it may sit under 0.4 V with every conducting device above
// it (not re-run at 63 here). The trained codes lie well below the ceiling: at ss_cold, where
// the codes run highest, the mismatch bench at the ceiling 63 (signoff sim signoff/trimlevel.toml
// mismatch --corner ss_cold, commit fc7c5d4, 8 samples) trained z 23 .. 25, mc 35 .. 40 and lc
// 36 .. 39, every code 23 or more under the ceiling, with rlm_trimmed 0.9682 (sample 3) ..
// 0.9968 (0.9682 at sample 3 also in the clean-clone CI run of bedceac, at the ceiling 52: the
// README's results).
//
// What the trim sets. pad_p - pad_n at static level L is -k s_L (s_L = S, D, -D, -S for
// L = 0 .. 3; S = IM + IL, D = IM - IL, the MSB and LSB pairs' currents; k = R_t R' / (2 R_t +
// R'), R_t the 50 ohm termination, R' the far end plus both coils). tx_sense reads it against
// the ladder's differential targets (t_L - t_(3-L)) / 3, -0.18 and -0.06 of vcc for levels 0
// and 1: equal levels need S = 3 D, IM = 2 IL, whatever k is (trimlevel: architecture,
// Calibration and trim). Level 1 (-k D) is set by mc, level 0 (-k S) by lc with mc tracking;
// levels 2 and 3 are their mirror and are not trimmed.
//
// Searches, in order:
//   1. mc at level 1, lc held at mid-scale 32: m1, the pair's result (mean, below).
//   2. lc at level 0, mc tracking it at half rate: while lc's trial code is c, mc = clamp(m1 +
//      floor((c - 32) / 2), 0, LEVEL_CODE_MAX). After the pair, lc is its mean q2 and mc =
//      clamp(m1 + floor((q2 - 32) / 2)).
//   3. mc at level 1 again (at lc q2), a window search: each swap's window is centred on its
//      own result of search 1 shifted by the same floor((q2 - 32) / 2). Its result: m3.
//   4. lc at level 0 again, a window search, mc tracking it at half rate from m3: while lc's
//      trial code is c, mc = clamp(m3 + floor((c - 32) / 2) - floor((q2 - 32) / 2), 0,
//      LEVEL_CODE_MAX) (mc = m3 at c = q2); each swap's window is centred on its own result
//      of search 2. After the pair, lc is its mean and mc that mean's tracked code.
// Why it converges: the MSB DAC's step bM is twice the LSB's bL (tx_drv's level-trim scale),
// so one lc code with half an mc code moves D by bL - bM / 2 = 0 and S by bL + bM / 2 = 2 bL.
// Search 2 therefore moves level 0 alone, with level 1 held where search 1 put it, and search
// 3 takes up the floor's rounding (at most half an mc code at level 1), the curves' departure
// from that ratio and an error of search 1 (noise, the offset pair's rounding: one code).
// Search 3 moves mc alone, so it moves S with D by an MSB step a code: after it D is set by its own
// last search but S carries search 3's correction (search 1's error ends up in S, lc two codes from
// its noiseless value: docs/failures.md, "LOGIC: the level codes one search-1 code away"). Search 4
// holds D as search 3 set it and sets S again: after it both D and S are set by their own last
// search, and the correction that search 4 makes (about one lc code, with half an mc code, per mc
// code that search 3 moved) leaves D where search 3 set it. Searching one code per read instead (lc
// alone at level 0, or mc at level 0 and lc at level 1) fails: S and D both move by the same amount
// per unit of IL, so each search moves the other read's error and the passes never settle
// (docs/failures.md, S24-RFAR).
// The fourth search's tracking reference: mc = m3 + floor((c - 32) / 2) - floor((q2 - 32) / 2) is
// search 2's tracking from m1' = m3 - floor((q2 - 32) / 2): every (mc, lc) it drives lies on the
// lattice of search 2's (mc - floor((lc - 32) / 2) constant), so mc steps at the same parity of lc,
// and D, which a lone lc code lowers by bL, takes the same pattern along lc (at odd lc - 32 half an
// mc step below its value at even). With m3 = search 2's tracked mc (search 3 changed nothing)
// search 4 drives at every lc the mc that search 2 drove there, and with no noise it ends where
// search 2 did. floor((c - q2) / 2) instead would, for odd q2 - 32, pair the codes the other way: a
// lattice search 2 never drove, D half an mc step off at the other parity, and an lc one code from
// search 2's with no correction to make. tl.plant.ideal_codes models it so (m1').
// Code per mV at the pads' differential (tl.plant's curves at the ideal codes): mc at level 1 2.34
// (ss, ss_cold) to 2.67 (ff) mV a code, 2.51 tt; lc in searches 2 and 4, mc tracking, the same 2.34
// to 2.67 mV a code on average over two codes (one code moves lc alone, about 1.2 mV, the next lc
// and mc, about 3.5 mV): about 0.4 codes per mV both. These are from PROVISIONAL plant files (the
// model bench's plant files of commit c035baf, each corner, with the pad_n fields taken as pad_p's
// mirror, pad_n[L] = pad_p[3 - L], and the new ladder taps) until the characterisation writes the
// pad_n curves; they are to be taken again from its files.
//
// d = 1 (the pads' differential level above its target) means the level is too small (levels
// 0 and 1 are negative), so the code is too low: from the MSB, set the trial bit, compare,
// keep it when d = 1. A trial code above the ceiling is
// driven, and compared, as the ceiling itself, and a result above it counts as the ceiling:
// the searches keep their comparison counts, and a target not reached at the ceiling ends the
// search there. Each search runs with swap 0 (c0) and swap 1 (c1) and takes
// (c0 + c1 + 1) / 2, the mean rounded up, as the code's result. A pair converges when c0 and
// c1 are within the code's tolerance of each other and not both at one end of the range
// (c0 = c1 = LEVEL_CODE_MAX, the target not reached at the ceiling, or c0 = c1 = 0: out of
// reach). A pair that has not converged sets its cause (reach_mc or reach_lc, swap_mc or
// swap_lc), keeps its mean as the code's result and runs again as a full 6-bit search (both
// swaps): the trim ends when the last search converges, or on the sequencer's time-out, which
// reads the causes (tl_seq). A comparator stuck at one output ends the searches of a pair at 0
// and at the ceiling: swap_mc on the first search. A rerun of the second search tracks from
// the same m1; a rerun of the fourth, from the same m3 and q2.
// The first two searches are full 6-bit searches (6 comparisons each way). The third, which
// only corrects mc for the lc just found, is a 4-bit search each way over 16 codes: the swap 0
// search's window starts 8 below the first mc pair's swap 0 result shifted by floor((lc - 32)
// / 2), the swap 1 search's 8 below its swap 1 result shifted likewise (each shifted result
// clamped to 0 .. LEVEL_CODE_MAX, each window moved inside 0 .. LEVEL_CODE_MAX), and the first
// trial of each is that shifted result itself (4 comparisons each way). Each swap has its own
// window because the comparator's offset is common to both mc pairs: a swap's result in the
// third search differs from its shifted result in the first by the rounding alone, while the
// two swaps' results lie the offset apart either side of the mean (at 3 sigma, 30 mV at a - b
// with the provisional 10 mV sigma of tl_regs' header, about 13 codes of mc each way at 2.34
// mV a code), so a window around the mean would not hold them. When either of its swapped
// results ends at an edge of its window that is not an end of the code range, the target may
// lie outside it, and the third search starts again as a full 6-bit search (both swaps).
// The fourth, which only corrects lc for the mc of the third, is likewise a 4-bit search each
// way over 16 codes of lc: each swap's window starts 8 below that swap's lc result of search 2
// (moved inside 0 .. LEVEL_CODE_MAX; no shift: lc itself is searched), its first trial that
// result (4 comparisons each way; the offset puts the two swaps' lc results apart as it does
// mc's, about 13 codes each way at 3 sigma); the same edge rule sends it to a full 6-bit
// search with the same tracking (both swaps). A healthy trim: 12 + 12 + 8 + 8 = 40
// comparisons; with both window searches sent to full searches at their swap 1 edge: 12 + 12
// + (8 + 12) + (8 + 12) = 64.

`timescale 1ns / 1ps
`default_nettype none

module tl_ltrim #(
    parameter [5:0] LEVEL_CODE_MAX = 6'd63   // ceiling of mc and lc (header): 15 .. 63
) (
    input  wire       clk,
    input  wire       rst_n,
    input  wire       start,
    input  wire       abort,
    input  wire [7:0] tol_mc,
    input  wire [7:0] tol_lc,
    output reg        busy,
    output reg        done,
    output reg        reach_mc,
    output reg        reach_lc,
    output reg        swap_mc,
    output reg        swap_lc,
    output wire [5:0] mc,
    output wire [5:0] lc,
    output wire [1:0] level,
    output wire [2:0] sel,
    output reg        swap,
    output reg        req,
    input  wire       cmp_done,
    input  wire       cmp_d
);

    localparam [5:0] MID  = 6'b100000;  // first trial and mid-scale
    localparam [5:0] CEIL = LEVEL_CODE_MAX;

    localparam [1:0] SRCH_MC1 = 2'd0;   // mc at level 1
    localparam [1:0] SRCH_LC  = 2'd1;   // lc at level 0, mc tracking
    localparam [1:0] SRCH_MC2 = 2'd2;   // mc at level 1 again, the window
    localparam [1:0] SRCH_LC2 = 2'd3;   // lc at level 0 again, the window, mc tracking

    localparam [5:0] WIN_MID  = 6'd8;   // first trial of the window search (its MSB)
    localparam [5:0] WIN_TOP  = 6'd15;  // last offset of the window
    localparam [5:0] WIN_HALF = 6'd8;   // the window starts this far below the first result
    localparam [5:0] BASE_TOP = CEIL - WIN_TOP;  // highest window start: the window ends at CEIL

    reg [1:0] srch;                     // search under way
    reg       win;                      // the search under way is the window search
    reg [5:0] base;                     // first code of the window (0 in a full search)
    reg [5:0] off;                      // trial offset from base (the trial code in a full search)
    reg [5:0] mask;                     // bit of off under trial, one-hot
    reg [5:0] c0;                       // result (code) of the swap 0 search
    reg [5:0] r0;                       // the first mc pair's swap 0 result (its window's centre)
    reg [5:0] r1;                       // the first mc pair's swap 1 result
    reg [5:0] m1;                       // the first mc pair's result (mean): search 2's origin
    reg [5:0] l0;                       // the lc pair's swap 0 result (search 4's window centre)
    reg [5:0] l1;                       // the lc pair's swap 1 result
    reg [5:0] q2;                       // the lc pair's result (mean): search 4's reference
    reg [5:0] m3;                       // the mc window pair's result: search 4's origin
    reg [5:0] mc_r;
    reg [5:0] lc_r;

    wire       on_lc   = (srch == SRCH_LC) || (srch == SRCH_LC2);
    wire       last    = (srch == SRCH_LC2);               // the fourth search
    wire [5:0] trial   = base + off;                       // trial code of the search (0 .. 63)
    wire [5:0] code    = (trial > CEIL) ? CEIL : trial;    // the code driven: never above CEIL
    wire [5:0] dec_off = cmp_d ? off : (off & ~mask);      // keep the trial bit when d = 1
    wire [5:0] dec_raw = base + dec_off;                   // this search's result, as a code
    wire [5:0] decided = (dec_raw > CEIL) ? CEIL : dec_raw;
    wire [6:0] sum     = {1'b0, c0} + {1'b0, decided} + 7'd1;
    wire [5:0] mean    = sum[6:1];                         // never above CEIL
    wire       out     = (c0 == decided) && (c0 == 6'd0 || c0 == CEIL);
    wire [5:0] apart   = (c0 > decided) ? c0 - decided : decided - c0;
    wire       too_far = {2'd0, apart} > (on_lc ? tol_lc : tol_mc);
    // a window result at an edge of the window that is not an end of the code range: the
    // target may lie outside the window
    wire       at_edge = win && ((dec_off == 6'd0 && base != 6'd0) ||
                                 (dec_off == WIN_TOP && base != BASE_TOP));
    // window start of a swap's third search: WIN_HALF below that swap's first mc result,
    // within 0 .. BASE_TOP
    function automatic [5:0] win_start(input [5:0] first);
        win_start = (first < WIN_HALF) ? 6'd0 :
                    (first - WIN_HALF > BASE_TOP) ? BASE_TOP : first - WIN_HALF;
    endfunction
    // floor((c - 32) / 2), any c in 0 .. 63 (-16 .. 15)
    function automatic signed [7:0] half(input [5:0] c);
        half = $signed({2'b00, c} - 8'sd32) >>> 1;
    endfunction
    // mc tracking lc: clamp(from + floor((c - 32) / 2) - floor((at - 32) / 2), 0, CEIL), mc =
    // from at lc = at; the MSB DAC's step is twice the LSB's, so level 1's differential level
    // k (IM - IL) stays put. Search 2: from m1, ref 32; search 4: from m3, at q2 (header).
    function automatic [5:0] track(input [5:0] from, input [5:0] c, input [5:0] at);
        reg signed [7:0] t;
        begin
            t     = $signed({2'b00, from}) + half(c) - half(at);
            track = (t < 0) ? 6'd0 : (t > $signed({2'b00, CEIL})) ? CEIL : t[5:0];
        end
    endfunction
    wire [5:0] t_from    = last ? m3 : m1;              // the tracking of the search under way
    wire [5:0] t_ref     = last ? q2 : MID;
    wire [5:0] win_base0 = win_start(track(r0, mean, MID)); // at the lc pair's end: lc = mean
    // the swap 1 search's window: in the third search around r1 shifted to lc_r (= q2), in the
    // fourth around the lc pair's swap 1 result
    wire [5:0] win_base1 = last ? win_start(l1) : win_start(track(r1, lc_r, MID));

    assign mc    = !busy ? mc_r : (on_lc ? track(t_from, code, t_ref) : code);
    assign lc    = (busy && on_lc) ? code : lc_r;
    assign level = on_lc ? 2'd0 : 2'd1;
    assign sel   = busy ? {1'b0, level} + 3'd2 : 3'd0;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            busy      <= 1'b0;
            done      <= 1'b0;
            reach_mc  <= 1'b0;
            reach_lc  <= 1'b0;
            swap_mc   <= 1'b0;
            swap_lc   <= 1'b0;
            srch      <= SRCH_MC1;
            win       <= 1'b0;
            base      <= 6'd0;
            off       <= MID;
            mask      <= MID;
            c0        <= 6'd0;
            r0        <= MID;
            r1        <= MID;
            m1        <= MID;
            l0        <= MID;
            l1        <= MID;
            q2        <= MID;
            m3        <= MID;
            mc_r      <= MID;
            lc_r      <= MID;
            swap      <= 1'b0;
            req       <= 1'b0;
        end else begin
            done <= 1'b0;
            if (abort) begin                            // the results of the last pairs
                busy      <= 1'b0;
                win       <= 1'b0;
                base      <= 6'd0;
                off       <= MID;
                swap      <= 1'b0;
                req       <= 1'b0;
            end else if (!busy) begin
                if (start) begin
                    busy      <= 1'b1;
                    reach_mc  <= 1'b0;
                    reach_lc  <= 1'b0;
                    swap_mc   <= 1'b0;
                    swap_lc   <= 1'b0;
                    srch      <= SRCH_MC1;
                    win       <= 1'b0;
                    base      <= 6'd0;
                    off       <= MID;
                    mask      <= MID;
                    lc_r      <= MID;
                    swap      <= 1'b0;
                    req       <= 1'b1;
                end
            end else if (cmp_done) begin
                if (!mask[0]) begin                     // next bit of this search
                    off       <= dec_off | (mask >> 1);
                    mask      <= mask >> 1;
                end else if (at_edge) begin             // window too narrow: a full search
                    win       <= 1'b0;
                    base      <= 6'd0;
                    off       <= MID;
                    mask      <= MID;
                    swap      <= 1'b0;
                end else if (!swap) begin               // swap 0 done: again, swapped
                    c0        <= decided;
                    if (win) base <= win_base1;         // the swap 1 search's own window
                    off       <= win ? WIN_MID : MID;
                    mask      <= win ? WIN_MID : MID;
                    swap      <= 1'b1;
                end else begin                          // pair done: the mean
                    if (on_lc) begin
                        lc_r <= mean;
                        mc_r <= track(t_from, mean, t_ref); // mc tracked to the lc found
                    end else begin
                        mc_r <= mean;
                    end
                    if (out || too_far) begin           // not converged: the causes, again
                        if (on_lc) begin
                            reach_lc  <= reach_lc | out;
                            swap_lc   <= swap_lc | too_far;
                        end else begin
                            reach_mc  <= reach_mc | out;
                            swap_mc   <= swap_mc | too_far;
                        end
                        win       <= 1'b0;
                        base      <= 6'd0;
                        off       <= MID;
                        mask      <= MID;
                        swap      <= 1'b0;
                    end else if (last) begin    // the last search converged
                        busy      <= 1'b0;
                        done      <= 1'b1;
                        swap      <= 1'b0;
                        req       <= 1'b0;
                        srch      <= SRCH_MC1;
                        win       <= 1'b0;
                        base      <= 6'd0;
                        off       <= MID;
                    end else if (srch == SRCH_MC2) begin // the fourth search: lc's window
                        m3        <= mean;              // its tracking's origin
                        srch      <= SRCH_LC2;
                        win       <= 1'b1;
                        base      <= win_start(l0);     // the swap 0 search's own window
                        off       <= WIN_MID;
                        mask      <= WIN_MID;
                        swap      <= 1'b0;
                    end else if (srch == SRCH_LC) begin // the third search: the window
                        l0        <= c0;                // the lc pair's results
                        l1        <= decided;
                        q2        <= mean;
                        srch      <= SRCH_MC2;
                        win       <= 1'b1;
                        base      <= win_base0;         // the swap 0 search's own window
                        off       <= WIN_MID;
                        mask      <= WIN_MID;
                        swap      <= 1'b0;
                    end else begin                      // the lc search, at level 0
                        r0        <= c0;                // the first mc pair's results
                        r1        <= decided;
                        m1        <= mean;
                        srch      <= SRCH_LC;
                        base      <= 6'd0;
                        off       <= MID;
                        mask      <= MID;
                        swap      <= 1'b0;
                    end
                end
            end
        end
    end

endmodule

`default_nettype wire
