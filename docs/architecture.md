# trimlevel: architecture and block contracts

This page fixes what every block may assume of its neighbours: timing, signal levels, bias
and polarity. A block's own header gives its topology and sizes; where a header and this page
disagree, the header is wrong. Names and ports are those of the block table (trimlevel: blocks
and ports).

## Timing

| quantity | value |
|---|---|
| symbol rate, UI | 10.24 GBd, UI = 97.65625 ps |
| quarter-rate clock (ci, cq) | 2.56 GHz, period 4 UI = 390.625 ps |
| selector phases s0..s7 | 320 MHz, period 32 UI = 3.125 ns; s_k high for one 2.56 Gb/s bit (4 UI) |
| plane streams m[i], l[i] | 320 Mb/s, one bit per 32 UI |

Time is counted in UI from a rising edge of `ci_p` at the clock pins of the main tx_mux4
(`ci_p` high in [0, 2) mod 4, `cq_p` high in [1, 3) mod 4).

- **tx_sel4 quadrants.** Slot j passes in quadrant [j, j+1) mod 4:
  slot 0 = ci & !cq, slot 1 = ci & cq, slot 2 = !ci & cq, slot 3 = !ci & !cq.
- **tx_mux4 retiming.** A first rank P of four latches, transparent while `ci_n` is high,
  closes at 0 mod 4 and samples all four streams at once. Then slot 0 = P0; slot 1 = P1 then
  a latch on `cq_n`; slot 2 = P2 then a latch on `ci_p`; slot 3 = P3 then a latch on `ci_p`
  then one on `cq_p`. The retimed streams change at about 2.5, 3, 4 and 5 UI (plus a latch
  delay) and are selected in [4,5), [5,6), [6,7) and [7,8): at least 1.2 UI of setup and
  1 UI of hold for every slot.
- **Input timing at tx_mux4.** Each 2.56 Gb/s stream changes at 2.5 UI mod 4 (1.5 UI before
  the main P rank closes and 2.5 UI before the tap's P rank closes): about 1 UI of margin
  either way.
- **Tap muxes.** A tap tx_mux4 is the same assembly with the same four streams, and its
  quarter-rate clocks rotated by one phase (its ci is cq, its cq is ci inverted), so every
  latch and every selection happens one UI later: in UI n it sends symbol n - 1. (Rotating the
  data wiring instead would send the wrapped stream 3 a word early.)
- **tx_sel8 timing.** Gate k is open while s_k is high, for slot k of the 320 MHz cycle; the
  plane streams change 1.25 UI before s0 rises, after the last sample of slot 7 and before
  slot 0 is sampled. The bench places the phases so that the selector output, through tx_c2c,
  changes at 2.5 UI mod 4 at the tx_mux4 inputs.

## Signal levels (single-ended)

| name | high | low | used by |
|---|---|---|---|
| CMOS | vdd | 0 | s0..s7, m, l, codes, sleep, tx_sel8 y, tx_c2c input |
| D (CML data) | vcc | vcc - 0.3 V | tx_c2c out, tx_latch d and q, tx_sel4 d and y, tx_drv m, l, tm, tl |
| C (CML clock) | vcc - 0.6 V | vcc - 0.9 V | bench clock into tx_ckbuf, tx_ckbuf out, ck of tx_latch, ci/cq of tx_sel4 |

D-levels drive the upper pair of a two-level HBT stack, C-levels the lower pair. With VBE of
0.75 to 1.0 V over the corners, both pairs then keep VCE near 0.6 V and the tail node sits at
about vcc - 1.55 V (0.8 to 1.1 V), where an sg13_lv NMOS tail stays saturated. No HBT stack
has three levels. Every npn13G2 must keep VCE in 0.4 .. 1.6 V, VBE in 0.65 .. 0.96 V and
ic below 3 mA per emitter at every corner (vcc 2.375 .. 2.625 V, -20 .. 100 C).

## Bias

- `ib` of every CML leaf and of tx_c2c is a current input: the bias block sources current
  into it from a PMOS mirror, and the leaf sinks it into a diode-connected sg13_lv NMOS that
  its tails mirror. Each leaf takes 50 uA. Leaves of an assembly share one `ib` node, so an
  assembly takes 50 uA times its leaves (tx_mux4: 8 latches + 1 selector = 450 uA).
- tx_bias: `iref sleep ib_c2c ib_ck ib_mux ib_dm ib_dl ib_dt vcc vdd vss`, from a bench
  reference of 100 uA into `iref`: ib_c2c 8 x 50 uA, ib_ck 2 x 50 uA, ib_mux 4 x 450 uA,
  ib_dm, ib_dl, ib_dt 50 uA each (the three DAC references). `sleep` high turns every output off.
- tx_idac: `iout` sources current into a diode-connected device in tx_drv (port voltage
  0.4 .. 0.95 V); iout = code x iref / 16 (code 0..63, binary; the tap DAC uses c0..c3 and
  ties c4, c5 low).

## Output stage polarity and weights

v(pad_p) - v(pad_n) rises with m_p - m_n and with l_p - l_n (MSB pair 12 mA, LSB pair 6 mA),
and falls with tm and tl (the tap, up to 4 mA split 2:1). PAM4 level index L = 2 msb + lsb
(Gray 00, 01, 11, 10 give L = 0, 1, 2, 3) is sent as amplitude 2L - 3.

## Codes fixed in the first transistor lane

Design values, stated in the lane deck and found by the calibration logic later: MSB DAC 48,
LSB DAC 48, tap DAC (stated in the deck), termination code (stated in tx_drv's header).
