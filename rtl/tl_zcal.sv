// tl_zcal: termination calibration, 5-bit successive approximation of the termination code z
// on the comparator's decisions, run twice (swap 0, then 1) and averaged
// (trimlevel: architecture, Calibration and trim).
//
// Ports
//   clk         in   160 MHz logic clock, rising edge
//   rst_n       in   reset, active low, asynchronous assertion, release synchronised to clk;
//                    z resets to mid-scale 16
//   start       in   one-cycle pulse: begin a calibration (ignored while busy)
//   abort       in   one-cycle pulse: stop at once, keep z as it stands, sel and swap to 0
//   busy        out  high from start to done or abort
//   done        out  one-cycle pulse: z holds the result, reach is valid
//   reach       out  out of reach: both searches ended at the same end of the range (0 or 31)
//   z[4:0]      out  termination code: the trial code while busy, the result after done
//   sel[2:0]    out  sense select: 1 (replica against the precision resistor) while busy, else 0
//   swap        out  comparator input swap of the search under way, 0 when idle
//   req         out  comparison request to tl_cmpctl
//   cmp_done    in   tl_cmpctl: decision ready (one-cycle pulse)
//   cmp_d       in   tl_cmpctl: d = out_p ^ swap, 1 when rep is above ext
//
// Search: d = 1 (rep above ext) means the replica's resistance is below the target, so z
// (conductance) is too high. From the MSB: set the trial bit, compare, clear it when d = 1.
// After five decisions with swap 0 the result c0 is kept, and the search is run again with
// swap 1 (c1); z = (c0 + c1 + 1) / 2, the mean rounded up. The comparator's offset moves c0 and
// c1 apart by equal amounts and the mean cancels it to within a code. reach is set when
// c0 = c1 = 0 or c0 = c1 = 31: the target lies beyond the code range by more than the offset.

`timescale 1ns / 1ps
`default_nettype none

module tl_zcal (
    input  wire       clk,
    input  wire       rst_n,
    input  wire       start,
    input  wire       abort,
    output reg        busy,
    output reg        done,
    output reg        reach,
    output reg  [4:0] z,
    output wire [2:0] sel,
    output reg        swap,
    output reg        req,
    input  wire       cmp_done,
    input  wire       cmp_d
);

    localparam [4:0] MID = 5'b10000;    // first trial: the MSB
    localparam [4:0] TOP = 5'b11111;

    reg [4:0] mask;                     // the bit under trial, one-hot
    reg [4:0] c0;                       // result of the swap 0 search

    wire [4:0] decided = cmp_d ? (z & ~mask) : z;      // clear the trial bit when d = 1
    wire [5:0] sum     = {1'b0, c0} + {1'b0, decided} + 6'd1;

    assign sel = busy ? 3'd1 : 3'd0;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            busy      <= 1'b0;
            done      <= 1'b0;
            reach     <= 1'b0;
            z         <= MID;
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
                    z         <= MID;
                    mask      <= MID;
                    swap      <= 1'b0;
                    req       <= 1'b1;
                end
            end else if (cmp_done) begin
                if (!mask[0]) begin                     // next bit of this search
                    z         <= decided | (mask >> 1);
                    mask      <= mask >> 1;
                end else if (!swap) begin               // first search done: again, swapped
                    c0        <= decided;
                    z         <= MID;
                    mask      <= MID;
                    swap      <= 1'b1;
                end else begin                          // both done: the mean
                    z         <= sum[5:1];
                    reach     <= (c0 == decided) && (c0 == 5'd0 || c0 == TOP);
                    busy      <= 1'b0;
                    done      <= 1'b1;
                    swap      <= 1'b0;
                    req       <= 1'b0;
                end
            end
        end
    end

endmodule

`default_nettype wire
