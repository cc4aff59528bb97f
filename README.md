# trimlevel

trimlevel is a PAM4 transmitter slice at 10.24 GBd (20.48 Gb/s) for the host side of a
pluggable optical module's electrical interface, on IHP SG13G2: npn13G2 HBT current-mode logic
in the fast path, sg13_lv CMOS for bias, trim and logic. SystemVerilog Gray-maps a 128-bit word
at 160 MHz into MSB and LSB planes; CMOS 8:1 selectors and HBT CML 4:1 muxes make full rate, a
second mux a plane one UI later the post-cursor tap; the output stage sums an MSB pair (12 mA),
an LSB pair (6 mA) and the tap into trimmable terminations, with CMOS current DACs on its tails.
One comparator reads the pads' differential levels against a ladder (so the trimmed levels do
not depend on the far end's resistance) and a replica leg against a precision resistor; the logic's loops trim the termination and level codes from its decisions, and a link
model built from block simulations at each corner predicts the eye. The logic goes through the
kit's stock OpenROAD flow; an IBIS file and a C++ IBIS-AMI model, both from transistor runs,
serve board teams; `docs/datasheet.md` is the datasheet. No compliance with a standard is claimed.

## Two commands

- `make lane`: the main job, the transistor lane at tt (`signoff sim signoff/trimlevel.toml lane
  --corner tt`): characterisation, the logic's training on the model, the transistor lane with the
  codes found, the model's and the AMI's comparisons; it prints its figures (build/lane_tt.log).
- `make check`: the tests. The channel netlist against its generator, the drawn stages' GDS and
  merged extraction (`make extracted`), then pytest and `signoff run` on every configuration in
  `signoff/` side by side (logs build/check-test.log, build/signoff-NAME.log), then
  `signoff/pending`. It fails if pytest fails or a configuration's last line is not SIGNOFF PASS
  or SIGNOFF OPEN.

Both set up a venv of `requirements.txt` on first use; neither writes a tracked file (`git status`
stays clean). `.ci/run` installs everything (apt packages too), builds and calls `make check`.

## Block diagram

```
128b @160 MHz -> tl_top (tl_prbs, tl_gray; tl_regs, tl_seq, tl_zcal, tl_ltrim, tl_cmpctl)
  -> m[31:0], l[31:0] @320 MHz
  per plane: 4 x tx_sel8 (8:1 TG, phases s0..s7) -> 4 x tx_c2c -> 4 streams @2.56 Gb/s, CML
  tx_mux4 msb, tx_mux4 lsb         (ci, cq from tx_ckbuf)              --\
  tx_mux4 msb-tap, tx_mux4 lsb-tap (same streams, clocks one phase on) --> tx_drv -> tx_coil (a coil a pad) -> tx_esd x2 -> pads -> channel
  tx_idac x3 -> tx_drv tails;  tx_bias -> every CML tail, the DAC references, tx_drv's untrimmed bias, tx_zrep's ib
  calibration: pad_p - pad_n against a third of two tx_ladder taps' difference, tx_zrep rep/ext
               -> tx_sense (sel, swap) -> tx_cmp -> cmp_out -> tl_top
```

## Results

Every row of the specification from one signoff run (the datasheet gives each row's source); each
lane bench's transistor lane runs the codes that the logic (`tl_top` in Icarus) trained from reset.

<!-- results: begin (written by `make datasheet RUN=<clone>`, docs/make_datasheet.py, from the run that the next line names; do not edit by hand) -->
From the signoff run made in a clone of commit db825f962d0c, its working tree clean; values of 2026-12-23 08:51 UTC (`signoff run signoff/trimlevel.toml` ended SIGNOFF OPEN, `signoff run signoff/tx_drv.toml` ended SIGNOFF PASS, `signoff run signoff/tx_coil.toml` ended SIGNOFF PASS); written by `make datasheet RUN=<clone>` (docs/make_datasheet.py), do not edit by hand. A corner's value is the bench's figure there, the worst sample (nearest the limit) where the row has mismatch samples; "–": the row is not held at that corner; "pending": the row stands in signoff/pending. The datasheet (docs/datasheet.md) gives each row's source and the open items.

| row | limit | tt | ss | ff | ss_cold | unit | status |
|---|---|---|---|---|---|---|---|
| **xtalk_prbs**: Victim lane's PRBS13 PAM4 symbol errors with the neighbouring aggressor lane sending (transistors, both lanes) | ≤ 0 | 0 | – | – | 0 | symbols | met |
| **xtalk_symbols**: Victim lane's PRBS13 symbols simulated and compared with the aggressor sending | ≥ 512 | 520 | – | – | 520 | symbols | met |
| **xtalk_subeye**: Victim lane's smallest far-end sub-eye height with the aggressor sending (transistors, both lanes) | ≥ 60 | 81.57 | – | – | 75.15 | mVppd | met |
| **xtalk_model_agreement**: Model with crosstalk against the two-lane transistor sub-eye heights, worst of the three sub-eyes | ≤ 20 | 7.32 | – | – | 9.14 | % | met |
| **prbs_tt**: PRBS13 PAM4 symbol errors at 10.24 GBd, typical corner (transistor lane) | ≤ 0 | 0 | – | – | – | symbols | met |
| **prbs_symbols_tt**: PRBS13 PAM4 symbols simulated and compared, typical corner (transistor lane) | ≥ 512 | 520 | – | – | – | symbols | met |
| **prbs**: PRBS13 PAM4 symbol errors at 10.24 GBd, every corner (transistor lane) | ≤ 0 | 0 | 0 | 0 | 0 | symbols | met |
| **prbs_symbols**: PRBS13 PAM4 symbols simulated and compared, every corner (transistor lane) | ≥ 512 | 520 | 520 | 520 | 520 | symbols | met |
| **subeye_height**: Smallest far-end sub-eye height (transistor lane) | ≥ 60 | 86.61 | 84.99 | 91.48 | 79.35 | mVppd | met |
| **energy**: Energy per bit at typical, clock buffers and converters included (transistor lane) | ≤ 16 | 11.104 | – | – | – | pJ/bit | met |
| **subeye_width**: Smallest far-end sub-eye width (transistor lane), stretch | ≥ 0.35 | 0.3594 | 0.4062 | 0.3594 | 0.3594 | UI | met (stretch) |
| **model_agreement**: Model against transistor sub-eye heights, worst of the three sub-eyes | ≤ 20 | 4.59 | 4.03 | 3.46 | 5.54 | % | met |
| **ami_agreement**: IBIS-AMI model against transistor sub-eye heights, worst of the three sub-eyes | ≤ 20 | 5.05 | 6.9 | 1.51 | 7.62 | % | met |
| **subeye_period**: Smallest far-end sub-eye height over one whole PRBS13 period, at the trained codes (model, the lane bench's) | ≥ 60 | 83.6 | 81.49 | 85.53 | 76.9 | mVppd | met |
| **nrz_errors**: PRBS13 NRZ bit errors at 10.24 Gb/s, the slice in its NRZ mode (transistor lane) | ≤ 0 | not measured | – | – | not measured | bits | not built; pending |
| **nrz_bits**: PRBS13 NRZ bits simulated and compared, the slice in its NRZ mode (transistor lane) | ≥ 512 | not measured | – | – | not measured | bits | not built; pending |
| **nrz_eye_height**: Far-end NRZ eye height, the slice in its NRZ mode (transistor lane) | ≥ 350 | not measured | – | – | not measured | mVppd | not built; pending |
| **nrz_eye_width**: Far-end NRZ eye width, the slice in its NRZ mode (transistor lane) | ≥ 0.7 | not measured | – | – | not measured | UI | not built; pending |
| **nrz_model_agreement**: Model in its NRZ mode against the transistor NRZ eye height | ≤ 20 | not measured | – | – | not measured | % | not built; pending |
| **nrz_ami_agreement**: IBIS-AMI model with Modulation NRZ against the transistor NRZ eye height | ≤ 20 | not measured | – | – | not measured | % | not built; pending |
| **lv_stress**: Largest voltage between any two terminals of any sg13_lv device of the slice, in every state of the stress bench: awake in data, asleep, and with a supply or the bias missing (transistor operating points); 1.32 V is a margin under the kit's 1.6 V limit for sg13_lv | ≤ 1.32 | 1.2171 | 1.2299 | 1.26 | 1.14 | V | met |
| **hbt_vce_on**: Largest collector-emitter voltage of any conducting npn13G2 (collector current at least 1 uA a device), in every state of the stress bench; 1.6 V is the kit's model-card limit for operation | ≤ 1.6 | 1.3489 | 1.2899 | 1.3852 | 1.3995 | V | met |
| **hbt_vcb**: Largest collector-base voltage of any npn13G2 in every state of the stress bench; 3.0 V is the kit's minimum BVCBO of 3.8 V less a fifth | ≤ 3 | 1.5176 | 1.3492 | 1.6378 | 1.6012 | V | met |
| **hv_rated_length**: Largest voltage between any two terminals of any sg13_hv device drawn shorter than the length for which the kit rates 3.3 V (0.6 um NMOS, 0.5 um PMOS: SG13G2 Process Specification, sections 2.4 and 2.5), in every state of the stress bench; such a device is held to the thin-oxide margin of row lv_stress | ≤ 1.32 | not measured | not measured | not measured | not measured | V | not built; pending |
| **flow_setup**: Worst setup slack after routing, slow and fast corners, 5 % derate (OpenROAD) | ≥ 0 | 0.3249 | – | – | – | ns | met |
| **flow_hold**: Worst hold slack after routing, slow and fast corners, 5 % derate (OpenROAD) | ≥ 0 | 0.0485 | – | – | – | ns | met |
| **flow_violations**: Routing and design-rule violations after detailed routing (OpenROAD) | ≤ 0 | 0 | – | – | – | violations | met |
| **flow_derate**: Timing derate that the flow applied, early and late | ≥ 5 | 5 | – | – | – | % | met |
| **step_convergence**: Change of the output stage's far-end sub-eyes between the lane's step ceiling and a quarter of it (transistors, worst of three) | ≤ 2 | 1.309 | – | – | – | % | met |
| **training**: Cold training from reset at 160 MHz (logic on the model) | ≤ 20 | 9.606 | 9.606 | 9.606 | 9.606 | us | met |
| **vmargin**: Vertical margin at an estimated symbol error rate of 1e-6 (model), stretch | ≥ 30 | 63.25 | 50.25 | 75.82 | 52.74 | mV | met (stretch) |
| **noise**: Random noise that the margin estimate assumes, referred to the far end (model) | none (printed) | 0.2195 | 0.219 | 0.2182 | 0.2116 | mVrms | measured (stretch) |
| **jitter**: Random jitter that the margin estimate assumes (model) | none (printed) | 0.5 | 0.5 | 0.5 | 0.5 | ps rms | measured (stretch) |
| **xtalk_penalty**: Victim's smallest sub-eye lost to the aggressor: the model's, at every corner, printed | none (printed) | 1.01 | 1.32 | 1.94 | 0.67 | mV | measured (stretch) |
| **rlm_trimmed**: Level mismatch ratio after trim (output-stage mismatch bench) | ≥ 0.95 | 0.9914 (sample 3 of 8) | 0.9906 (sample 1 of 8) | 0.985 (sample 2 of 8) | 0.9892 (sample 4 of 8) |  | met |
| **rlm_untrimmed**: Level mismatch ratio before trim, printed (output-stage mismatch bench) | none (printed) | 0.9802 (sample 4) .. 0.9961 (sample 5), 8 samples | 0.9823 (sample 4) .. 0.9943 (sample 2), 8 samples | 0.9781 (sample 8) .. 0.9984 (sample 5), 8 samples | 0.9785 (sample 8) .. 0.9967 (sample 5), 8 samples |  | measured (stretch) |
| **rlm_trimmed_load**: Level mismatch ratio after trim with the far end at 90 and at 110 ohm, each trained at that load (output-stage mismatch bench) | ≥ 0.95 | 0.9892 (sample 1 of 4) | – | – | 0.9897 (sample 1 of 4) |  | met |
| **zout**: Single-ended output impedance after calibration, each side, over mismatch samples (output-stage bench) | 45 .. 55 | 50.7492 (sample 7 of 8) | 52.6853 (sample 8 of 8) | 48.9639 (sample 1 of 8) | 51.2159 (sample 2 of 8) | ohm | met |
| **return_loss**: Differential return loss at 5.12 GHz with pad and ESD (output-stage bench; extracted once drawn) | ≥ 10 | 19.8521 | 18.2816 | 18.5648 | 18.395 | dB | met |
| **wake**: Warm wake with retained codes: time until every level is within 2 % of its trained value | ≤ 200 | 53.454 | 60.819 | 48.346 | 51.017 | ns | met |
| **ibis_current**: Largest difference between the committed IBIS tables and a fresh transistor run of them, in % of the column's swing | ≤ 1 | 0.0169 | 0.017 | 0.0157 | – | % | met |
| **ami_tables_current**: Largest difference between the committed AMI tables and a fresh transistor run of them, in % of the reference swing | ≤ 1 | 0 | 0 | 0 | – | % | met |
| **logic_bench**: Failed cases of the self-checking logic bench around the model (cocotb) | ≤ 0 | 0 | – | – | – | cases | met |
| **logic_cases**: Cases run by the logic bench, the unreachable-trim case among them | ≥ 6 | 30 | – | – | – | cases | met |
| **logic_reset**: Logic outputs unknown after reset (Icarus reset test) | ≤ 0 | 0 | – | – | – | outputs | met |
| **tx_drv: return_loss_drawn**: Differential return loss at 5.12 GHz of the drawn output stage, extracted, with the pad and ESD, at its calibrated termination code | ≥ 10 | 19.4933 | 17.861 | 18.1917 | 17.9014 | dB | met |
| **tx_coil: coil_srf**: Self-resonant frequency of each drawn pad coil with its own capacitance (its extracted netlist) | ≥ 30 | 37.5351 | 37.6409 | 37.3426 | 37.7469 | GHz | met |

A count of errors from the lane is no error rate: 520 PRBS13 symbols a corner were simulated and compared (row prbs_symbols), with ngspice's devices silent in transient. The vertical margin at a symbol error rate of 1e-6 (row vmargin) is the model's estimate, with the noise and random jitter that it assumes (rows noise and jitter).
<!-- results: end -->

**The far end** is the bench receiver (100 ohm differential, 200 fF a side) behind the project's
channel model (about 100 mm of board trace and a connector). The lane's transient computes the
near end, v(pad_p) - v(pad_n), from t = 0 with the whole-slice start-up and the package model;
the far end is that near end through the channel's exact transfer T(f) = V_rx / V_pad from one
`.ac` of the channel, the near end's mean over the data held before the record, on the worst
520-symbol PRBS13 window that the model finds; how and why: [docs/link_model.md](docs/link_model.md).

**The neighbouring aggressor lane**: the two-lane bench (`benches/xtalk.py`, at tt and ss_cold)
runs two tx_slice on the package model and the coupled channel (`channel/channel_xt.spice`),
both sending PRBS13; the link model adds the aggressor at every corner (row xtalk_penalty);
details in [docs/link_model.md](docs/link_model.md). Its figures, from the run the first line names:

<!-- crosstalk: begin (written by `make datasheet RUN=<clone>`, docs/make_datasheet.py, from the run that the next line names; do not edit by hand) -->
From the signoff run made in a clone of commit db825f962d0c, its working tree clean; values of 2026-12-23 08:51 UTC (`signoff run signoff/trimlevel.toml` ended SIGNOFF OPEN, `signoff run signoff/tx_drv.toml` ended SIGNOFF PASS, `signoff run signoff/tx_coil.toml` ended SIGNOFF PASS); written by `make datasheet RUN=<clone>` (docs/make_datasheet.py), do not edit by hand. The two-lane bench (xtalk: the victim and its aggressor tx_slice on the package model of the shared supplies and the coupled channel, both sending PRBS13) at tt and ss_cold, as it printed them in this run (its folders xtalk/CORNER/), and the model bench's penalty at every corner (row xtalk_penalty):

| figure | tt | ss | ff | ss_cold | unit |
|---|---|---|---|---|---|
| victim's PRBS13 symbols compared (`xtalk.symbols`, transistors, both lanes) | 520 | – | – | 520 | symbols |
| victim's symbol errors, the aggressor sending (`xtalk.symbol_errors`, transistors, both lanes) | 0 | – | – | 0 | symbols |
| victim's smallest sub-eye alone (its own pads' columns of the channel: the far-end crosstalk out; the shared supplies' noise and the near-end coupling into its pads in) (`xtalk.subeye_alone_min_mv`, transistors, both lanes) | 90.22 | – | – | 82.82 | mVppd |
| victim's smallest sub-eye, the aggressor sending (`xtalk.subeye_min_mv`, transistors, both lanes) | 81.57 | – | – | 75.15 | mVppd |
| penalty: alone minus with the aggressor (`xtalk.penalty_mv`, transistors, both lanes) | 8.65 | – | – | 7.67 | mV |
| vcc at the die (vcc_ip - vss_ip), peak to peak over the compared symbols (`xtalk.vcc_noise_pp_mv`, transistors, both lanes) | 9.09 | – | – | 8.68 | mV |
| vdd at the die (vdd_ip - vss_ip), peak to peak over the compared symbols (`xtalk.vdd_noise_pp_mv`, transistors, both lanes) | 13.14 | – | – | 11.73 | mV |
| the model with crosstalk against these sub-eyes, worst of three (row xtalk_model_agreement) (`xtalk.model_error_pct`, transistors, both lanes) | 7.32 | – | – | 9.14 | % |
| the AMI with the aggressor column against these sub-eyes, worst of three (no row) (`xtalk.ami_error_pct`, transistors, both lanes) | 6.61 | – | – | 8.53 | % |
| the model's penalty over one whole PRBS13 period (`model.xtalk_penalty_mv`, row xtalk_penalty, model) | 1.01 | 1.32 | 1.94 | 0.67 | mV |
<!-- crosstalk: end -->

![SDD21, FEXT and NEXT of the coupled channel](docs/channel_xtalk.png)
![Far-end eye at tt](docs/eye_tt.png)
![The victim's far-end eye at tt with its aggressor sending (two-lane bench)](docs/eye_xtalk_tt.png)
![Training at tt: codes and comparator decisions](docs/training_tt.png)
![Bathtub at tt: margin at SER 1e-6 against sampling phase](docs/bathtub_tt.png)

## Tools the project needs

ngspice 45 with the IHP SG13G2 kit in `$PDK_ROOT`, KLayout, Magic and netgen, Icarus Verilog,
OpenROAD with its flow scripts in `$FLOW_HOME` and Yosys, g++, Python 3.11 (the packages of
`requirements.txt`), and `signoff`, the project's sign-off command (`signoff help`). signoff's
last line is its verdict, and only **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that
everything that failed stands on the pending list (`signoff/pending`), which is not a sign-off.
A test that needs ngspice, g++ or Icarus fails without it; none skips.

## Other targets and documents

`make layout`, `layout-coil`, `coil-model`, `model`, `logic`, `outstage-benches`, `blocks-mux`,
`blocks-drv`, `blocks-cal` (at `CORNER`), `straps`, `flow`, `ibis`, `ami-tables`, `ami`, `streams`,
`datasheet`, `plots` and `cpu-table` (the last three with `RUN=<clone>`, default this checkout:
the datasheet and the README's tables, the plots, docs/cpu.md's table) are described in the
Makefile. Documents: [datasheet](docs/datasheet.md), [contracts between blocks](docs/architecture.md),
[blocks](docs/blocks.md), [link model, far end and channel](docs/link_model.md), [IBIS-AMI
model](docs/ibis_ami.md), [logic and flow](docs/flow.md), [drawn output stage](docs/extraction.md),
[its floorplan](docs/layout_tx_drv.md), [CPU of each bench](docs/cpu.md), [earlier
runs](docs/records.md), [design failures met](docs/failures.md); `signoff/pending` holds every
row not met and every part not built yet.
