// tl_cmpctl: comparator timing of the calibration loops. It waits for the sense inputs to
// settle after whatever changed, gives tx_cmp one clock pulse, samples its decision and hands
// the loop d = out_p ^ swap ("a is above b", trimlevel: architecture, Calibration and trim).
//
// Ports
//   clk             in   160 MHz logic clock, rising edge
//   rst_n           in   reset, active low, asynchronous assertion, release synchronised to clk
//   req             in   a comparison is wanted; held high by the loop until done, and lowered
//                        or kept high (for the next comparison) on the cycle after done
//   z[4:0]          in   termination code driven to the analog side
//   mc[5:0]         in   MSB DAC code driven
//   lc[5:0]         in   LSB DAC code driven
//   sel[2:0]        in   tx_sense select driven
//   swap            in   tx_sense swap driven; also the swap the decision is made with
//   level[1:0]      in   static level the data path is asked for (the plane streams follow
//                        LEVEL_LATENCY cycles later at most)
//   wait_code[7:0]  in   cycles (6.25 ns) a comparison waits after a step of mc or lc by 16
//                        codes or more
//   wait_z[7:0]     in   cycles it waits after a step of z by 16 codes or more
//   wait_halve[7:0] in   cycles taken off wait_code and wait_z for each halving of the step
//                        below 16 codes (8 to 15 codes: one, 4 to 7: two, 2 to 3: three,
//                        1: four), never below 0
//   wait_sel[7:0]   in   cycles it waits after a change of sel
//   wait_swap[7:0]  in   cycles it waits after a change of swap
//   wait_level[7:0] in   cycles it waits after the plane streams change static level
//   cmp_out         in   tx_cmp out_p, decided within HIGH_CYCLES x 6.25 ns of cmp_clk rising
//   cmp_dec         in   tx_cmp dec: high once the latch has regenerated (its two internal
//                        outputs differ), low while cmp_clk is low (reset)
//   cmp_clk         out  comparator clock, registered; low when idle, high for HIGH_CYCLES
//                        cycles per comparison (clk160 divided, only while a loop compares),
//                        longer while it waits for cmp_dec
//   done            out  one-cycle pulse: d holds the new decision
//   d               out  decision of the last comparison, out_p ^ swap
//   nodec           out  no decision: a comparison is waiting for cmp_dec (cmp_clk held high
//                        past HIGH_CYCLES with cmp_dec low), or cmp_dec is high with cmp_clk
//                        low when a comparison is due (a decision that never resets); cleared
//                        by the next decision or when req falls
//
// Waits: each of the five causes (code, z, sel, swap, level) has an age, the cycles since its
// input last changed (seen on an edge by comparing with the value of the edge before,
// saturating at 511). cmp_clk rises on the first edge with req high where no input changed and
// every age has reached its wait (the level's wait plus LEVEL_LATENCY), so the comparison
// waits for the slowest of the causes that changed, and a cause that did not change costs no
// time. A code step settles through the sense path as a first-order step does, in a time that
// grows with the log of the step: the wait of a code (mc, lc taken together, or z) is its
// full wait less wait_halve per halving of the step (the mc step plus half the lc step, the
// LSB pair carrying half the MSB pair's current; tl_ltrim's lc search moves both, mc half as
// far as lc, and the pads move by the sum), and a second step before the
// first has settled keeps the first's remaining wait if longer. A change on an edge is seen on
// the next edge, so cmp_clk rises wait + 2 cycles after
// the change of a code, sel or swap (wait 0 still gives 2), and wait + LEVEL_LATENCY + 2 cycles
// after the loop asks for a new level, which is at least wait + 2 after the plane streams
// change. From reset the ages start at 0 and the code and z waits at 0 (the sequencer's bias
// step comes before any comparison).
// cmp_out is sampled on the edge that lowers cmp_clk, HIGH_CYCLES cycles after it rose, while
// the comparator still holds its decision, and only when cmp_dec is high on that edge: with
// cmp_dec low, cmp_clk stays high and the comparison waits for it (nodec high) for as long as
// the loop asks (the sequencer's time-out ends the step, tl_seq). A comparison starts only
// with cmp_dec low (the comparator in reset): a dec that never falls is no decision either.
// A request withdrawn while cmp_clk is high (the loop aborted) ends the comparison without
// done.

`timescale 1ns / 1ps
`default_nettype none

module tl_cmpctl #(
    parameter integer HIGH_CYCLES   = 2,    // cycles cmp_clk stays high; legal 2..15
    parameter integer LEVEL_LATENCY = 2     // cycles from a change of level to the plane
                                            // streams' change, at most; legal 0..255
) (
    input  wire       clk,
    input  wire       rst_n,
    input  wire       req,
    input  wire [4:0] z,
    input  wire [5:0] mc,
    input  wire [5:0] lc,
    input  wire [2:0] sel,
    input  wire       swap,
    input  wire [1:0] level,
    input  wire [7:0] wait_code,
    input  wire [7:0] wait_z,
    input  wire [7:0] wait_halve,
    input  wire [7:0] wait_sel,
    input  wire [7:0] wait_swap,
    input  wire [7:0] wait_level,
    input  wire       cmp_out,
    input  wire       cmp_dec,
    output reg        cmp_clk,
    output reg        done,
    output reg        d,
    output reg        nodec
);

    localparam [8:0] AGE_MAX = 9'd511;

    reg [4:0] z_q;
    reg [5:0] mc_q;
    reg [5:0] lc_q;
    reg [2:0] sel_q;
    reg       swap_q;
    reg [1:0] level_q;
    reg [8:0] age_code, age_z, age_sel, age_swap, age_level;
    reg [8:0] need_code, need_z;        // waits of the last code and z steps (cycles)
    // Timing (the flow's slow corner): a code step's wait is taken in two cycles. At the change
    // the two steps' sizes and the earlier step's remaining wait are registered (step_mc_q,
    // step_lc_q, left_q; pend set); the next cycle picks need_code from them. pend holds
    // `settled` low for that cycle, and every code wait is 12 cycles or more, so no comparison
    // starts sooner than before: the waits and the cycle counts are those of the one-cycle
    // form. (In one cycle, tl_ltrim's trial, its mc tracking and the step's sum, thresholds and
    // pick missed setup by 0.12 ns at the slow corner: flow bench of the clean-clone run of
    // ffbc1a8.)
    reg [5:0] step_mc_q, step_lc_q;     // the last code change's step sizes
    reg [8:0] left_q;                   // the wait left of the step before it, at the change
    reg       pend;                     // need_code is taken at the next edge
    reg       high;                     // cmp_clk is high: a comparison under way
    reg [3:0] cnt;

    wire chg_code  = (mc != mc_q) || (lc != lc_q);
    wire chg_z     = (z != z_q);
    wire chg_sel   = (sel != sel_q);
    wire chg_swap  = (swap != swap_q);
    wire chg_level = (level != level_q);

    wire [8:0] need_level = {1'b0, wait_level} + LEVEL_LATENCY[8:0];

    function automatic [5:0] distance(input [5:0] a, input [5:0] b);
        distance = (a > b) ? a - b : b - a;
    endfunction

    // The wait of a fresh step for each count of halvings h = 0..4: the full wait less
    // wait_halve per halving, not below 0. These and the waits below come from the registers
    // alone, beside the path of the codes, so that a code step only picks one of five (timing:
    // the product, the differences and the comparisons are off the path from the loops' codes
    // to need_code).
    function automatic [8:0] less_halves(input [7:0] full, input [2:0] h);
        reg [10:0] cut;
        begin
            cut         = {3'd0, wait_halve} * h;
            less_halves = ({3'd0, full} > cut) ? {1'b0, full - cut[7:0]} : 9'd0;
        end
    endfunction

    // the new wait of a step for each count of halvings: its fresh wait, or the earlier step's
    // remaining wait if longer (also from the registers alone)
    function automatic [8:0] keep_longer(input [8:0] fresh, input [8:0] need, input [8:0] age);
        reg [8:0] left;
        begin
            left        = (need > age) ? need - age : 9'd0;
            keep_longer = (left > fresh) ? left : fresh;
        end
    endfunction

    function automatic [8:0] longer(input [8:0] fresh, input [8:0] left);
        longer = (left > fresh) ? left : fresh;
    endfunction

    // the step picks by its halvings below 16 codes (0 for 16 or more, 4 for one code), from
    // the thresholds it reaches (step >= 16, 8, 4, 2)
    function automatic [8:0] step_need(input ge16, input ge8, input ge4, input ge2,
                                       input [8:0] n0, input [8:0] n1, input [8:0] n2,
                                       input [8:0] n3, input [8:0] n4);
        step_need = ge16 ? n0 : ge8 ? n1 : ge4 ? n2 : ge2 ? n3 : n4;
    endfunction

    wire [5:0] step_mc  = distance(mc, mc_q);
    wire [5:0] step_lc  = distance(lc, lc_q);
    // the wait the pending step leaves at the change (for a change that follows at once)
    // the LSB pair carries half the MSB pair's current: an lc step moves a pad half as far as
    // the same mc step, so it counts as half as many codes. The DAC step is the sum of the
    // two: tl_ltrim's lc search steps mc by half the lc step in the same direction (mc
    // tracking lc), and the pads then move by both (at level 0, S = IM + IL), so the larger
    // alone would take one halving too many; the sum is never below the pads' step.
    wire [5:0] lc_half  = {1'b0, step_lc_q[5:1]};
    wire [6:0] step_dac = {1'b0, step_mc_q} + {1'b0, lc_half};
    wire       dac_ge16 = (step_dac >= 7'd16);
    wire       dac_ge8  = (step_dac >= 7'd8);
    wire       dac_ge4  = (step_dac >= 7'd4);
    wire       dac_ge2  = (step_dac >= 7'd2);
    wire [5:0] step_z   = distance({1'b0, z}, {1'b0, z_q});

    wire [8:0] code_n0 = longer(less_halves(wait_code, 3'd0), left_q);
    wire [8:0] code_n1 = longer(less_halves(wait_code, 3'd1), left_q);
    wire [8:0] code_n2 = longer(less_halves(wait_code, 3'd2), left_q);
    wire [8:0] code_n3 = longer(less_halves(wait_code, 3'd3), left_q);
    wire [8:0] code_n4 = longer(less_halves(wait_code, 3'd4), left_q);
    wire [8:0] need_pick = step_need(dac_ge16, dac_ge8, dac_ge4, dac_ge2,
                                     code_n0, code_n1, code_n2, code_n3, code_n4);
    // what is left of the wait at a change: of the step pending (its wait is need_pick, from
    // its change one cycle ago) or of the last step taken
    wire [8:0] left_now  = pend ? ((need_pick > 9'd1) ? need_pick - 9'd1 : 9'd0)
                                : ((need_code > age_code) ? need_code - age_code : 9'd0);
    wire [8:0] z_n0    = keep_longer(less_halves(wait_z, 3'd0), need_z, age_z);
    wire [8:0] z_n1    = keep_longer(less_halves(wait_z, 3'd1), need_z, age_z);
    wire [8:0] z_n2    = keep_longer(less_halves(wait_z, 3'd2), need_z, age_z);
    wire [8:0] z_n3    = keep_longer(less_halves(wait_z, 3'd3), need_z, age_z);
    wire [8:0] z_n4    = keep_longer(less_halves(wait_z, 3'd4), need_z, age_z);

    wire settled = !chg_code && !pend && !chg_z && !chg_sel && !chg_swap && !chg_level &&
                   (age_code >= need_code) && (age_z >= need_z) &&
                   (age_sel >= {1'b0, wait_sel}) && (age_swap >= {1'b0, wait_swap}) &&
                   (age_level >= need_level);

    function automatic [8:0] aged(input changed, input [8:0] age);
        aged = changed ? 9'd0 : ((age == AGE_MAX) ? AGE_MAX : age + 9'd1);
    endfunction

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            z_q       <= 5'd0;
            mc_q      <= 6'd0;
            lc_q      <= 6'd0;
            sel_q     <= 3'd0;
            swap_q    <= 1'b0;
            level_q   <= 2'd0;
            age_code  <= 9'd0;
            age_z     <= 9'd0;
            age_sel   <= 9'd0;
            age_swap  <= 9'd0;
            age_level <= 9'd0;
            need_code <= 9'd0;
            need_z    <= 9'd0;
            step_mc_q <= 6'd0;
            step_lc_q <= 6'd0;
            left_q    <= 9'd0;
            pend      <= 1'b0;
            high      <= 1'b0;
            cnt       <= 4'd0;
            cmp_clk   <= 1'b0;
            done      <= 1'b0;
            d         <= 1'b0;
            nodec     <= 1'b0;
        end else begin
            z_q       <= z;
            mc_q      <= mc;
            lc_q      <= lc;
            sel_q     <= sel;
            swap_q    <= swap;
            level_q   <= level;
            age_code  <= aged(chg_code, age_code);
            age_z     <= aged(chg_z, age_z);
            age_sel   <= aged(chg_sel, age_sel);
            age_swap  <= aged(chg_swap, age_swap);
            age_level <= aged(chg_level, age_level);
            if (chg_code) begin
                step_mc_q <= step_mc;
                step_lc_q <= step_lc;
                left_q    <= left_now;
                pend      <= 1'b1;
            end else if (pend) begin
                need_code <= need_pick;
                pend      <= 1'b0;
            end
            if (chg_z)    need_z    <= step_need(step_z >= 6'd16, step_z >= 6'd8,
                                                 step_z >= 6'd4, step_z >= 6'd2,
                                                 z_n0, z_n1, z_n2, z_n3, z_n4);
            done      <= 1'b0;
            if (!req) nodec <= 1'b0;
            if (!high) begin
                // the cycle after done the loop updates its code: not yet a new request
                if (req && !done && settled) begin
                    if (cmp_dec) begin          // not in reset: no comparison can start
                        nodec   <= 1'b1;
                    end else begin
                        cmp_clk <= 1'b1;
                        high    <= 1'b1;
                        cnt     <= HIGH_CYCLES[3:0];
                    end
                end
            end else if (!req) begin            // the loop aborted: end it, no decision
                cmp_clk <= 1'b0;
                high    <= 1'b0;
            end else if (cnt <= 4'd1) begin
                if (cmp_dec) begin
                    d       <= cmp_out ^ swap;
                    cmp_clk <= 1'b0;
                    high    <= 1'b0;
                    done    <= 1'b1;
                    nodec   <= 1'b0;
                end else begin                  // not decided yet: keep the clock high, wait
                    nodec   <= 1'b1;
                end
            end else begin
                cnt <= cnt - 4'd1;
            end
        end
    end

endmodule

`default_nettype wire
