// tl_ltrim: level trim, 6-bit successive approximation of the MSB and LSB DAC codes mc and lc
// on the comparator's decisions at static levels (trimlevel: architecture, Calibration and trim).
//
// Ports
//   clk         in   160 MHz logic clock, rising edge
//   rst_n       in   reset, active low, asynchronous assertion, release synchronised to clk;
//                    mc and lc reset to mid-scale 32
//   start       in   one-cycle pulse: begin a trim (ignored while busy)
//   abort       in   one-cycle pulse: stop at once, keep mc and lc as they stand
//   busy        out  high from start to done or abort
//   done        out  one-cycle pulse: mc, lc hold the results, reach_mc and reach_lc are valid
//   reach_mc    out  mc out of reach: both searches of an mc pair ended at 0 or both at 63
//   reach_lc    out  lc out of reach, likewise
//   mc[5:0]     out  MSB DAC code: the trial code while its search runs, else the result
//   lc[5:0]     out  LSB DAC code: likewise
//   level[1:0]  out  static level L that the data path must hold while busy (1 or 2)
//   sel[2:0]    out  sense select: 2 + L while busy (pad_p against ladder tap t_L), else 0
//   swap        out  comparator input swap of the search under way, 0 when idle
//   req         out  comparison request to tl_cmpctl
//   cmp_done    in   tl_cmpctl: decision ready (one-cycle pulse)
//   cmp_d       in   tl_cmpctl: d = out_p ^ swap, 1 when pad_p is above its tap
//
// Searches, in order: mc at level 1 (lc at mid-scale 32), lc at level 2, mc at level 1 again.
// d = 1 (pad above its tap) means the pad's drop is too small, so the code is too low: from
// the MSB, set the trial bit, compare, keep it when d = 1. Each search runs with swap 0 (c0)
// and swap 1 (c1) and takes (c0 + c1 + 1) / 2, the mean rounded up. A pair with c0 = c1 = 63
// (the target not reached at full scale) or c0 = c1 = 0 is out of reach: the trim stops there
// with done and the reach flag of that code.

`timescale 1ns / 1ps
`default_nettype none

module tl_ltrim (
    input  wire       clk,
    input  wire       rst_n,
    input  wire       start,
    input  wire       abort,
    output reg        busy,
    output reg        done,
    output reg        reach_mc,
    output reg        reach_lc,
    output wire [5:0] mc,
    output wire [5:0] lc,
    output wire [1:0] level,
    output wire [2:0] sel,
    output reg        swap,
    output reg        req,
    input  wire       cmp_done,
    input  wire       cmp_d
);

    localparam [5:0] MID = 6'b100000;   // first trial and mid-scale
    localparam [5:0] TOP = 6'b111111;

    localparam [1:0] SRCH_MC1 = 2'd0;   // mc at level 1
    localparam [1:0] SRCH_LC  = 2'd1;   // lc at level 2
    localparam [1:0] SRCH_MC2 = 2'd2;   // mc at level 1 again

    reg [1:0] srch;                     // search under way
    reg [5:0] code;                     // trial code of the search under way
    reg [5:0] mask;                     // bit under trial, one-hot
    reg [5:0] c0;                       // result of the swap 0 search
    reg [5:0] mc_r;
    reg [5:0] lc_r;

    wire       on_lc   = (srch == SRCH_LC);
    wire [5:0] decided = cmp_d ? code : (code & ~mask);     // keep the trial bit when d = 1
    wire [6:0] sum     = {1'b0, c0} + {1'b0, decided} + 7'd1;
    wire [5:0] mean    = sum[6:1];
    wire       out     = (c0 == decided) && (c0 == 6'd0 || c0 == TOP);

    assign mc    = (busy && !on_lc) ? code : mc_r;
    assign lc    = (busy && on_lc) ? code : lc_r;
    assign level = on_lc ? 2'd2 : 2'd1;
    assign sel   = busy ? {1'b0, level} + 3'd2 : 3'd0;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            busy      <= 1'b0;
            done      <= 1'b0;
            reach_mc  <= 1'b0;
            reach_lc  <= 1'b0;
            srch      <= SRCH_MC1;
            code      <= MID;
            mask      <= MID;
            c0        <= 6'd0;
            mc_r      <= MID;
            lc_r      <= MID;
            swap      <= 1'b0;
            req       <= 1'b0;
        end else begin
            done <= 1'b0;
            if (abort) begin
                if (busy) begin                         // keep the code as it stands
                    if (on_lc) lc_r <= code;
                    else       mc_r <= code;
                end
                busy      <= 1'b0;
                swap      <= 1'b0;
                req       <= 1'b0;
            end else if (!busy) begin
                if (start) begin
                    busy      <= 1'b1;
                    reach_mc  <= 1'b0;
                    reach_lc  <= 1'b0;
                    srch      <= SRCH_MC1;
                    code      <= MID;
                    mask      <= MID;
                    lc_r      <= MID;
                    swap      <= 1'b0;
                    req       <= 1'b1;
                end
            end else if (cmp_done) begin
                if (!mask[0]) begin                     // next bit of this search
                    code      <= decided | (mask >> 1);
                    mask      <= mask >> 1;
                end else if (!swap) begin               // swap 0 done: again, swapped
                    c0        <= decided;
                    code      <= MID;
                    mask      <= MID;
                    swap      <= 1'b1;
                end else begin                          // pair done: the mean
                    if (on_lc) lc_r <= mean;
                    else       mc_r <= mean;
                    if (out || srch == SRCH_MC2) begin  // out of reach, or the last search
                        reach_mc  <= out && !on_lc;
                        reach_lc  <= out && on_lc;
                        busy      <= 1'b0;
                        done      <= 1'b1;
                        swap      <= 1'b0;
                        req       <= 1'b0;
                        srch      <= SRCH_MC1;
                    end else begin                      // next search, at its level
                        srch      <= srch + 2'd1;
                        code      <= MID;
                        mask      <= MID;
                        swap      <= 1'b0;
                    end
                end
            end
        end
    end

endmodule

`default_nettype wire
