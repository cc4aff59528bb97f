// tl_cmpctl: comparator timing of the calibration loops. It waits for the sense inputs to
// settle, gives tx_cmp one clock pulse, samples its decision and hands the loop d = out_p ^ swap
// ("a is above b", trimlevel: architecture, Calibration and trim).
//
// Ports
//   clk            in   160 MHz logic clock, rising edge
//   rst_n          in   reset, active low, asynchronous assertion, release synchronised to clk
//   req            in   a comparison is wanted; held high by the loop until done, and lowered
//                       or kept high (for the next comparison) on the cycle after done
//   long_wait      in   with req: sel, swap or the static level changed since the last
//                       comparison, so the wait is max(wait_code, wait_sel) instead of wait_code
//   wait_code[7:0] in   cycles (6.25 ns) from a change of a code to the comparator clock (0 is
//                       taken as 1)
//   wait_sel[7:0]  in   cycles from a change of select, swap or level to the comparator clock
//   swap           in   the swap bit the comparison is made with
//   cmp_out        in   tx_cmp out_p, decided within HIGH_CYCLES x 6.25 ns of cmp_clk rising
//   cmp_clk        out  comparator clock, registered; low when idle, high for HIGH_CYCLES
//                       cycles per comparison (clk160 divided, only while a loop compares)
//   done           out  one-cycle pulse: d holds the new decision
//   d              out  decision of the last comparison, out_p ^ swap
//
// Timing: the loop changes a code on the edge where it raises req (or keeps it high after
// done); the first edge that sees req loads the wait counter, so cmp_clk rises at least
// wait + 1 cycles after the change. cmp_out is sampled on the edge that lowers cmp_clk,
// HIGH_CYCLES cycles after it rose, while the comparator still holds its decision.

`timescale 1ns / 1ps
`default_nettype none

module tl_cmpctl #(
    parameter integer HIGH_CYCLES = 2   // cycles cmp_clk stays high; legal 2..15
) (
    input  wire       clk,
    input  wire       rst_n,
    input  wire       req,
    input  wire       long_wait,
    input  wire [7:0] wait_code,
    input  wire [7:0] wait_sel,
    input  wire       swap,
    input  wire       cmp_out,
    output reg        cmp_clk,
    output reg        done,
    output reg        d
);

    localparam [1:0] S_IDLE = 2'd0;
    localparam [1:0] S_WAIT = 2'd1;
    localparam [1:0] S_HIGH = 2'd2;

    reg [1:0] state;
    reg [7:0] cnt;

    wire [7:0] wait_long = (wait_sel > wait_code) ? wait_sel : wait_code;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state   <= S_IDLE;
            cnt     <= 8'd0;
            cmp_clk <= 1'b0;
            done    <= 1'b0;
            d       <= 1'b0;
        end else begin
            done <= 1'b0;
            case (state)
                S_IDLE: begin
                    // the cycle after done the loop updates its code: not yet a new request
                    if (req && !done) begin
                        cnt   <= long_wait ? wait_long : wait_code;
                        state <= S_WAIT;
                    end
                end
                S_WAIT: begin
                    if (cnt <= 8'd1) begin
                        cmp_clk <= 1'b1;
                        cnt     <= HIGH_CYCLES[7:0];
                        state   <= S_HIGH;
                    end else begin
                        cnt <= cnt - 8'd1;
                    end
                end
                S_HIGH: begin
                    if (cnt <= 8'd1) begin
                        d       <= cmp_out ^ swap;
                        cmp_clk <= 1'b0;
                        done    <= 1'b1;
                        state   <= S_IDLE;
                    end else begin
                        cnt <= cnt - 8'd1;
                    end
                end
                default: state <= S_IDLE;
            endcase
        end
    end

endmodule

`default_nettype wire
