// tl_gray: Gray map and plane split of a 128-bit word (160 MHz) into the MSB and LSB planes
// m[31:0], l[31:0] (320 MHz) that feed the tx_sel8 selectors.
//
// Ports
//   clk320       in   320 MHz plane clock, rising edge; clk160 (the word clock) is clk320
//                     divided by two, edge-aligned with it
//   rst_n        in   reset, active low, asynchronous assertion; release synchronised to
//                     clk320 by the caller; m and l reset to zero
//   cyc          in   320 MHz cycle index c (0 or 1) of `word` that the next rising clk320
//                     edge loads: 0 on the edge after the word changed, 1 on the edge after
//                     that (the edge where the next word is launched)
//   word[127:0]  in   word from the 160 MHz domain, stable across both loading edges;
//                     word[0] is the first bit in time
//   m[31:0]      out  MSB plane, registered on clk320; bit i is stream m[i]
//   l[31:0]      out  LSB plane, registered on clk320; bit i is stream l[i]
//
// Data order (trimlevel: blocks and ports, Data order)
//   symbol s = 0..63 of a word, symbol 0 first, has the Gray bit pair (g1, g0) =
//   (word[2s+1], word[2s]), written g1 g0:
//     | Gray g1 g0 | 00 | 01 | 11 | 10 |
//     | level L    |  0 |  1 |  2 |  3 |      amplitude 2L - 3
//   so msb = L[1] = g1 and lsb = L[0] = g1 ^ g0.
//   320 MHz cycle c carries symbols 32c .. 32c+31; stream i = 8j + k (selector j = 0..3,
//   input k = 0..7) carries symbol s = 32c + 4k + j.
//
// Timing: one clk320 cycle of latency from the loading edge; the path from the word register
// (clk160) to m, l is a single-cycle clk320 path through one XOR and a 2:1 multiplexer.

`timescale 1ns / 1ps
`default_nettype none

module tl_gray (
    input  wire         clk320,
    input  wire         rst_n,
    input  wire         cyc,
    input  wire [127:0] word,
    output reg  [31:0]  m,
    output reg  [31:0]  l
);

    reg [31:0] m_next;
    reg [31:0] l_next;
    integer j;
    integer k;
    integer s;

    always @(*) begin
        m_next = 32'd0;
        l_next = 32'd0;
        for (j = 0; j < 4; j = j + 1) begin
            for (k = 0; k < 8; k = k + 1) begin
                s = 4 * k + j;                              // symbol in cycle 0
                if (cyc) begin
                    m_next[8*j + k] = word[2*(s + 32) + 1];
                    l_next[8*j + k] = word[2*(s + 32) + 1] ^ word[2*(s + 32)];
                end else begin
                    m_next[8*j + k] = word[2*s + 1];
                    l_next[8*j + k] = word[2*s + 1] ^ word[2*s];
                end
            end
        end
    end

    always @(posedge clk320 or negedge rst_n) begin
        if (!rst_n) begin
            m <= 32'd0;
            l <= 32'd0;
        end else begin
            m <= m_next;
            l <= l_next;
        end
    end

endmodule

`default_nettype wire
