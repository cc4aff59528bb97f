# trimlevel

trimlevel is a PAM4 transmitter slice at 10.24 GBd (20.48 Gb/s) for the host side of a
pluggable optical module's electrical interface, built on IHP SG13G2: npn13G2 HBT current-mode
logic in the fast path and sg13_lv CMOS for bias, trim and logic. A 128-bit word at 160 MHz is
Gray-mapped and split by SystemVerilog into MSB and LSB planes of 32 streams at 320 MHz; CMOS
8:1 transmission-gate selectors make four 2.56 Gb/s streams a plane; HBT CML 4:1 muxes on
quarter-rate clocks make full rate, with a second mux a plane, one UI later, for the
post-cursor tap; a current-mode output stage sums an MSB pair (12 mA), an LSB pair (6 mA) and
the tap into trimmable rppd terminations, with CMOS current DACs on its tails. One untrimmed
StrongARM comparator, read through high-side switches and one matched divider pair, compares
the static pad levels with an rhigh ladder and a replica termination leg with a bench
precision resistor; the logic's loops find the termination and level codes from its
decisions, and a link model built from block simulations at each corner predicts the eye.
The logic goes through the kit's stock OpenROAD flow; an IBIS file and a C++ IBIS-AMI model,
both from transistor runs, carry the measured levels, the tap and the wake-up state to board
and package teams; `docs/datasheet.md` is the datasheet. The project also holds its own
channel model and bench receiver. No compliance with a standard is claimed.

## Block diagram

```
128b @160 MHz -> tl_top (tl_prbs, tl_gray; tl_regs, tl_seq, tl_zcal, tl_ltrim, tl_cmpctl)
  -> m[31:0], l[31:0] @320 MHz
  per plane: 4 x tx_sel8 (8:1 TG, phases s0..s7) -> 4 x tx_c2c -> 4 streams @2.56 Gb/s, CML
  tx_mux4 msb, tx_mux4 lsb         (ci, cq from tx_ckbuf)              --\
  tx_mux4 msb-tap, tx_mux4 lsb-tap (same streams, clocks one phase on) --> tx_drv -> tx_esd x2 -> pads -> channel
  tx_idac x3 -> tx_drv tails;  tx_bias -> every CML tail, the DAC references, tx_drv's untrimmed bias, tx_zrep's ib
  calibration: pad_p, tx_ladder taps, tx_zrep rep/ext -> tx_sense (sel, swap) -> tx_cmp -> cmp_out -> tl_top
```

The contracts between blocks (timing, levels, bias, polarity, and the calibration contract
between the calibration blocks, the logic and the model) are in
[docs/architecture.md](docs/architecture.md).

## Results

Every figure names the run that made it and its source. "extracted" means the drawn output
stage tx_drv as extracted from its layout (wiring capacitance, signoff's extraction with
parallel devices merged, see "The drawn output stage") with every other block from its
schematic; "schematic" means the hand-written transistor netlists of `blocks/` with junction
areas and estimated wire loads, tx_drv too; "model" the link model of `tl/model.py` with its
parameters from block simulations at the same corner. Two runs made the figures:

- "clean clone, e652028": `.ci/run` on a clean clone of commit e652028 with ../shared beside it,
  an empty HOME and CI=true (its `signoff run` of both configurations, 66 minutes in all): the
  extracted stage as drawn, the calibration blocks in tx_slice, the logic with its code ceiling.
  `signoff run signoff/trimlevel.toml` ended SIGNOFF PASS (spec 20 of 20 items, faults 3 of 3);
  `signoff run signoff/tx_drv.toml` SIGNOFF OPEN (DRC, LVS, pex and its fault passed;
  return_loss_drawn missed at ss and ss_cold, in signoff/pending).
- "signoff run, 23c12e7": `signoff run signoff/trimlevel.toml` on the working tree of commit
  23c12e7, before the drawing (output pairs 14 / 7, wide terminations, tx_drv from its schematic).

Each lane bench finds its own codes first: `benches/characterise.py` simulates the blocks at the
corner and writes the plant parameter file, the logic (`tl_top` in Icarus, `tl/train.py`)
trains on it from reset at 160 MHz, and the whole transistor lane then carries PRBS13 with the
codes that the logic drives in data (the tap code is its register's reset value, 10).

| figure | extracted (clean clone, e652028) | schematic (signoff run, 23c12e7) | limit |
|---|---|---|---|
| PRBS13 PAM4 symbol errors at 10.24 GBd, every corner (lane) | 0 at tt, ss, ff, ss_cold | 0 at every corner | at most 0 |
| PRBS13 symbols compared, every corner (lane) | 520 | 520 | at least 512 |
| smallest far-end sub-eye height, worst corner (lane) | 84.0 mVppd (ss_cold); 86.7 tt, 88.7 ss, 86.2 ff | 84.5 (tt) | at least 60 |
| smallest far-end sub-eye width, worst corner (lane) | 0.344 UI (ff); 0.359 tt, 0.375 ss, 0.359 ss_cold | 0.344 (ff) | at least 0.35 (stretch): missed at ff |
| energy per bit at tt, vcc and vdd of the slice (lane) | 10.95 pJ/bit (224.2 mW; the calibration blocks' static current included) | 10.82 | at most 16 |
| model against transistor sub-eyes, worst of three (lane) | 3.44 % tt, 3.75 ss, 2.56 ff, 5.57 ss_cold | 3.70, 2.08, 7.36, 1.27 % | at most 20 |
| IBIS-AMI against transistor sub-eyes, worst of three (lane) | 10.28 % tt, 7.40 ss, 16.59 ff, 4.30 ss_cold (exact channel: 16.33, 5.84, 23.22, 11.28 %) | not built | at most 20 |
| level mismatch ratio after trim, 8 samples a corner (mismatch) | 0.9885 .. 1.0112 tt, 0.9927 .. 1.0171 ss, 0.9899 .. 1.0060 ff, 0.9937 .. 1.0203 ss_cold | 0.9858 .. 1.0106 over all | at least 0.95 |
| level mismatch ratio before trim, design codes (mismatch) | 0.9788 .. 1.0219 over all | 0.9754 .. 1.0222 | printed (stretch) |
| single-ended output impedance after the logic's zcal, each pad, 8 samples a corner (outstage) | 50.35 .. 51.38 ohm tt, 50.45 .. 51.44 ss, 50.23 .. 51.49 ff, 50.33 .. 51.31 ss_cold | 50.07 .. 50.99 | 45 .. 55 |
| output HBTs' smallest VCE at the logic's code ceiling (52), tap 0, over corners and samples (outstage) | 0.4283 V (ff) | - | the kit's 0.4 V (no row) |
| differential return loss at 5.12 GHz with pad and ESD, at the trained code (outstage) | 10.30 dB tt, 10.18 ss, 10.16 ff, 10.25 ss_cold | 10.34 .. 10.84 dB | at least 10 |
| the same of the drawn stage alone at its code nearest 50 ohm, tap code 15 (return_loss, signoff/tx_drv.toml) | 10.16 dB tt (z 16), 9.94 ss (z 28), 10.05 ff (z 6), 9.96 ss_cold (z 25): missed at ss and ss_cold | (schematic, return_loss bench at 8ed3a18: 10.38 tt, 10.17 ss, 10.26 ff, 10.18 ss_cold) | at least 10 (pending) |
| warm wake with retained codes, every static level within 2 % (wake) | 90.8 ns tt, 100.4 ss, 83.7 ff, 88.0 ss_cold | 90.8, 100.4, 83.8, 88.1 | at most 200 |
| cold training from reset at 160 MHz, 2523 cycles (model) | 15.77 us at every corner | 15.77 | at most 20 |
| vertical margin at an estimated SER of 1e-6 (model) | 53.3 mV tt, 42.4 ss, 62.4 ff, 43.3 ss_cold | 45.3, 35.4, 57.7, 36.6 | at least 30 (stretch) |
| noise the margin assumes, at the far end (model, `.noise`) | 0.195 mV rms tt, 0.198 ss, 0.192 ff, 0.185 ss_cold | 0.191, 0.194, 0.189, 0.182 | printed |
| random jitter the margin assumes | 0.5 ps rms (an assumption) | 0.5 | printed |
| logic bench around the plant: failed cases (logic) | 0 of 11 | 0 of 11 | at most 0 |
| logic outputs unknown after reset, 2000 cycles, Icarus (logic) | 0 of 11 ports | 0 | at most 0 |
| worst setup slack after routing, slow and fast, 5 % derate (flow) | 0.339 ns (slow; 1.554 at fast) | not built | at least 0 |
| worst hold slack after routing, slow and fast, 5 % derate (flow) | 0.058 ns (fast; 0.212 at slow) | not built | at least 0 |
| routing DRC and max slew, capacitance, fanout violations (flow) | 0 | not built | at most 0 |
| derate the flow applied, early and late (flow) | 5 % | not built | at least 5 |

Faults (`[[fault]]`, patches under tests/faults/ applied to a copy), each caught in the run
"clean clone, e652028" (faults 3 of 3 and 1 of 1): in the logic, a time-out the sequencer
ignores, caught by logic_bench (1 failed case); in circuits, a DAC bit of a quarter of its
weight in tx_idac, which moves a row of the model (the trim stops out of reach, caught by
training: 50 us, the budget, at every corner), and tx_bias's
mirror gate line given 20 pF for 20 fF, a unit slip that slows the warm wake about threefold
(caught by wake: 238.6 to 336.3 ns at the four corners in that run); in the layout (signoff/tx_drv.toml), one unit termination leg
of pad_n left off its pad bus in layout/tx_drv.py, caught by LVS. The earlier circuit fault of
tx_drv's fixed termination leg (a schematic patch) is retired: with tx_drv drawn, its schematic
is no longer what the benches simulate.

A rate from the lane is no error rate: 520 symbols (1040 bits) a corner were simulated and
compared, with ngspice's devices silent in transient. The model's margin at 1e-6 is an
estimate with the noise and random jitter that it states.

### The lane at every corner

Extracted tx_drv, the run "clean clone, e652028" (the calibration blocks in the slice):

| corner | codes z / mc / lc / tc (from the logic) | errors in 520 | sub-eyes (mVppd) | smallest width (UI) | energy (pJ/bit) | model's sub-eyes (mVppd) | model error | AMI's sub-eyes (mVppd) | AMI error | lane deck CPU (s); characterisation and model (s) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt (27 C, nominal supplies) | 15 / 32 / 33 / 10 | 0 | 91.4, 86.7, 104.8 | 0.359 | 10.95 | 91.5, 89.6, 103.0 | 3.44 % | 100.8, 90.8, 106.9 | 10.28 % | 1261; 107 |
| ss (100 C, low supplies) | 26 / 36 / 36 / 10 | 0 | 89.5, 88.7, 101.8 | 0.375 | 9.68 | 92.0, 92.1, 101.6 | 3.75 % | 88.9, 82.2, 95.5 | 7.40 % | 1721; 132 |
| ff (-20 C, high supplies) | 5 / 26 / 28 / 10 | 0 | 96.1, 86.2, 109.5 | 0.344 | 12.37 | 94.1, 85.0, 106.7 | 2.56 % | 112.1, 99.6, 117.6 | 16.59 % | 1618; 136 |
| ss_cold (-20 C, low supplies) | 24 / 38 / 38 / 10 | 0 | 85.0, 84.0, 96.3 | 0.359 | 9.57 | 89.7, 87.9, 99.8 | 5.57 % | 88.6, 81.7, 95.6 | 4.30 % | 1512; 127 |

The run before the calibration blocks went into the slice ("clean clone, 717f54b", extracted
tx_drv) gave 89.8, 86.3, 101.9 mVppd at tt, 89.8, 89.1, 102.0 at ss, 96.3, 86.5, 109.7 at ff and
86.1, 85.2, 98.7 at ss_cold, 10.84 pJ/bit at tt, with the same codes.

Schematic tx_drv, the run "signoff run, 23c12e7":

| corner | codes z / mc / lc / tc (from the logic) | errors in 520 | sub-eyes (mVppd) | smallest width (UI) | energy (pJ/bit) | model's sub-eyes (mVppd) | model error | lane CPU (s), and characterisation with model (s) |
|---|---|---|---|---|---|---|---|---|
| tt (27 C, nominal supplies) | 15 / 32 / 33 / 10 | 0 | 89.9, 84.5, 98.5 | 0.359 | 10.82 | 86.6, 82.6, 99.4 | 3.70 % | 933; 196 |
| ss (100 C, low supplies) | 26 / 36 / 36 / 10 | 0 | 88.5, 88.3, 99.6 | 0.375 | 9.56 | 89.7, 86.4, 100.0 | 2.08 % | 1123; 247 |
| ff (-20 C, high supplies) | 5 / 27 / 28 / 10 | 0 | 94.5, 85.0, 103.7 | 0.344 | 12.22 | 87.5, 81.4, 99.0 | 7.36 % | 1092; 264 |
| ss_cold (-20 C, low supplies) | 24 / 39 / 38 / 10 | 0 | 86.5, 84.6, 95.9 | 0.359 | 9.47 | 87.1, 85.6, 97.1 | 1.27 % | 1031; 264 |

In the run "clean clone, 717f54b", the extracted stage's smallest sub-eyes were 0.6 to 1.8 mVppd larger than the schematic's at each
corner although its wiring is larger than the estimates, most likely (not separated by a run) because its output pairs are one seventh smaller (less base capacitance on
the pre-drivers) and its pads carry less device capacitance (narrow terminations). Between the
two, the lane at tt on the schematic with its HBTs as m fixed cells (commit 8ed3a18, `signoff sim
... lane --corner tt`) gave 0 errors and 84.61 mVppd, and on the first drawn stage (wide
terminations, 14 / 7 cells, pre-driver outputs 49 fF; commit f867616, not merged netlist)
77.97 mVppd at tt, 83.74 at ss and 76.95 at ff with 0 errors; at ss_cold that layout's floating
dummy leg left the characterisation without an operating point (docs/failures.md). The first
16 symbols (1.56 ns) are left out as settling; 1131 bits are simulated a corner. Before the
lane ran with the codes the logic found, it made 11 errors at ff with its sub-eyes closed
(docs/failures.md, the cause and each attempt).

![Far-end eye at tt](docs/eye_tt.png)

The eye plot, the training trace and the bathtub were written by the run "clean clone,
e652028" (the lane and the model bench at tt, extracted tx_drv); their titles name that commit.
The datasheet (`docs/datasheet.md`) also shows the eye at the worst corner (ss_cold), from the
same run.

![Training at tt: codes and comparator decisions](docs/training_tt.png)
![Bathtub at tt: margin at SER 1e-6 against sampling phase](docs/bathtub_tt.png)

### CPU time of each bench (a record, not a limit)

| bench (one corner and sample) | extracted tx_drv (clean clone, 717f54b) | schematic (signoff run, 23c12e7) | what it simulates |
|---|---|---|---|
| lane | 1261 s lane deck at tt (1.11 s a bit simulated; 1512 .. 1721 s at the other corners; clean clone, e652028) + 107 .. 136 s characterisation and model + 11 to 12 s for the AMI | 933 s (0.83 s a bit) + 196 s at tt | the whole slice with its calibration blocks, channel and receiver; blocks for the plant and the model; the AMI library through the lane's channel |
| model | 235 s of characterisation at tt, then the logic (a few seconds of Icarus) and the model | 116 s | output side, calibration path, pulses, mux timing, noise |
| outstage | 213 .. 234 s a sample at tt (247 .. 304 ss, 241 .. 292 ff, 382 .. 432 ss_cold) | 89 .. 131 s | replica, comparator path, .ac of the pads |
| mismatch | 152 .. 184 s a sample at tt (228 .. 280 ss, 187 .. 228 ff, 198 .. 279 ss_cold) | 95 .. 129 s (740 .. 880 s at ss) | pad_p against every code, replica, ladder, trimmed levels |
| wake | 89 s at tt | 39 s | four sleep-to-wake transients |
| logic | under a minute | under a minute | 11 cocotb cases and the reset test in Icarus |
| flow | 2072 s of CPU, 1156 s wall on two threads (clean clone, e652028) | - | the stock OpenROAD flow, RTL to routed and filled layout |

The clean-clone run's `signoff run signoff/trimlevel.toml` took 59 minutes for its rows (3527 s)
and 8 minutes for its faults (474 s) on the eight cores of this machine, and `.ci/run` to that
point 68 minutes; its signoff/tx_drv.toml run did not start (see Records). The whole run of
23c12e7 took 54 minutes for its rows, before its faults.

Since then the output-stage benches and the characterisation sweep their codes and static
levels in quarter steps with the DAC bits and the data inputs ramping between whole values (so
that a point starts from its neighbour's operating point rather than through gmin stepping), and
outstage reads both frequencies from one .ac. At ss, sample 1 (seed 1), each bench run alone on
the schematic with tx_drv of 368d555 (before: that commit; after: branch h_speed), the figures
the same to the printed digit and the plant files' pad_p tables within 1.1 nV:

| bench at ss, sample 1 | CPU before | CPU after |
|---|---|---|
| mismatch (`signoff sim ... mismatch --corner ss --samples 2`, sample 1) | 777 s (pad_p sweeps about 700 s) | 98 s (pad_p sweeps 53 s, calibration path 21 s, timing decks 23 s) |
| outstage (benches/outstage.py with that run's header and cells) | 199 s (final .ac and levels 43 s) | 144 s (final 12 s; the comparator search, 12 transients from their own operating points, 113 s) |
| model (`signoff sim ... model --corner ss`): characterisation | 151 s (static deck 88 s) | 111 s (static deck 47 s) |

After only (`signoff sim` of one bench at one corner, two samples): mismatch at ss_cold 78 and
81 s, at ff 82 and 83 s; outstage at tt 118 and 121 s (106 s without mismatch), at ff 141 and
155 s (142 s without); the model's characterisation at ss_cold 133 s (static deck 67 s). At ff
the level sweeps in quarter steps do not pay: most substeps there still go through gmin stepping,
so outstage's final deck took 28 to 38 s (in whole steps, an experiment deck of sample 1: 15 s),
against 9 s at tt and 12 s at ss.

Then (branch charcpu) the characterisation's static deck has the channel's DC resistances in
the channel's place (1.4 ohm a side, read by an operating point of the channel alone) and runs
under KLU, the settle and pulse decks run under KLU, the settle deck with a 0.4 ns step
ceiling, and the lane's training asks for the plant alone (no eye decks at the design codes,
no mixed or model points in the static deck). `python -m benches.characterise --compare-static` at tt
(extracted tx_drv; the header and cells of `signoff sim ... model --corner tt`): the static
deck with the channel under Sparse 1.3 took 125.8 s of CPU, with its DC path under KLU 44.1 s,
the plant's tables and far-end levels the same to 2 nV. The comparator deck (char_cmp.sp) is
new in both rows below:

| extracted tx_drv, tt | before | after (branch charcpu) |
|---|---|---|
| model bench's characterisation (`signoff sim ... model --corner tt`) | 221.9 s at 8c4f519 (static 114.0, cal 4.3, sense 6.7, settle 30.5, pulse 44.0, mux 16.8, noise 5.7) | 132.4 s at 487829d (static 42.7, cal 4.4, sense 6.4, settle 11.3, cmp 6.7, pulse 32.7, mux 21.6, noise 6.5) |
| lane's characterisation and model (`signoff sim ... lane --corner tt`, cpu_s_model) | 355.6 s (clean clone of 717f54b; lane deck 1275 s) | 107.6 s at 487829d (plant 60.3 s, model at the trained codes 47.3 s; lane deck 1053 s) |

Both benches trained as before: 15.769 us to codes z 15, mc 32, lc 33, tc 10; the model
bench's vmargin 53.47 mV before and 53.52 after (its pulse responses under KLU within 0.83 uV);
the lane's 0 errors in 520, smallest sub-eye 86.30 mVppd and model_error_pct 4.00 as in the
clean clone. The plant files' pad_p tables moved by
1.2 nV at most, the settle times by 0.21 ns (the step ceiling). In an experiment run of the
branch's decks at ss, ff and ss_cold (the corners' headers of the clean-clone lane run, the
cells of the tt model run), the static, settle, pulse and comparator decks converged under KLU
too (static deck 34.8, 60.1 and 80.1 s).

## The drawn output stage

tx_drv is the one drawn block (`layout/tx_drv.py`, `make layout`; the picture below was written
by `make layout PNG=docs/layout_tx_drv.png`, and docs/layout_tx_drv.md gives its floorplan and
figures). Devices are the kit's own: KLayout's SG13_dev PCells for the MOSFETs, rppd and cmim,
and for every HBT the kit's fixed npn13G2 cell (Nx = 1), so the schematic's HBTs are m of that
cell (LVS multiplies by m alone). signoff/tx_drv.toml (kind analog) judges its DRC (the kit's
KLayout deck), its LVS (Magic and netgen) and the specification's row on the drawn block,
return_loss_drawn; in signoff/trimlevel.toml tx_drv has its layout key, so every bench that
holds it (lane, model, outstage, mismatch, wake) simulates the extracted stage, whose wire loads
replace the schematic's estimates. Extraction is capacitance only. The netlist simulated is
signoff's extraction with each device's parallel copies merged into m
(`layout/merge_parallel.py`, `make extracted`; Magic writes one device per finger and per cell:
538 device lines, 132 merged), which signoff matches against the schematic again.

What the extraction added against the estimates the schematic carried (sum of every extracted
capacitor on the net, in the netlist that `make extracted` wrote from the layout of commit
717f54b):

| net | extracted wiring (fF) | schematic's estimate (fF) |
|---|---|---|
| pad_p, pad_n | 56.5, 56.5 (43.7 and 44.3 of it to vss) | 10 each |
| pre-driver outputs ypm, ynm (MSB) | 34.0, 35.7 | 6 each |
| pre-driver outputs ypl, ynl (LSB) | 21.3, 23.3 | 4 each |
| tap pre-driver outputs yptm, yntm, yptl, yntl | 17.2, 15.7, 14.7, 16.6 | 3 each |
| output-pair emitters eom, eol, eotm, eotl | 170.0, 119.9, 78.5, 57.6 | 5, 4, 3, 3 |
| pre-driver load rail (decoupled by 0.9 pF) | 174.7 | 10 |
| the whole block | 2911 | about 150 |

Area 72415 um2 (371.7 x 194.8 um). The return loss is the binding cost: 200 fF of pad and ESD
a pad (the specification's) and the stage's own devices (the output pairs' collectors about
120 fF, the terminations about 110 fF on the schematic at 5.12 GHz) left little for wiring, and
the first drawn stage read 8.66 dB at tt. Four attempts (docs/failures.md, drawn output stage)
took it to 10.16 dB at tt and 9.94 dB at ss (narrower terminations in tx_drv and tx_zrep,
output pairs 12 / 6 cells a side in place of 14 / 7, the pad wiring from 92 to 56.5 fF);
return_loss_drawn stands in signoff/pending with its best figure.

![tx_drv as drawn](docs/layout_tx_drv.png)

## Blocks

Leaf blocks are the cells that signoff lists; assemblies only instantiate leaves. Where a port
list differs from the block table of the specification's blocks and ports, it is marked.

| block | file | ports |
|---|---|---|
| tx_sel8 | blocks/tx_sel8.spice | `d0..d7 s0..s7 y vdd vss` |
| tx_c2c | blocks/tx_c2c.spice | `a y_p y_n ib vdd vcc vss` |
| tx_ckbuf | blocks/tx_ckbuf.spice | `a_p a_n y_p y_n ib vcc vss` |
| tx_latch | blocks/tx_latch.spice | `d_p d_n ck_p ck_n q_p q_n ib vcc vss` |
| tx_sel4 | blocks/tx_sel4.spice | `d0_p d0_n .. d3_p d3_n ci_p ci_n cq_p cq_n y_p y_n ib vcc vss` |
| tx_mux4 (assembly) | blocks/tx_mux4.spice | `d0_p .. d3_n ci_p ci_n cq_p cq_n y_p y_n ib vcc vss` |
| tx_drv | blocks/tx_drv.spice | `pad_p pad_n m_p m_n l_p l_n tm_p tm_n tl_p tl_n ibm ibl ibt ibd z0..z4 sleep vcc vdd vss` (adds `ibd`, its untrimmed bias, after `ibt`) |
| tx_idac | blocks/tx_idac.spice | `c0..c5 iref iout vdd vss` |
| tx_bias | blocks/tx_bias.spice | `iref sleep ib_c2c ib_ck ib_mux ib_dm ib_dl ib_dt ib_drv ib_zr vcc vdd vss` (`ib_zr`: tx_zrep's ib, from vcc) |
| tx_esd | blocks/tx_esd.spice | `pad core vcc vss` |
| tx_cmp | blocks/tx_cmp.spice | `in_p in_n clk out_p out_n vdd vss` |
| tx_ladder | blocks/tx_ladder.spice | `top bot t0 t1 t2 t3` |
| tx_zrep | blocks/tx_zrep.spice | `rep ext z0..z4 ib vcc vdd vss` |
| tx_sense | blocks/tx_sense.spice | `pad_p rep ext t0 t1 t2 t3 sel0 sel1 sel2 swap in_p in_n vcc vdd vss` |
| tx_slice (assembly) | blocks/tx_slice.spice | `pad_p pad_n m0..m31 l0..l31 s0..s7 cki_p cki_n ckq_p ckq_n iref z0..z4 mc0..mc5 lc0..lc5 tc0..tc3 sel0 sel1 sel2 swap cmp_clk cmp_out ext sleep vcc vdd vss` (the data path and the calibration blocks; see its header) |

Each block's header gives its figures with the bench and corner that made them; the block
benches are `[[bench]]` decks of signoff/trimlevel.toml (`blk_*`), run by `make blocks-mux`,
`make blocks-drv` and `make blocks-cal` at `CORNER=tt` (or ss, ff, ss_cold). No row uses them,
so `signoff run` does not run them.

## The calibration

One untrimmed comparator serves every comparison, so its offset is common to all, and each
search runs twice with the comparator's inputs swapped and takes the mean (docs/architecture.md,
Calibration and trim). tx_sense reaches the pads, the ladder and the replica, all near vcc, with
sg13_hv switches, then one matched pair of rhigh dividers (0.4) into tx_cmp's range.
tx_ladder's taps fall 0.27, 0.21, 0.15 and 0.09 of vcc below vcc, so their ratio (9:7:5:3), not
their absolute value, sets the level spacing. tx_zrep is tx_drv's termination scaled 40 times
in resistance, 200 uA into it and into the bench's 2 kohm precision resistor (0.1 %, outside the
IP, at the slice's pin `ext`), four times its `ib` (tx_bias's `ib_zr`, from vcc). All four sit in
tx_slice; in the lane they are static, as in data (sel 0, swap 0, cmp_clk low). Figures of the blocks (their headers): comparator offset sigma 2.0 mV over 8 samples at tt
(`blk_cmp`), decision 0.27 ns tt and 0.41 ns ss; the swapped pair of searches leaves 0.3 mV of
the path's offset at most over 4 samples (`blk_calpath`).

## The logic

`rtl/`: `tl_top` holds `tl_prbs` (PRBS13 generator and checker), the static-level word source of
the level trim, `tl_gray`, `tl_regs` (register block on a simple synchronous bus), `tl_cmpctl`
(the comparator's waits and clock), `tl_zcal`, `tl_ltrim` and `tl_seq`. The sequence from reset:
bias settle, zcal (5-bit search, twice with swap), level trim (mc at level 1, lc at level 2,
then mc again in a 4-bit window, each twice with swap), the tap code from its register (10),
data. Every step has a time-out that sets its flag and stops in a safe state; a code that ends
at the end of its range with the target unreached sets its out-of-reach flag and stops there
too. The DAC codes mc and lc never exceed 52 (LEVEL_CODE_MAX, also for the register
overrides): above it the output pairs' VCE would fall under the kit's 0.4 V (tl_ltrim's
header). Sleep keeps every code; a warm wake waits its wake time and returns to data without
training. The waits are register fields whose defaults stand at least 1.5 times above the
slowest corner's settle times (tl_regs' header). The logic bench (`make logic`, cocotb on
Icarus, tb/logic/) closes the loops around tl/plant.py on the plant files of each corner
(tests/cases/plant_*.json, written by `make plant-cases` from the model bench's
characterisation, each naming its commit) with 11 cases, among them a comparator offset at
+-3 sigma, a warm wake and an LSB tail at half its reach, where the trim must stop and flag it.

### Through the stock OpenROAD flow

`flow/run.sh` (with `flow/config.mk`, `flow/tl_top.sdc`, `flow/post_cts.tcl`,
`flow/make_tracks.tcl`, `flow/fastroute.tcl`, `flow/final_corners.tcl`; `make flow`) takes
`tl_top` through the stock OpenROAD-flow-scripts of this machine (`$FLOW_HOME`, platform
ihp-sg13g2), everything written under `build/flow`: Yosys synthesis (read_slang), floorplan,
placement, clock tree, global and detailed routing, fill. It is timed at the kit's slow (1.08 V,
125 C) and fast (1.32 V, -40 C) Liberty corners in one session (CORNERS = slow fast) with a 5 %
derate, early and late, on cells and nets. The SDC: clk320 at 3.125 ns and clk160 at 6.25 ns,
both primary ports from one source, clk160 edge-aligned with every other clk320 edge (timed
as synchronous); 50 ps uncertainty; port budgets from the clocks' mean arrival at the
registers (register bus and checker inputs at most 2.5 ns, the comparator's answer a two-cycle
path, codes and controls 2 ns, the plane streams settled 1.0 ns before the next clk320 edge).
The flow's own `make lvs` fails as installed (its platform leaves KLAYOUT_LVS_FILE unset) and
is not called. The command bench `flow` (benches/flow.py; `no_corners`: the flow times both
corners itself) runs the script and reads the flow's own reports: per-corner worst slack
(6_finish_corners.rpt, written by the flow's POST_FINAL_REPORT_TCL hook, checked against
6_report.json), detailed routing's DRC report, the final max slew, capacitance and fanout
violation counts, and the derate from the final SDC. A missing or unread report fails it.

In the run "clean clone, e652028" (the flow bench under `signoff run`): worst setup slack
0.339 ns at slow (1.554 ns at fast), worst hold slack 0.058 ns at fast (0.212 ns at slow), no
detailed-routing DRC violation and no max slew, capacitance or fanout violation, a derate of 5 %
early and late. The routed logic: 8446 standard cells (fill aside; buffers and the clock tree
in), 131226 um2 of cells in a core of 296807 um2, and 32.3 mW at the slow corner by OpenSTA's
default switching activity (not a simulated one); the flow took 2072 s of CPU and 1156 s on its
two threads. Two changes to the logic came from the flow, each without a change of function
(docs/failures.md, the logic through the flow): tl_cmpctl's waits computed beside the code
path (a Yosys equivalence proof against the earlier module), and tl_prbs's checker count in two
stages (its outputs one cycle later).

## The link model

`benches/characterise.py` simulates the blocks at the bench's corner (static pad levels against each
code, the ladder and replica through tx_sense, the settle times, the single-UI pulse responses
of the MSB, LSB and tap paths through pads, channel and receiver, each slot's and transition's
delay through the muxes, an ngspice `.noise` of the output stage and receiver termination, and
tx_cmp's decision time and input noise as its block bench drives it) and writes the plant file
and the model's parameter file; the comparator's offset spread is the plant file's one stated
assumption (the tx_cmp header's mismatch figure, no mismatch run at the corner); `tl/model.py` builds the eye by
superposing the pulse responses with the measured level nonlinearity and mux timing, and
gives the sub-eyes on the lane's own symbols, the peak-distortion worst case, and the margin
at an estimated SER of 1e-6 with its stated noise and an assumed 0.5 ps rms random jitter.
## The IBIS-AMI model

For board and package teams: `ibis/trimlevel.ibs` (IBIS 7.0, component trimlevel, model
trimlevel_tx of type Output, pins pad_p and pad_n as a differential pair) and the AMI library
`trimlevel_tx.so` with its parameter file `ami/trimlevel_tx.ami` (built by `make ami` with g++
from `ami/trimlevel_tx.cpp`, into build/ami). Both are held to transistor runs:

- IBIS: `make ibis` runs the command bench `ibis` (benches/ibis.py: the extracted tx_drv, the
  three tx_idac and a tx_esd at each pad) at tt, ss and ff, then `ibis/make_ibis.py` assembles
  the typ, min and max columns. Pull-up and pull-down I-V tables from -2.7 to 5.3 V at the two
  outer static levels (level 3 high, level 0 low, reference codes msb = lsb = 32, tap 0, the
  corner's calibrated termination code), each the pin's whole I-V in that state less the ESD
  clamps' currents, so the 50 ohm termination is in both; the clamp tables from tx_esd;
  rising and falling V-t tables into 50 ohm to 0 and to vcc; [Ramp]; C_comp from the pin's
  admittance at 5.12 GHz (pad, ESD and the extracted stage). The file's first lines name the
  command and the commit of its runs.
- AMI tables: `make ami-tables` runs the command bench `ami_tables` (benches/ami_tables.py) at
  tt, ss and ff and `ami/make_tables.py` writes `ami/tl_tables.h`: the four static differential
  levels at the pads on an MSB x LSB code grid (16 to 48 in steps of 4), the tap's contribution
  at every tap code for each previous level, the main and tap paths' own edges (20-80 %) and
  the tap's delay, and the wake envelope after sleep with its settle time.
- The model (ami/trimlevel_tx.cpp, AMI_Init, AMI_GetWave, AMI_Close): the IBIS PAM4 stimulus in;
  each symbol's level from the measured table at the codes (bilinear between grid codes; codes
  off the grid refused), plus the tap's measured contribution for the previous symbol through
  its own edge and delay, times the wake envelope; out, the pad voltage over the reference swing
  (level 3 - level 0 at the reference codes), which the analog channel (the IBIS buffer, of
  that swing) turns into volts. AMI_Init returns the impulse response through the model's
  linear part; the level mismatch and the wake envelope are GetWave's. Parameters: tap_code
  (0 to 15), msb_code and lsb_code (the tables' grid), wake_state (awake, waking, asleep) and
  corner (typ, min, max). An unknown parameter or value is refused with a message.
- Held to the transistors: the lane bench loads the library with pyibis-ami (AMIModel and its
  initializer) at every corner, with the codes the logic trained and the corner's column (tt
  typ, ss and ss_cold min, ff max), runs the lane's own symbols, and prints ami_error_pct, the
  worst of the three sub-eyes' |AMI - transistors| / transistors. The analog channel is the IBIS
  buffer (100 ohm differential, its C_comp a side) into the lane's own channel and receiver,
  run in ngspice with the lane's own solver settings, so that the comparison is of the model
  and not of two solvers: the lane's 5 ps step ceiling under gear damps the channel (on the
  behavioural stand-in, 105.8 mV of smallest sub-eye against 114.9 mV at 1 ps). The same
  channel computed exactly in the frequency domain gives ami_error_exact_pct, printed beside it.

In the run "clean clone, e652028", at the codes the logic trained: ami_error_pct 10.28 % at
tt, 7.40 at ss, 16.59 at ff and 4.30 at ss_cold (ami_error_exact_pct 16.33, 5.84, 23.22 and
11.28 %); the table under "The lane at every corner" gives each sub-eye. The AMI carries the
systematic levels of the corner (its tables are made without mismatch; the level mismatch ratio
at the reference codes is 1.000 in them), the trained codes' levels and the tap as measured;
what it leaves out against the transistor lane is the mux path's timing (under 0.5 ps a slot in
the model's mux deck) and any dynamic nonlinearity of the stage. At ff its sub-eyes stand 7
to 17 % above the transistors'. The tables of `ami/tl_tables.h` (made by `make ami-tables` at
812bd91, extracted tx_drv, termination codes 15 / 26 / 5 at tt / ss / ff): reference swing
888.1, 839.4 and 941.8 mV differential at the pads into 100 ohm; the tap at code 10 takes
0.163, 0.158 and 0.170 of that swing; main and tap edges 15.2 and 17.2 ps (20-80 %, tt), the
tap 3.6 ps after the main path; wake 90.3, 99.7 and 83.3 ns to 2 %. The IBIS file's C_comp:
415.8 fF typ, 408.1 min, 431.5 max (`make ibis` at 3a61166).

## The channel

The channel is the project's own model of a 100 ohm differential board trace, about 100 mm of
FR-4 class stripline with one connector at the far end, pads excluded. Each side is an RLGC
ladder (20 pi sections, each with 8 skin-effect R-L branches and 8 dielectric R-C branches)
carrying the loss with a tenth of the delay, then a lossless T line with the rest, then the
connector's L-C-L sections. `tl/channel.py` writes `channel/channel.spice` from
`channel/params.toml` (the netlist says so in its first line; `make check` regenerates it and
compares). Computed by the generator from the parameters: SDD21 -7.00 dB at 5.12 GHz
(the distributed line it fits: -6.97 dB), delay 665 ps. The tests (`tests/test_channel.py`)
hold ngspice's `.ac` of the netlist to the generator's S21 within 0.2 dB up to 10 GHz and
ngspice's 1-UI pulse response to an FFT of its S21.

![SDD21 and 1-UI pulse response](docs/channel_loss.png)

## How to run

Two commands set up a fresh machine and do the work; both install what they use on first run
(a venv with the pinned packages of `requirements.txt`):

- `make lane`: the main job, the transistor lane at the typical corner: the characterisation,
  the logic's training on the model, the whole transistor lane with the codes found, and the
  model's comparison; prints its figures and writes `docs/eye_tt.png`. It exits 0 when the lane
  ran and printed its figures, and 1 when a simulation or the bench failed. signoff sim lists
  every row of the lane bench after the figures; a row marked "missed" stands in
  `signoff/pending` and does not make the job fail.
- `make check`: the tests. pytest, then the drawn stage's GDS and its merged extraction
  (`make extracted`), then `signoff run` on every configuration in `signoff/` (trimlevel.toml,
  tx_drv.toml), then `signoff/pending` printed.

Other targets: `make model` and `make logic` (one bench each at tt), `make plant-cases` (the
logic bench's plant files from the model bench at every corner), `make outstage-benches`,
`make blocks-mux`, `make blocks-drv`, `make blocks-cal` (the block benches at `CORNER`),
`make flow` (the logic through the stock OpenROAD flow), `make ibis` and `make ami-tables` (the
IBIS file and the AMI tables from transistor runs at tt, ss and ff), `make ami` (the AMI
library), and `make datasheet` (docs/datasheet.md from the run of `make check` in the same
checkout, or `RUN=<clone>`).

`.ci/run` installs everything (apt packages too), builds from source and calls `make check`.

## Tools the project needs

ngspice 45 with the IHP SG13G2 kit in `$PDK_ROOT`, KLayout (`make layout`), Magic and netgen
(signoff's DRC, LVS and extraction of the drawn stage), Icarus Verilog, OpenROAD with its flow
scripts in `$FLOW_HOME` and Yosys (`make flow`), g++ (`make ami`), Python 3.11 (numpy, scipy,
scikit-rf, matplotlib, pytest, cocotb, pyibis-ami from `requirements.txt`), and `signoff`, the project's
sign-off command (`signoff help`). signoff's last line is its verdict, and only
**SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything that failed stands on the
pending list (`signoff/pending`), which is not a sign-off.

## Records

- `signoff/pending`: every row not met and every part not built yet, with its reason.
- `docs/failures.md`: each design failure met, with its cause and fix.
- What was run for the figures above. "clean clone, e652028": `.ci/run` on a clean clone of
  commit e652028 with ../shared beside it, an empty HOME and CI=true: venv, channel check,
  pytest (475 passed), layout and extraction, `signoff run` of signoff/trimlevel.toml (SIGNOFF
  PASS: spec 20 of 20 items in 3403 s, faults 3 of 3 in 259 s) and of signoff/tx_drv.toml
  (SIGNOFF OPEN, return_loss_drawn), then signoff/pending printed; 66 minutes, exit 0. The
  commits after it change only the README, the datasheet generated from that run (and three
  labels of its generator), the plots copied from it, and signoff/pending's own rows (the
  datasheet row removed, the CPU row's figures); pytest of the datasheet generator was run
  after the label change.
- "clean clone, 717f54b": `.ci/run` on a clean clone of
  commit 717f54b with ../shared beside it, an empty HOME and CI=true (68 minutes to the end of
  its first configuration). Its `signoff run signoff/trimlevel.toml` ended SIGNOFF FAIL: every
  row ran, 14 of 20 items passed, the four flow rows and ami_agreement failed as listed in
  signoff/pending, and return_loss had no value at ff (the outstage bench stopped in its
  comparator search at ff without mismatch; docs/failures.md, outstage at ff); its faults passed
  (2 of 2). So make check stopped there, and signoff/tx_drv.toml was run afterwards on the
  working tree of 8225870 (the same layout, extraction and benches): SIGNOFF OPEN, DRC, LVS, pex
  and its fault passed, return_loss_drawn missed at ss and ss_cold (signoff/pending), 168 s.
  The outstage bench was mended (rshunt in its comparator search) and run again at every corner
  and sample with `signoff sim signoff/trimlevel.toml outstage` on that working tree: the return
  loss and impedance rows above are from that run. On a clean clone of 875a56d (empty HOME,
  CI=true) `make venv channel-check test extracted` and `signoff run signoff/tx_drv.toml` ran to
  SIGNOFF OPEN with the same figures; the whole `.ci/run` of the final commit was not run here.
- "signoff run, 23c12e7": `signoff run signoff/trimlevel.toml` whole on the working tree of
  commit 23c12e7 (tx_drv from its schematic).
