// tl_regs: register block of the logic, read and written through a simple synchronous bus.
//
// Ports
//   clk              in   160 MHz logic clock, rising edge
//   rst_n            in   reset, active low, asynchronous assertion, release synchronised to
//                         clk; every register takes its reset value below
//   bus_sel          in   bus access on this rising edge
//   bus_we           in   with bus_sel: 1 write, 0 read
//   bus_addr[4:0]    in   register address (table below)
//   bus_wdata[15:0]  in   write data
//   bus_rdata[15:0]  out  read data, registered: valid from the edge after the read access
//                         until the next read; 0 for an unused address
//   state[3:0]       in   tl_seq state (STATUS)
//   trained          in   tl_seq (STATUS)
//   flag_set[12:0]   in   tl_seq: one-cycle pulses that set the sticky FLAGS bits (bit 8 is
//                         this block's own seed_zero: tl_seq leaves it 0)
//   z[4:0], mc[5:0], lc[5:0], tc[3:0]   in   codes driven to the analog side (read only)
//   chk_seeded       in   tl_prbs checker (STATUS)
//   chk_lock         in   tl_prbs checker: the last word checked was clean and not constant
//   chk_dead         in   tl_prbs checker, sticky: a word all zeros or all ones was checked
//   chk_errors[31:0] in   tl_prbs checker error count
//   run, sleep_req, zcal_en, ltrim_en   out  CTRL fields
//   restart, chk_clr out  one-cycle pulses on a write of 1 to their CTRL bits (such a write
//                         leaves the CTRL fields as they are)
//   tap_code[3:0]    out  TC register: the tap code the TAP step loads
//   ovr_z, ovr_mc, ovr_lc                out  OVR fields: drive the OVR_* value instead of the
//                         loop's code (also while that loop runs: disable it first)
//   ovr_z_val[4:0], ovr_mc_val[5:0], ovr_lc_val[5:0]   out  override values (as written;
//                         tl_top drives an mc or lc value above its LEVEL_CODE_MAX as that
//                         ceiling, and MC, LC read the code driven)
//   wait_code[7:0], wait_z[7:0], wait_sel[7:0], wait_swap[7:0], wait_level[7:0], wait_halve[7:0]
//                    out  comparison waits (cycles) after a change of mc or lc, of z, of sel,
//                         of swap, of the static level (tl_cmpctl)
//   wait_bias[15:0], wait_wake[15:0]   out  bias settle and warm wake waits (cycles)
//   to_bias, to_zcal, to_ltrim, to_tap, to_wake [15:0]                out  time-outs (cycles)
//   seed[12:0]       out  SEED register: tl_prbs's generator state at the start of data
//                         (never zero)
//   tol_z[7:0], tol_mc[7:0], tol_lc[7:0]   out  swap tolerances of the loops (codes; tl_zcal,
//                         tl_ltrim)
//
// Register map (16-bit registers; a cycle is 6.25 ns at 160 MHz)
//   | addr | name      | access | bits                                        | reset  |
//   |------|-----------|--------|---------------------------------------------|--------|
//   | 0x00 | CTRL      | rw     | 0 run, 1 sleep, 2 zcal_en, 3 ltrim_en,      | 0x000D |
//   |      |           |        | 4 restart (write 1, reads 0),               |        |
//   |      |           |        | 5 chk_clr (write 1, reads 0); a write with  |        |
//   |      |           |        | bit 4 or 5 set acts and leaves 3:0 as they  |        |
//   |      |           |        | are                                         |        |
//   | 0x01 | STATUS    | ro     | 3:0 state (tl_seq), 4 trained, 5 chk_seeded | -      |
//   |      |           |        | 6 chk_lock, 7 chk_dead                      |        |
//   | 0x02 | FLAGS     | rw1c   | 0 to_bias, 1 to_zcal, 2 to_ltrim, 3 to_tap, | 0x0000 |
//   |      |           |        | 4 to_wake, 5 reach_z, 6 reach_mc,           |        |
//   |      |           |        | 7 reach_lc, 8 seed_zero (a zero SEED write  |        |
//   |      |           |        | refused), 9 swap_z, 10 swap_mc, 11 swap_lc, |        |
//   |      |           |        | 12 no_dec; sticky, a 1 written clears       |        |
//   | 0x03 | Z         | ro     | 4:0 z driven                                | -      |
//   | 0x04 | MC        | ro     | 5:0 mc driven                               | -      |
//   | 0x05 | LC        | ro     | 5:0 lc driven                               | -      |
//   | 0x06 | TC        | rw     | 3:0 tap code register; 11:8 tc driven (ro)  | 0x000A |
//   | 0x07 | OVR       | rw     | 0 ovr_z, 1 ovr_mc, 2 ovr_lc                 | 0x0000 |
//   | 0x08 | OVR_Z     | rw     | 4:0                                         | 0x0010 |
//   | 0x09 | OVR_MC    | rw     | 5:0                                         | 0x0020 |
//   | 0x0A | OVR_LC    | rw     | 5:0                                         | 0x0020 |
//   | 0x0B | WAIT_CODE | rw     | 7:0 wait_code, 15:8 wait_z; each field a    | 0x1D1C |
//   |      |           |        | floor: stores max(written, reset)           |        |
//   | 0x0C | WAIT_BIAS | rw     | 15:0, a floor: max(written, reset)          | 0x0040 |
//   | 0x0D | WAIT_WAKE | rw     | 15:0, a floor: max(written, reset)          | 0x001C |
//   | 0x0E | TO_BIAS   | rw     | 15:0                                        | 0x0400 |
//   | 0x0F | TO_ZCAL   | rw     | 15:0                                        | 0x0800 |
//   | 0x10 | TO_LTRIM  | rw     | 15:0                                        | 0x2000 |
//   | 0x11 | TO_TAP    | rw     | 15:0                                        | 0x0010 |
//   | 0x12 | TO_WAKE   | rw     | 15:0                                        | 0x0100 |
//   | 0x13 | CHK_LO    | ro     | 15:0 of the checker's error count; the read | -      |
//   |      |           |        | takes 31:16 into CHK_HI's snapshot          |        |
//   | 0x14 | CHK_HI    | ro     | 31:16 of the count at the last CHK_LO read  | -      |
//   | 0x15 | WAIT_SENSE| rw     | 7:0 wait_sel, 15:8 wait_swap; floors        | 0x2E2E |
//   | 0x16 | WAIT_LEVEL| rw     | 7:0 wait_level (floor), 15:8 wait_halve, a  | 0x042E |
//   |      |           |        | ceiling: stores min(written, reset)         |        |
//   | 0x17 | SEED      | rw     | 12:0 PRBS13 state at the start of data; a   | 0x1FFF |
//   |      |           |        | write with 12:0 all zero is refused (the    |        |
//   |      |           |        | register keeps its value, FLAGS seed_zero)  |        |
//   | 0x18 | SWAP_TOL  | rw     | 7:0 tol_z, 15:8 tol_mc                      | 0x2012 |
//   | 0x19 | SWAP_TOL_LC| rw    | 7:0 tol_lc                                  | 0x0020 |
//
// STATUS's checker bits: chk_seeded, a word has seeded the checker's history since reset or
// chk_clr; chk_lock, the last word checked after the seeding one had no error and was neither
// all zeros nor all ones; chk_dead, sticky until chk_clr, a word checked was all zeros or all
// ones (a dead or stuck link: an all-zero stream satisfies the PRBS13 recurrence and counts no
// error, but PRBS13 has no run longer than 13 bits, so no 128-bit word of it is constant).
// CHK_LO and CHK_HI: read CHK_LO first; its read takes the count's upper half at the same
// edge, so that the pair is one count even while the checker counts.
// CTRL: a write with restart or chk_clr set (bit 4 or 5) is an action: it leaves run, sleep,
// zcal_en and ltrim_en as they are, so CTRL = 0x0010 restarts the training and nothing else;
// a write with both clear writes the four fields.
// SWAP_TOL, SWAP_TOL_LC: a loop's pair (swap 0, swap 1) converges when its two results are at
// most this many codes apart (tl_zcal, tl_ltrim). Reset values: an offset V_os at a - b moves
// the two results 2 V_os / step apart, and each tolerance holds |V_os| up to 4 sigma at the
// smallest code step of the four plant files (tests/cases/plant_*.json, from tl.plant's curves
// at the ideal codes).
//   tol_z (sel 1, rep against ext, its gain 0.4 as before): the path's sigma at a - b about 8.2
//   mV (the comparator's 2.0 mV at its pins through tx_sense's 0.4, 5 mV, with the sense
//   dividers' 6.5 mV, as the design review records them), 4 sigma 33 mV, the z step 3.57 mV at
//   ss: 2 x 33 / 3.57 = 18.5, tol_z 18 (unchanged).
//   tol_mc, tol_lc (sel 2 + L, the pads' differential pad_p - pad_n against (t_L - t_(3-L)) /
//   3, gain 0.3): the offset referred to the pads' differential.
//     The sigma, each corner's own (blk_calpath --corner C --samples 16 -j 3, tx_sense's 25 kohm
//     divider units, the netlist of 314f92a: tt on the working tree of 96db6b2, ss_cold, ss and ff
//     on 1e5e85c; benches/offset_budget.py): 9.54 mV tt (95 % interval 7.05 .. 14.77), 8.89 mV
//     ss_cold (6.57 .. 13.76), 9.64 mV ss (7.12 .. 14.92), 9.85 mV ff (7.28 .. 15.25).
//   Code steps at the pads' differential, from the model bench's plant files of commit 861bf1b
//   (tests/cases/plant_*.json), at the ideal codes of the trim's four searches
//   (tl.plant.ideal_codes): mc at level 1 2.448 mV ss_cold (2.515 ss, 2.626 tt, 2.761 ff),
//   about k x 0.1 mA; lc in tl_ltrim's second and fourth searches, mc tracking it, 2.444 mV
//   ss_cold on average over two codes (2.513 ss, 2.624 tt, 2.760 ff; about k x 2 x 0.05 mA: one
//   code moves lc alone, the next lc and mc). Each corner's 4 sigma over its own step (the
//   offset and the step are the same corner's): lc 2 x 38.2 / 2.624 = 29.1 tt, 2 x 35.6 / 2.444
//   = 29.1 ss_cold, 2 x 38.6 / 2.513 = 30.7 ss, 2 x 39.4 / 2.760 = 28.6 ff (mc within 0.1 of
//   each); the largest, 30.7 at ss, rounded up is 31: tol_mc 32, tol_lc 32, a code over it.
//   (Before every corner's sigma was known the rule took tt's sigma over ss_cold's step, 31.4;
//   ff's sigma over ss_cold's step would give 32.3, a pairing of two corners' figures.)
// A comparator stuck at one output ends a pair 31 (z) or LEVEL_CODE_MAX (mc, lc: 63) codes
// apart, beyond each.
//
// SEED (tl_prbs's header has the bit order: bit i is b[-13+i], the bit 13 - i places before
// the first bit of data). The generator takes it while it is not enabled, so every start of
// the data state (from reset, after a warm wake or a restart) begins at it; a write during
// data acts at the next start. A write whose bits 12:0 are all zero is refused and the
// register keeps its value: an all-zero state is the one state the PRBS13 recurrence never
// leaves, so the generator would send zeros for ever and the far end could never lock. The
// refusal sets the sticky FLAGS bit seed_zero, so that software which wrote a seed can see
// that it did not take (a write of 1 to that bit clears it); the flag is a report only: the
// sequencer does not see it and nothing stops. Bits 15:13 are ignored and read 0.
//
// Reset values and their reasons
//   run 1: train from reset without a bus access. TC 10: the tap code of the first transistor
//   lane. OVR_* at mid-scale. SEED 0x1FFF: the all-ones state, tl_prbs's reset state, so a
//   start of data from reset with no SEED write sends the words of that state.
//   Comparison waits (tl_cmpctl counts each from the change of its own cause; a cause that did
//   not change costs nothing): each is at least 1.5 times the slowest corner's settle time
//   that it covers, rounded up to whole cycles, and tl_cmpctl adds 2 cycles to each.
//     The settle figures: the differential tx_sense's divider of 25 kohm units (blk_sense and
//     blk_sense_follow, signoff sim signoff/trimlevel.toml ... --corner C, working tree of
//     96db6b2 with those units, the netlist of 314f92a) and the model bench's plant files of
//     the integration branch (signoff sim signoff/trimlevel.toml model --corner C, commit
//     861bf1b: tests/cases/plant_*.json).
//     wait_code 28 (175 ns) for a step of mc by 16 codes or more (an lc step counts half;
//       tl_cmpctl: the mc step plus half the lc step): the sense path following a step of the
//       pads' differential of 195 mV (pad_p 146 mV, pad_n 48.7 mV) with sel held, within 1 mV,
//       takes 113.9 ns at ss_cold (sense_follow bench), above the output stage's own code
//       settle (code_settle_ns of the plant files: 6.7 tt, 10.4 ss, 4.8 ff, 20.6 ss_cold);
//       1.5 x 113.9 = 170.9 ns.
//     wait_halve 4 (25 ns) off per halving of the step: the same bench's half step takes 95.7
//       ns at ss_cold, 18.2 ns less, as a first-order settle does (tau ln 2 a halving);
//       1.5 x 18.2 = 27.3 ns is more than 4 cycles, so each smaller step keeps 1.5 x its settle
//       time (a step of one mc code, four halvings, waits 12 cycles, 75 ns, against 1.5 x 41 ns
//       by that law).
//     wait_z 29 (181.25 ns), with the same halving: z_settle_ns (82.7 tt, 117.5 ss, 63.5 ff,
//       76.8 ss_cold, at the pads) through the same sense path; 1.5 x 117.5 = 176.3 ns, above
//       the code wait; the replica's steps are smaller than the pads' first mc steps.
//     wait_sel 46 and wait_swap 46 (287.5 ns): the longer of sense_settle_ns of the plant files
//       (154.5 tt, 148.6 ss, 142.5 ff, 179.3 ss_cold) and the sense bench's slowest select or
//       swap change, 191.0 ns (swap 1 -> 0 at ss_cold); 1.5 x 191.0 = 286.5 ns.
//     wait_level 46 (287.5 ns): a level step through the connected sense path, bounded by the
//       pads' step above (113.9 ns) and by the sense bench's level change with its select
//       (164.4 ns) and the select and swap figure (191.0 ns), the longest taken; tl_cmpctl adds
//       the data path's 2 cycles to the plane streams.
//     (The first cut of the differential tx_sense, 50 kohm units, settled in 411 ns at
//     ss_cold: sel and swap waits of 99 cycles, which put the cold training over 20 us.)
//   These reset values are floors, wait_halve's a ceiling: a write to WAIT_CODE, WAIT_SENSE or
//   WAIT_LEVEL stores each field as max(written, reset), wait_halve as min(written, reset) (a
//   larger halving shortens the waits), and WAIT_BIAS and WAIT_WAKE likewise as max; a read
//   returns what is stored. A write may lengthen a wait, never shorten it below the settle
//   time it was characterised to cover (above). Why: a comparison made before its input has
//   settled reads a stale value, and the loops' swapped pairs do not always disagree on it.
//   The logic bench's case short_waits (waits of 1 cycle, no halving) stopped in the safe
//   state with swap_z while sense_settle_ns at tt was 282 ns; with the differential tx_sense's
//   sense_settle_ns of 154.5 ns at tt, the two swapped zcal searches' stale comparisons
//   agreed and the training reached data with z 2, mc 0, lc 1 and no flag (signoff sim
//   signoff/trimlevel.toml logic, working tree of 5185821 with the model bench's new plant
//   files: 1 of 30 cases failed). The swap tolerance never guaranteed that detection; the
//   floors do: short_waits now trains as cold_tt (z 15, mc 31, lc 32, 50 comparisons at the
//   same cycles, 1537 cycles; WAIT_CODE and WAIT_SENSE read 0x1D1C and 0x2E2E, WAIT_LEVEL
//   0x002E, wait_halve's 0 kept; the logic bench at tt on the working tree of 5185821 with
//   this rule and the same plant files: 0 of 30 cases failed).
//   wait_bias 64 (400 ns) and wait_wake 28 (175 ns): bias_settle_ns and wake_settle_ns of the
//   plant files (the same wake from sleep: 104 tt, 116 ss, 94 ff, 102 ss_cold); 1.5 x 116 =
//   174 ns, and
//   the bias step, once per cold training, takes more than three times that.
//   A comparison takes its wait plus 5 cycles (40 to 81 here). Cold training (logic bench, on
//   each corner's plant file alike, since the waits do not depend on the plant): bias 65
//   cycles, zcal about 589 (10 comparisons), the level trim about 2391 (40, its four
//   searches), tap 1: 3049 cycles, 19.1 us (19.056) at 160 MHz against the specification's
//   20 us (signoff sim signoff/trimlevel.toml logic, commit c09f93f, on provisional plant files
//   with pad_n mirrored; 1937 and 2595 cycles, 16.2 us, at commit 57317c5 with three searches,
//   before tl_ltrim's fourth search, the lc window at level 0 again; 1865 and 2523 before
//   tl_cmpctl's code wait took the sum of the mc step and half the lc step, which the lc
//   searches with mc tracking move together). Time-outs: a loop step
//   that has not converged runs its loop again until its time-out (tl_zcal, tl_ltrim), so a
//   stuck step always reaches it; each is well above the step's longest healthy length at the
//   default waits: to_zcal 2048 against at most about 810 cycles (10 comparisons of at most
//   81), to_ltrim 8192 against at most about 5200 (64 comparisons of at most 81 cycles, the
//   third and the fourth search each run in full after its window: 12 + 12 + 20 + 20), about
//   2.5 and 1.6 times (to_ltrim kept: the healthy worst case stays well under it; the cold
//   training's level trim above takes 2391 cycles). Longer waits written to the registers
//   need longer time-outs (a comparison takes its wait plus 5 cycles). The bias, tap and
//   wake steps have fixed lengths (wait_bias, 1, wait_wake cycles): to_bias 1024, to_tap 16
//   and to_wake 256 catch a wait set at or above them, nothing else can hold those steps.

`timescale 1ns / 1ps
`default_nettype none

module tl_regs (
    input  wire        clk,
    input  wire        rst_n,
    input  wire        bus_sel,
    input  wire        bus_we,
    input  wire [4:0]  bus_addr,
    input  wire [15:0] bus_wdata,
    output reg  [15:0] bus_rdata,
    input  wire [3:0]  state,
    input  wire        trained,
    input  wire [12:0] flag_set,
    input  wire [4:0]  z,
    input  wire [5:0]  mc,
    input  wire [5:0]  lc,
    input  wire [3:0]  tc,
    input  wire        chk_seeded,
    input  wire        chk_lock,
    input  wire        chk_dead,
    input  wire [31:0] chk_errors,
    output wire        run,
    output wire        sleep_req,
    output wire        zcal_en,
    output wire        ltrim_en,
    output reg         restart,
    output reg         chk_clr,
    output reg  [3:0]  tap_code,
    output wire        ovr_z,
    output wire        ovr_mc,
    output wire        ovr_lc,
    output reg  [4:0]  ovr_z_val,
    output reg  [5:0]  ovr_mc_val,
    output reg  [5:0]  ovr_lc_val,
    output reg  [7:0]  wait_code,
    output reg  [7:0]  wait_z,
    output reg  [7:0]  wait_sel,
    output reg  [7:0]  wait_swap,
    output reg  [7:0]  wait_level,
    output reg  [7:0]  wait_halve,
    output reg  [15:0] wait_bias,
    output reg  [15:0] wait_wake,
    output reg  [15:0] to_bias,
    output reg  [15:0] to_zcal,
    output reg  [15:0] to_ltrim,
    output reg  [15:0] to_tap,
    output reg  [15:0] to_wake,
    output reg  [12:0] seed,
    output reg  [7:0]  tol_z,
    output reg  [7:0]  tol_mc,
    output reg  [7:0]  tol_lc
);

    // reset values of the comparison waits (cycles; reasons in the header)
    localparam [7:0] WCODE_CODE = 8'd28;
    localparam [7:0] WCODE_Z = 8'd29;
    localparam [7:0] WSENSE_SEL = 8'd46;
    localparam [7:0] WSENSE_SWAP = 8'd46;
    localparam [7:0] WLEVEL_LEVEL = 8'd46;
    localparam [7:0] WLEVEL_HALVE = 8'd4;
    localparam [15:0] WBIAS = 16'd64;
    localparam [15:0] WWAKE = 16'd28;

    // a written wait, kept at or above its floor (wait_halve: at or below its ceiling)
    function automatic [7:0] at_least8(input [7:0] written, input [7:0] floor_value);
        at_least8 = (written < floor_value) ? floor_value : written;
    endfunction
    function automatic [7:0] at_most8(input [7:0] written, input [7:0] ceiling_value);
        at_most8 = (written > ceiling_value) ? ceiling_value : written;
    endfunction
    function automatic [15:0] at_least16(input [15:0] written, input [15:0] floor_value);
        at_least16 = (written < floor_value) ? floor_value : written;
    endfunction

    localparam [4:0] A_CTRL      = 5'h00;
    localparam [4:0] A_STATUS    = 5'h01;
    localparam [4:0] A_FLAGS     = 5'h02;
    localparam [4:0] A_Z         = 5'h03;
    localparam [4:0] A_MC        = 5'h04;
    localparam [4:0] A_LC        = 5'h05;
    localparam [4:0] A_TC        = 5'h06;
    localparam [4:0] A_OVR       = 5'h07;
    localparam [4:0] A_OVR_Z     = 5'h08;
    localparam [4:0] A_OVR_MC    = 5'h09;
    localparam [4:0] A_OVR_LC    = 5'h0A;
    localparam [4:0] A_WAIT_CODE = 5'h0B;
    localparam [4:0] A_WAIT_BIAS = 5'h0C;
    localparam [4:0] A_WAIT_WAKE = 5'h0D;
    localparam [4:0] A_TO_BIAS   = 5'h0E;
    localparam [4:0] A_TO_ZCAL   = 5'h0F;
    localparam [4:0] A_TO_LTRIM  = 5'h10;
    localparam [4:0] A_TO_TAP    = 5'h11;
    localparam [4:0] A_TO_WAKE   = 5'h12;
    localparam [4:0] A_CHK_LO    = 5'h13;
    localparam [4:0] A_CHK_HI    = 5'h14;
    localparam [4:0] A_WAIT_SENSE= 5'h15;
    localparam [4:0] A_WAIT_LEVEL= 5'h16;
    localparam [4:0] A_SEED      = 5'h17;
    localparam [4:0] A_SWAP_TOL  = 5'h18;
    localparam [4:0] A_SWAP_TOL_LC = 5'h19;

    // reset values of the swap tolerances (codes; reasons in the header)
    localparam [7:0] TOL_Z  = 8'd18;
    localparam [7:0] TOL_MC = 8'd32;
    localparam [7:0] TOL_LC = 8'd32;

    localparam [12:0] SEED_RESET = 13'h1FFF;   // the generator's state from reset: all ones

    reg [3:0] ctrl;                     // run, sleep, zcal_en, ltrim_en
    reg [2:0] ovr;
    reg [12:0] flags;                   // tl_seq's flags, 8 seed_zero
    reg [15:0] chk_hi;                  // CHK_HI: the count's upper half at the last CHK_LO read

    assign run       = ctrl[0];
    assign sleep_req = ctrl[1];
    assign zcal_en   = ctrl[2];
    assign ltrim_en  = ctrl[3];
    assign ovr_z     = ovr[0];
    assign ovr_mc    = ovr[1];
    assign ovr_lc    = ovr[2];

    wire wr = bus_sel && bus_we;
    wire rd = bus_sel && !bus_we;
    // a write of zero to SEED: refused (the register keeps its value), flagged
    wire seed_refused = wr && (bus_addr == A_SEED) && (bus_wdata[12:0] == 13'd0);
    wire [12:0] flag_in = {flag_set[12:9], seed_refused, flag_set[7:0]};
    // a write to CTRL with an action bit set acts only (the fields keep their values)
    wire ctrl_action = bus_wdata[4] || bus_wdata[5];

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ctrl       <= 4'b1101;
            restart    <= 1'b0;
            chk_clr    <= 1'b0;
            flags      <= 13'd0;
            chk_hi     <= 16'd0;
            tol_z      <= TOL_Z;
            tol_mc     <= TOL_MC;
            tol_lc     <= TOL_LC;
            tap_code   <= 4'd10;
            ovr        <= 3'd0;
            ovr_z_val  <= 5'd16;
            ovr_mc_val <= 6'd32;
            ovr_lc_val <= 6'd32;
            seed       <= SEED_RESET;
            wait_code  <= WCODE_CODE;
            wait_z     <= WCODE_Z;
            wait_sel   <= WSENSE_SEL;
            wait_swap  <= WSENSE_SWAP;
            wait_level <= WLEVEL_LEVEL;
            wait_halve <= WLEVEL_HALVE;
            wait_bias  <= WBIAS;
            wait_wake  <= WWAKE;
            to_bias    <= 16'd1024;
            to_zcal    <= 16'd2048;
            to_ltrim   <= 16'd8192;
            to_tap     <= 16'd16;
            to_wake    <= 16'd256;
            bus_rdata  <= 16'd0;
        end else begin
            restart <= wr && (bus_addr == A_CTRL) && bus_wdata[4];
            chk_clr <= wr && (bus_addr == A_CTRL) && bus_wdata[5];
            // sticky flags: set by the sequencer (and a refused seed), cleared by a 1 written
            // (setting wins)
            flags <= (flags & ~((wr && bus_addr == A_FLAGS) ? bus_wdata[12:0] : 13'd0)) | flag_in;
            if (wr) begin
                case (bus_addr)
                    A_CTRL:      if (!ctrl_action) ctrl <= bus_wdata[3:0];
                    A_TC:        tap_code   <= bus_wdata[3:0];
                    A_OVR:       ovr        <= bus_wdata[2:0];
                    A_OVR_Z:     ovr_z_val  <= bus_wdata[4:0];
                    A_OVR_MC:    ovr_mc_val <= bus_wdata[5:0];
                    A_OVR_LC:    ovr_lc_val <= bus_wdata[5:0];
                    // the waits are floors (wait_halve a ceiling): a write lengthens them,
                    // never shortens them below their reset values (header)
                    A_WAIT_CODE: begin
                                     wait_code <= at_least8(bus_wdata[7:0], WCODE_CODE);
                                     wait_z    <= at_least8(bus_wdata[15:8], WCODE_Z);
                                 end
                    A_WAIT_SENSE: begin
                                     wait_sel  <= at_least8(bus_wdata[7:0], WSENSE_SEL);
                                     wait_swap <= at_least8(bus_wdata[15:8], WSENSE_SWAP);
                                 end
                    A_WAIT_LEVEL: begin
                                     wait_level <= at_least8(bus_wdata[7:0], WLEVEL_LEVEL);
                                     wait_halve <= at_most8(bus_wdata[15:8], WLEVEL_HALVE);
                                 end
                    A_WAIT_BIAS: wait_bias  <= at_least16(bus_wdata, WBIAS);
                    A_WAIT_WAKE: wait_wake  <= at_least16(bus_wdata, WWAKE);
                    A_TO_BIAS:   to_bias    <= bus_wdata;
                    A_TO_ZCAL:   to_zcal    <= bus_wdata;
                    A_TO_LTRIM:  to_ltrim   <= bus_wdata;
                    A_TO_TAP:    to_tap     <= bus_wdata;
                    A_TO_WAKE:   to_wake    <= bus_wdata;
                    A_SEED:      if (!seed_refused) seed <= bus_wdata[12:0];
                    A_SWAP_TOL:  begin
                                     tol_z  <= bus_wdata[7:0];
                                     tol_mc <= bus_wdata[15:8];
                                 end
                    A_SWAP_TOL_LC: tol_lc <= bus_wdata[7:0];
                    default: ;
                endcase
            end
            if (rd) begin
                case (bus_addr)
                    A_CTRL:      bus_rdata <= {12'd0, ctrl};
                    A_STATUS:    bus_rdata <= {8'd0, chk_dead, chk_lock, chk_seeded, trained,
                                               state};
                    A_FLAGS:     bus_rdata <= {3'd0, flags | flag_in};    // a flag set this cycle too
                    A_Z:         bus_rdata <= {11'd0, z};
                    A_MC:        bus_rdata <= {10'd0, mc};
                    A_LC:        bus_rdata <= {10'd0, lc};
                    A_TC:        bus_rdata <= {4'd0, tc, 4'd0, tap_code};
                    A_OVR:       bus_rdata <= {13'd0, ovr};
                    A_OVR_Z:     bus_rdata <= {11'd0, ovr_z_val};
                    A_OVR_MC:    bus_rdata <= {10'd0, ovr_mc_val};
                    A_OVR_LC:    bus_rdata <= {10'd0, ovr_lc_val};
                    A_WAIT_CODE: bus_rdata <= {wait_z, wait_code};
                    A_WAIT_SENSE: bus_rdata <= {wait_swap, wait_sel};
                    A_WAIT_LEVEL: bus_rdata <= {wait_halve, wait_level};
                    A_WAIT_BIAS: bus_rdata <= wait_bias;
                    A_WAIT_WAKE: bus_rdata <= wait_wake;
                    A_TO_BIAS:   bus_rdata <= to_bias;
                    A_TO_ZCAL:   bus_rdata <= to_zcal;
                    A_TO_LTRIM:  bus_rdata <= to_ltrim;
                    A_TO_TAP:    bus_rdata <= to_tap;
                    A_TO_WAKE:   bus_rdata <= to_wake;
                    A_CHK_LO:    begin
                                     bus_rdata <= chk_errors[15:0];
                                     chk_hi    <= chk_errors[31:16];
                                 end
                    A_CHK_HI:    bus_rdata <= chk_hi;
                    A_SEED:      bus_rdata <= {3'd0, seed};
                    A_SWAP_TOL:  bus_rdata <= {tol_mc, tol_z};
                    A_SWAP_TOL_LC: bus_rdata <= {8'd0, tol_lc};
                    default:     bus_rdata <= 16'd0;
                endcase
            end
        end
    end

endmodule

`default_nettype wire
