// tl_zcal: termination calibration, 5-bit successive approximation of the termination code z
// on the comparator's decisions, run twice (swap 0, then 1) and averaged; a pair that has not
// converged is run again until the sequencer's time-out (trimlevel: architecture, Calibration
// and trim).
//
// Ports
//   clk         in   160 MHz logic clock, rising edge
//   rst_n       in   reset, active low, asynchronous assertion, release synchronised to clk;
//                    z resets to mid-scale 16
//   start       in   one-cycle pulse: begin a calibration (ignored while busy)
//   abort       in   one-cycle pulse: stop at once; z goes to the result of the last finished
//                    pair (mid-scale 16 if none finished), sel and swap to 0
//   tol[7:0]    in   swap tolerance (codes): a pair converges when its two results differ by
//                    at most tol (tl_regs SWAP_TOL)
//   busy        out  high from start to done or abort
//   done        out  one-cycle pulse: the calibration converged, z holds the result
//   reach       out  sticky from start: a pair ended with both searches at the same end of the
//                    range (0 or 31), the target beyond reach
//   swap_bad    out  sticky from start: a pair's two results differed by more than tol
//   z[4:0]      out  termination code: the trial code while a search runs, else the result
//   sel[2:0]    out  sense select: 1 (replica against the precision resistor) while busy, else 0
//   swap        out  comparator input swap of the search under way, 0 when idle
//   req         out  comparison request to tl_cmpctl
//   cmp_done    in   tl_cmpctl: decision ready (one-cycle pulse)
//   cmp_d       in   tl_cmpctl: d = out_p ^ swap, 1 when rep is above ext
//
// Search: d = 1 (rep above ext) means the replica's resistance is below the target, so z
// (conductance) is too high. From the MSB: set the trial bit, compare, clear it when d = 1.
// After five decisions with swap 0 the result c0 is kept, and the search is run again with
// swap 1 (c1); the pair's result is (c0 + c1 + 1) / 2, the mean rounded up. The comparator's
// offset moves c0 and c1 apart by equal amounts and the mean cancels it to within a code.
// Convergence: c0 and c1 within tol of each other and not both at the same end of the range
// (c0 = c1 = 0 or 31: the target lies beyond the code range by more than the offset). A pair
// that has not converged sets its cause (reach or swap_bad), keeps its mean as the result and
// runs again from the MSB: the step ends on a converged pair or on the sequencer's time-out,
// which reads the causes (tl_seq). A comparator stuck at one output ends the two searches at
// opposite ends (0 and 31), 31 codes apart: swap_bad.

`timescale 1ns / 1ps
`default_nettype none

module tl_zcal (
    input  wire       clk,
    input  wire       rst_n,
    input  wire       start,
    input  wire       abort,
    input  wire [7:0] tol,
    output reg        busy,
    output reg        done,
    output reg        reach,
    output reg        swap_bad,
    output wire [4:0] z,
    output wire [2:0] sel,
    output reg        swap,
    output reg        req,
    input  wire       cmp_done,
    input  wire       cmp_d
);

    localparam [4:0] MID = 5'b10000;    // first trial: the MSB
    localparam [4:0] TOP = 5'b11111;

    reg [4:0] trial;                    // trial code of the search under way
    reg [4:0] z_r;                      // result of the last finished pair
    reg [4:0] mask;                     // the bit under trial, one-hot
    reg [4:0] c0;                       // result of the swap 0 search

    wire [4:0] decided = cmp_d ? (trial & ~mask) : trial;  // clear the trial bit when d = 1
    wire [5:0] sum     = {1'b0, c0} + {1'b0, decided} + 6'd1;
    wire [4:0] apart   = (c0 > decided) ? c0 - decided : decided - c0;
    wire       at_end  = (c0 == decided) && (c0 == 5'd0 || c0 == TOP);
    wire       too_far = {3'd0, apart} > tol;

    assign sel = busy ? 3'd1 : 3'd0;
    assign z   = busy ? trial : z_r;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            busy      <= 1'b0;
            done      <= 1'b0;
            reach     <= 1'b0;
            swap_bad  <= 1'b0;
            trial     <= MID;
            z_r       <= MID;
            swap      <= 1'b0;
            req       <= 1'b0;
            mask      <= MID;
            c0        <= 5'd0;
        end else begin
            done <= 1'b0;
            if (abort) begin
                busy      <= 1'b0;
                swap      <= 1'b0;
                req       <= 1'b0;
            end else if (!busy) begin
                if (start) begin
                    busy      <= 1'b1;
                    reach     <= 1'b0;
                    swap_bad  <= 1'b0;
                    trial     <= MID;
                    mask      <= MID;
                    swap      <= 1'b0;
                    req       <= 1'b1;
                end
            end else if (cmp_done) begin
                if (!mask[0]) begin                     // next bit of this search
                    trial     <= decided | (mask >> 1);
                    mask      <= mask >> 1;
                end else if (!swap) begin               // first search done: again, swapped
                    c0        <= decided;
                    trial     <= MID;
                    mask      <= MID;
                    swap      <= 1'b1;
                end else begin                          // pair done: its mean
                    z_r       <= sum[5:1];
                    trial     <= MID;
                    mask      <= MID;
                    swap      <= 1'b0;
                    if (at_end || too_far) begin        // not converged: the causes, again
                        reach     <= reach | at_end;
                        swap_bad  <= swap_bad | too_far;
                    end else begin                      // converged
                        busy      <= 1'b0;
                        done      <= 1'b1;
                        req       <= 1'b0;
                    end
                end
            end
        end
    end

endmodule

`default_nettype wire
