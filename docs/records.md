# Records of the runs behind the figures

The README's table of results is generated from one run (`make datasheet RUN=<clone>`); the
records below are those of the earlier runs, as they were written beside their figures, each
naming its run. Their sub-eye, model-agreement and AMI-agreement figures are those of the lane's
transient far end over its first 520 PRBS13 symbols, as the benches of those commits computed
them.

## Results

Every figure names the run that made it and its source. "extracted" means the drawn output
stage tx_drv as extracted from its layout (wiring capacitance, signoff's extraction with
parallel devices merged, see [the drawn output stage](extraction.md)) with every other block from its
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

Each lane bench finds its own codes first: the characterisation (then `tl/characterise.py`, now
`benches/characterise.py`) simulates the blocks at the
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

The eye plot, the training trace and the bathtub shown beside these figures were written by the
run "clean clone, e652028" (the lane and the model bench at tt, extracted tx_drv), their titles
naming that commit; the datasheet of that run showed the eye at the worst corner (ss_cold). The
plots in docs/ are now copied from the run that the README's table names (`make plots
RUN=<clone>`, `make datasheet RUN=<clone>`), and their titles name its commit.


## What was run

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
