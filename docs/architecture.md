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
  plane streams change 1.25 UI before s0 rises, before slot 0 is sampled but while gate 7 is
  still open: the tap muxes' P ranks close on slot 7 2.75 UI after that change, so input 7
  reaches its gate through a passive low-pass (tx_sel8's header) that holds slot 7's bit past
  both P ranks' closing edges at every corner. The phases are placed against the clocks so
  that a selector output reaching the tx_mux4 inputs 230 ps after s_k rises (through tx_c2c)
  changes there at 2.5 UI mod 4: between the slowest edge (291 ps at ss_cold, slot 7) and the
  earliest (143 ps at ff), not at the typical 200 ps, at which slot 7 missed the main P rank
  at ss_cold with the package's supply noise. At the bench sources that drive the slice's
  pins, this is s_k's rising 50 % point 29 ps after cki_p's, mod 4 UI (the bench clock pins
  to the muxes' clock pins taken as 15 ps), with the drive of the datasheet's port table; no
  other drive or placement is claimed.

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
- tx_bias: `iref sleep ib_c2c ib_ck ib_mux ib_dm ib_dl ib_dt ib_drv ib_zr vcc vdd vss`, from a bench
  reference of 100 uA into `iref`: ib_c2c 8 x 50 uA, ib_ck 2 x 50 uA, ib_mux 4 x 450 uA,
  ib_dm, ib_dl, ib_dt 50 uA each (the three DAC references), ib_drv 150 uA (tx_drv's `ibd`: its
  followers, pre-drivers and the fixed 70 % of its main tails, untrimmed), ib_zr 50 uA
  (tx_zrep's `ib`, sourced from vcc: tx_zrep's sg13_hv diode sits at 1.04 .. 1.17 V, beyond a
  PMOS from vdd). `sleep` high turns every output off.
- tx_idac: `iout` sources current into a diode-connected device in tx_drv (port voltage
  0.4 .. 0.95 V); iout = code x iref / 16 (code 0..63, binary; the tap DAC uses c0..c3 and
  ties c4, c5 low).

## Output stage polarity and weights

v(pad_p) - v(pad_n) rises with m_p - m_n and with l_p - l_n (MSB pair 12 mA, LSB pair 6 mA at
DAC code 32: a fixed 70 % from `ibd` plus the trimmed 30 %, 8.4 + 0.1125 x code mA for the MSB),
and falls with tm and tl (the tap, up to 4 mA split 2:1). PAM4 level index L = 2 msb + lsb
(Gray 00, 01, 11, 10 give L = 0, 1, 2, 3) is sent as amplitude 2L - 3.

## Design codes and trained codes

Design codes (the lane deck's DESIGN_CODES, used by its stages drv and mux and by the benches
that say so): MSB DAC 32, LSB DAC 32, tap DAC 10, termination 16. The whole lane (stage full)
runs with the codes that the logic finds on the model at its corner; the tap code is the tap
register's reset value (10).

## Calibration and trim (the contract between the calibration blocks, the logic and the model)

The blocks tx_cmp, tx_ladder, tx_zrep and tx_sense, the loops tl_zcal and tl_ltrim, the
sequencer tl_seq and the model's stand-in for the analog side (tl/plant.py) all keep to this.

**What the comparator reads.** tx_sense sums, on each side, a pad leg (bus h) and a tap leg
(bus q) into its output through conductances 3 : 1 with a ground leg that is never switched
(in = 0.3 v(h) + 0.1 v(q)), by the logic's select code `sel[2:0]`, and hands the two sides to
tx_cmp as `in_p`, `in_n`; `swap` exchanges the two sides' sources. The comparator decides on
`a - b`:

| sel | p side (h, q) | n side (h, q) | in_p - in_n (swap 0) | a | b | used for |
|---|---|---|---|---|---|---|
| 0, 6, 7 | off | off | 0 | | | nothing is decided |
| 1 | `rep`, `rep` | `ext`, `ext` | 0.4 (rep - ext) | tx_zrep `rep` | tx_zrep `ext` (bench precision resistor) | termination calibration |
| 2 + L, L = 0..3 | `pad_p`, `t_(3-L)` | `pad_n`, `t_L` | 0.3 (pad_p - pad_n) + 0.1 (t_(3-L) - t_L) | `pad_p - pad_n` (static level L held) | (t_L - t_(3-L)) / 3 | level trim (L = 1 and 0; 2 and 3 are the mirror checks) |

tx_ladder's taps sit 0.63, 0.45, 0.27 and 0.09 of vcc below its top (t0 .. t3), so the targets
of the pads' differential levels are -0.18, -0.06, +0.06 and +0.18 of vcc for L = 0 .. 3
(-450, -150, +150, +450 mV at 2.5 V). `pad_n` is tx_drv's, on the coil's stage side (drv_n), as
`pad_p` is drv_p.

tx_cmp's `out_p` is 1 when `in_p` is above `in_n` (plus its offset). The logic works with the
decision `d = out_p xor swap`, "a is above b" (for a level: the pads' differential level above
its target), so that a comparison and its swapped twin agree
on the signal and disagree on the offset. tx_cmp's `dec` says that it has decided: high once its
latch has regenerated in a clock-high phase (its two buffered latch outputs differ), low while
the clock is low (reset, both equal). The logic reads `out_p` only with `dec` high, starts a
comparison only with `dec` low, and otherwise keeps the clock high and waits (tl_cmpctl): a
comparator that never decides holds its step until the step's time-out, flagged `no_dec`.

**Offset.** The one comparator and the one sense path serve every comparison, so their offset
is common to all. Each loop runs its search twice, with `swap` = 0 and 1, and takes the mean
of the two codes (rounded up): the offset moves the two results apart by the same amount, so
the mean cancels it to within a code.

**Convergence.** A pair of searches has converged when its two results lie within the loop's
swap tolerance of each other (tl_regs SWAP_TOL, SWAP_TOL_LC at reset: 18 codes for `z`, an
offset of about 33 mV at `a - b` at the smallest z step of the plant files; 32 for `mc` and 32
for `lc`, an offset of 38.3 mV at the pads' differential, 4 times the read path's sigma of 9.58
mV at tt, at the smallest steps there, 2.45 mV a code of `mc` at level 1 and of `lc` in the
second search with `mc` tracking it (ss_cold): tl_regs's header) and are not both at the same end of the code range (out of reach). A pair that has not
converged records its cause (reach or swap) and runs again; a step ends when its loop has
converged, or at its time-out, which sets the step's flag and, beside it, each cause the loop
reported and `no_dec` if the comparator is being waited for. A comparator stuck at one output
ends the two searches of a pair at opposite ends of the range (31 codes apart for `z`, 63 for
`mc` and `lc`): swap.
**Termination calibration (tl_zcal, 5-bit `z`).** The replica leg (the termination's trim
switches and legs, scaled) carries a known current from vcc; the precision resistor at `ext`
carries the same current. `d` = 1 (rep above ext) means the replica's resistance is below the
target, so `z` (conductance) is too high. Successive approximation from the MSB: set the trial
bit, compare, clear it when `d` = 1.

**Level trim (tl_ltrim, 6-bit `mc`, `lc`).** Run with the tap code at 0 and the termination code
already calibrated. The logic's data path holds a static level L (every symbol L). The pads'
differential at level L is `pad_p - pad_n = -k s_L`, s_L = S, D, -D, -S for L = 0 .. 3 (S = IM +
IL, D = IM - IL, the MSB and LSB pairs' currents; k = R_t R' / (2 R_t + R'), R_t the 50 ohm
termination, R' the far end plus both coils). Read single-ended, pad_p alone drops R_t S / 2 + k
s_L / 2, so levels trimmed on it depend on the far end (docs/failures.md, S24-RFAR); read
differentially against targets in the ratio 1 : 3 (levels 1 and 0), equal levels need S = 3 D (IM =
2 IL) whatever k is. `d` = 1 (the differential level above its target) means the level, negative at
L = 0 and 1, is too small, so the DAC code is too low: successive approximation from the MSB, keep
the trial bit when `d` = 1. Order: `mc` at level 1 (with `lc` at mid-scale 32; its result m1); `lc`
at level 0 with `mc` tracking it at half rate, `mc` = clamp(m1 + floor((`lc` - 32) / 2), 0, 63) at
every trial and after the pair (its result q2); then `mc` at level 1 again (its result m3); then
`lc` at level 0 again with `mc` tracking it from m3, `mc` = clamp(m3 + floor((`lc` - 32) / 2) -
floor((q2 - 32) / 2), 0, 63); each search twice (swap) and averaged. The MSB DAC's step is twice
the LSB's, so one `lc` code with half an `mc` code leaves D where the search before put it and
moves S by two LSB steps: the second search sets level 0 with level 1 held, and the third takes up
the floor's rounding and any error of the first (a near-tie under noise, or a pair mean rounded up:
one code). The third moves `mc` alone, and so S with D: a first-search error of one code would end
up in S, `lc` two codes from the noiseless path's (docs/failures.md, "LOGIC: the level codes one
search-1 code away"). The fourth search holds D as the third set it and sets S again, so both end
set by their own last search. Its tracking is the second search's from m1' = m3 - floor((q2 - 32) /
2): every pair it drives lies on the second search's lattice (`mc` steps at the same parity of
`lc`), so it drives at every `lc` the `mc` the second search drove there, and with nothing for it
to correct (m3 as tracked) it ends where the second search did (tl_ltrim's header). Searching one
code per read (lc alone at level 0, or mc at level 0 and lc at level 1) does not converge: S and D
both move by the same amount per unit of IL, so each search moves the other read's error
(S24-RFAR). The codes never exceed a ceiling, LEVEL_CODE_MAX = 63, the DAC's full scale (tl_ltrim
and tl_top; the conducting side of each output pair keeps VCE 0.596 V or more at code 63, against a
floor of 0.44 V: tx_drv's header, tl_ltrim's header): the code range of every search is 0 .. 63; a
trial above a lower ceiling would be driven and compared as the ceiling, and the OVR_MC and OVR_LC
overrides are clamped to it (both held by the RTL benches at a ceiling of 52 given as a parameter).
The third search only corrects `mc` for the `lc` just found: it is a 4-bit search, each swap over
the 16 codes from 8 below that swap's first `mc` result shifted by floor((`lc` - 32) / 2) (moved
inside 0 .. 63), whose first trial is that shifted result; when either of its swapped results ends
at an edge of that window that is not an end of the code range, it starts again as a full 6-bit
search. The fourth search likewise only corrects `lc` for that `mc`: a 4-bit search, each swap over
the 16 codes from 8 below that swap's `lc` result of the second search (moved inside 0 .. 63), its
first trial that result, with the same edge rule and a full 6-bit search with the same tracking
after it. A healthy trim takes 12 + 12 + 8 + 8 = 40 comparisons, 64 with both window searches sent
to full ones. A code that ends at 0 or at the ceiling with the target not reached is out of reach:
the loop reports it and runs the search again, until the level trim's time-out stops the sequencer
in its safe state with `to_ltrim` and the reach flag beside it (the specification's "time out and
flag it"). Since the ladder's targets are in a fixed ratio, the trimmed differential levels stand
in that ratio, whatever the absolute scale and whatever the far end's resistance.

**Settling.** Each comparison waits for the sense inputs to settle after whatever changed since
the one before: a DAC code (`mc`, `lc`), `z`, `sel`, `swap` or the static level, each with its
own wait (register fields of tl_regs), the longest of those that changed; what did not change
costs nothing. A code step settles through tx_sense in a time that grows with the log of the
step, so a code's wait is set for a step of 16 codes and shortened by a fixed amount per halving
of the step (the `mc` step plus half the `lc` step, the LSB pair carrying half the current; in
the `lc` searches both codes move together and the pads by the sum).
The defaults are at least 1.5 times the slowest corner's settle times: those of the
characterisation (the plant files' `code_settle_ns`, `z_settle_ns`, `sense_settle_ns`,
`bias_settle_ns`, `wake_settle_ns`) and the sense path's following of a code step at `pad_p`
with the select held (sense_follow bench), which the plant files do not carry and which is
far longer than `code_settle_ns` (the output stage alone). tl_regs's header gives each default
and its figures.
The defaults are also floors: a register write may lengthen a wait but never shorten it below
its default (a write below stores the default; the halving's default is a ceiling), because a
comparison made before its input settles can train silently to a wrong code that the swapped
pairs do not catch (the logic bench's case short_waits, tl_regs's header).

**Sequence (tl_seq).** Reset -> bias settle -> zcal -> level trim -> tap code from its register
-> data. Each step has a time-out that sets its flag in tl_regs and stops in a safe state
(codes held at the last pairs' means, data path idle, trained 0, also after a wake's time-out,
which holds the trained codes); the loop steps end only on
convergence, so a stuck loop always reaches its time-out (TO_ZCAL 2048 cycles against at most
about 810 healthy, TO_LTRIM 8192 against at most about 5200: 64 comparisons of at most 81
cycles, both window searches of the level trim sent to full ones). The bias, tap and wake steps
have fixed lengths; their time-outs catch a wait set at or above them. Sleep turns the tails
and bias off with every code retained, in the safe state too (CTRL.sleep); a warm wake waits
the wake settle and returns to data without training, the PRBS stream continuing with the word
after the last one sent. The `sleep` pin rises 2 cycles after the sequencer's state asks for it,
one clk320 cycle after the last data word has left the planes (tl_gray sends it 1.5 cycles after
the state's change), and falls with the state (tl_top's header, Sleep and the words).

**Register map (tl_regs; its header has every field and reset value).**

| addr | name | access | what |
|---|---|---|---|
| 0x00 | CTRL | rw | 0 run, 1 sleep, 2 zcal_en, 3 ltrim_en; 4 restart, 5 chk_clr (write 1, read 0): a write with bit 4 or 5 set is an action and leaves bits 3:0 as they are |
| 0x01 | STATUS | ro | 3:0 state, 4 trained, 5 chk_seeded, 6 chk_lock (the last word checked clean and not constant), 7 chk_dead (sticky: an all-zero or all-one word checked) |
| 0x02 | FLAGS | rw1c | 0 to_bias, 1 to_zcal, 2 to_ltrim, 3 to_tap, 4 to_wake, 5 reach_z, 6 reach_mc, 7 reach_lc, 8 seed_zero, 9 swap_z, 10 swap_mc, 11 swap_lc, 12 no_dec |
| 0x03 .. 0x05 | Z, MC, LC | ro | codes driven |
| 0x06 | TC | rw | 3:0 tap code register, 11:8 tc driven |
| 0x07 .. 0x0A | OVR, OVR_Z, OVR_MC, OVR_LC | rw | code overrides |
| 0x0B, 0x15, 0x16 | WAIT_CODE, WAIT_SENSE, WAIT_LEVEL | rw | comparison waits |
| 0x0C, 0x0D | WAIT_BIAS, WAIT_WAKE | rw | step waits |
| 0x0E .. 0x12 | TO_BIAS, TO_ZCAL, TO_LTRIM, TO_TAP, TO_WAKE | rw | time-outs (cycles) |
| 0x13 | CHK_LO | ro | 15:0 of the checker's count; the read takes 31:16 into CHK_HI |
| 0x14 | CHK_HI | ro | 31:16 of the count at the last CHK_LO read (read CHK_LO first) |
| 0x17 | SEED | rw | PRBS13 state at a cold start of data; a zero write refused |
| 0x18 | SWAP_TOL | rw | 7:0 z, 15:8 mc swap tolerance (codes), reset 18, 32 |
| 0x19 | SWAP_TOL_LC | rw | 7:0 lc swap tolerance, reset 32 |

**Data and its seed (tl_prbs, tl_regs).** In the data state the words are PRBS13
(x^13 + x^12 + x^2 + x + 1) from the generator state in the register SEED (0x17, bits 12:0,
reset value 0x1FFF, all ones); the generator takes SEED in every state but data, sleep and
wake, so each cold entry into data starts from it, and it holds its state in sleep and wake, so
a warm wake continues the stream (no word lost, none repeated). A write whose bits 12:0 are all zero is refused (SEED keeps
its value), since the all-zero state never leaves itself and would send zeros for ever; the
refusal sets the sticky FLAGS bit 8, seed_zero (rw1c), which stops nothing. tl_regs's header
holds the whole register map.

**The logic's ports to the analog side** (tl_top): `z[4:0]`, `mc[5:0]`, `lc[5:0]`, `tc[3:0]`,
`sleep`, `sel[2:0]`, `swap`, `cmp_clk` (the comparator's clock, 160 MHz divided), `cmp_out`
(tx_cmp's `out_p`, in), `cmp_dec` (tx_cmp's `dec`, in), and the plane streams `m[31:0]`,
`l[31:0]`.

**The model's stand-in for the analog side** (tl/plant.py) takes the block characterisation
at one corner as a parameter file (JSON, every voltage in V, every time in ns):
`ladder_v[4]` (tap k as tx_sense loads it at sel 2 + k), `ext_v`, `rep_v[32]` (against `z`),
`pad_p_ref_v[4]` (static levels at mc = lc = 32, z = 16, tap 0), `pad_p_mc_v[4][64]` (against
`mc` at lc = 32, z = 16), `pad_p_lc_v[4][64]` (against `lc` at mc = 32, z = 16),
`pad_p_z_v[4][32]` (against `z` at mc = lc = 32), the same four for `pad_n` (`pad_n_ref_v`,
`pad_n_mc_v`, `pad_n_lc_v`, `pad_n_z_v`: tx_drv's pad_n on the coil's stage side), `cmp_offset_v`
(referred to `a - b`: for a level, the pads' differential less its target; one figure for both
selects, the level read's, whose gain 0.3 is the smaller), `cmp_offset_sigma_v`, `cmp_noise_v_rms`,
`bias_settle_ns`, `code_settle_ns`, `z_settle_ns`, `sense_settle_ns`, `wake_settle_ns`,
`cmp_decision_ns` (also the plant's `dec`: high that long after the clock rises, low while it is
low). Each pad's static level at other codes is the reference plus the three
deviations (mc, lc and z taken one at a time), which the characterisation shows is within
its stated error; at sel 2 + L the plant decides on `a = V_pad_p(L) - V_pad_n(L)` against
`b = (ladder_v[L] - ladder_v[3 - L]) / 3`, at sel 1 on `rep` against `ext`.
