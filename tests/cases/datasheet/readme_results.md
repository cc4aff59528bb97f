From the signoff run made in a clone of commit 0123456789ab, values of 2026-12-19 12:59 UTC (`signoff run signoff/trimlevel.toml` ended SIGNOFF FAIL, `signoff run signoff/tx_drv.toml` ended SIGNOFF OPEN, `signoff run signoff/tx_coil.toml` ended SIGNOFF PASS); written by `make datasheet` (docs/make_datasheet.py), do not edit by hand. A corner's value is the bench's figure there, the worst sample (nearest the limit) where the row has mismatch samples; "–": the row is not held at that corner; "pending": the row stands in signoff/pending. The datasheet (docs/datasheet.md) gives each row's source and the open items.

| row | limit | tt | ss | ff | ss_cold | unit | status |
|---|---|---|---|---|---|---|---|
| **xtalk_prbs**: Victim lane's PRBS13 PAM4 symbol errors with the neighbouring aggressor lane sending (transistors, both lanes) | ≤ 0 | not measured | – | – | not measured | symbols | not built; pending |
| **xtalk_symbols**: Victim lane's PRBS13 symbols simulated and compared with the aggressor sending | ≥ 512 | not measured | – | – | not measured | symbols | not built; pending |
| **xtalk_subeye**: Victim lane's smallest far-end sub-eye height with the aggressor sending (transistors, both lanes) | ≥ 60 | not measured | – | – | not measured | mVppd | not built; pending |
| **xtalk_model_agreement**: Model with crosstalk against the two-lane transistor sub-eye heights, worst of the three sub-eyes | ≤ 20 | not measured | – | – | not measured | % | not built; pending |
| **prbs_tt**: PRBS13 PAM4 symbol errors at 10.24 GBd, typical corner (transistor lane) | ≤ 0 | 0 | – | – | – | symbols | met |
| **prbs_symbols_tt**: PRBS13 PAM4 symbols simulated and compared, typical corner (transistor lane) | ≥ 512 | 520 | – | – | – | symbols | met |
| **prbs**: PRBS13 PAM4 symbol errors at 10.24 GBd, every corner (transistor lane) | ≤ 0 | 0 | 0 | 0 | 0 | symbols | met |
| **prbs_symbols**: PRBS13 PAM4 symbols simulated and compared, every corner (transistor lane) | ≥ 512 | 520 | 520 | 520 | 520 | symbols | met |
| **subeye_height**: Smallest far-end sub-eye height (transistor lane) | ≥ 60 | 86.3 | 89.08 | 86.51 | 85.18 | mVppd | met |
| **energy**: Energy per bit at typical, clock buffers and converters included (transistor lane) | ≤ 16 | 10.835 | – | – | – | pJ/bit | met |
| **subeye_width**: Smallest far-end sub-eye width (transistor lane), stretch | ≥ 0.35 | not measured | not measured | 0.3438 | not measured | UI | missed (stretch) |
| **model_agreement**: Model against transistor sub-eye heights, worst of the three sub-eyes | ≤ 20 | 4 | 3.57 | 2.6 | 4.43 | % | met |
| **ami_agreement**: IBIS-AMI model against transistor sub-eye heights, worst of the three sub-eyes | ≤ 20 | not measured | not measured | not measured | not measured | % | not measured; pending |
| **subeye_period**: Smallest far-end sub-eye height over one whole PRBS13 period, at the trained codes (model, the lane bench's) | ≥ 60 | not measured | not measured | not measured | not measured | mVppd | not built; pending |
| **nrz_errors**: PRBS13 NRZ bit errors at 10.24 Gb/s, the slice in its NRZ mode (transistor lane) | ≤ 0 | not measured | – | – | not measured | bits | not built; pending |
| **nrz_bits**: PRBS13 NRZ bits simulated and compared, the slice in its NRZ mode (transistor lane) | ≥ 512 | not measured | – | – | not measured | bits | not built; pending |
| **nrz_eye_height**: Far-end NRZ eye height, the slice in its NRZ mode (transistor lane) | ≥ 350 | not measured | – | – | not measured | mVppd | not built; pending |
| **nrz_eye_width**: Far-end NRZ eye width, the slice in its NRZ mode (transistor lane) | ≥ 0.7 | not measured | – | – | not measured | UI | not built; pending |
| **nrz_model_agreement**: Model in its NRZ mode against the transistor NRZ eye height | ≤ 20 | not measured | – | – | not measured | % | not built; pending |
| **nrz_ami_agreement**: IBIS-AMI model with Modulation NRZ against the transistor NRZ eye height | ≤ 20 | not measured | – | – | not measured | % | not built; pending |
| **lv_stress**: Largest voltage between any two terminals of any sg13_lv device of the slice, in every state of the stress bench: awake in data, asleep, and with a supply or the bias missing (transistor operating points); 1.32 V is a margin under the kit's 1.6 V limit for sg13_lv | ≤ 1.32 | not measured | not measured | not measured | not measured | V | not built; pending |
| **hbt_vce_on**: Largest collector-emitter voltage of any conducting npn13G2 (collector current at least 1 uA a device), in every state of the stress bench; 1.6 V is the kit's model-card limit for operation | ≤ 1.6 | not measured | not measured | not measured | not measured | V | not built; pending |
| **hbt_vcb**: Largest collector-base voltage of any npn13G2 in every state of the stress bench; 3.0 V is the kit's minimum BVCBO of 3.8 V less a fifth | ≤ 3 | not measured | not measured | not measured | not measured | V | not built; pending |
| **hv_rated_length**: Largest voltage between any two terminals of any sg13_hv device drawn shorter than the length for which the kit rates 3.3 V (0.6 um NMOS, 0.5 um PMOS: SG13G2 Process Specification, sections 2.4 and 2.5), in every state of the stress bench; such a device is held to the thin-oxide margin of row lv_stress | ≤ 1.32 | not measured | not measured | not measured | not measured | V | not built; pending |
| **flow_setup**: Worst setup slack after routing, slow and fast corners, 5 % derate (OpenROAD) | ≥ 0 | not measured | – | – | – | ns | not measured |
| **flow_hold**: Worst hold slack after routing, slow and fast corners, 5 % derate (OpenROAD) | ≥ 0 | not measured | – | – | – | ns | not measured |
| **flow_violations**: Routing and design-rule violations after detailed routing (OpenROAD) | ≤ 0 | not measured | – | – | – | violations | not measured |
| **flow_derate**: Timing derate that the flow applied, early and late | ≥ 5 | not measured | – | – | – | % | not measured |
| **step_convergence**: Change of the output stage's far-end sub-eyes between the lane's step ceiling and a quarter of it (transistors, worst of three) | ≤ 2 | not measured | – | – | – | % | not built; pending |
| **training**: Cold training from reset at 160 MHz (logic on the model) | ≤ 20 | 15.769 | 15.769 | 15.769 | 15.769 | us | met |
| **vmargin**: Vertical margin at an estimated symbol error rate of 1e-6 (model), stretch | ≥ 30 | not measured | 42.59 | not measured | not measured | mV | met (stretch) |
| **noise**: Random noise that the margin estimate assumes, referred to the far end (model) | none (printed) | 0.1945 | not measured | not measured | not measured | mVrms | measured (stretch) |
| **jitter**: Random jitter that the margin estimate assumes (model) | none (printed) | 0.5 | not measured | not measured | not measured | ps rms | measured (stretch) |
| **xtalk_penalty**: Victim's smallest sub-eye lost to the aggressor: the model's, at every corner, printed | none (printed) | not measured | not measured | not measured | not measured | mV | not built (stretch); pending |
| **rlm_trimmed**: Level mismatch ratio after trim (output-stage mismatch bench) | ≥ 0.95 | 0.9966 (sample 2 of 3) | 1.0066 (sample 2 of 3) | not measured | not measured |  | met |
| **rlm_untrimmed**: Level mismatch ratio before trim, printed (output-stage mismatch bench) | none (printed) | 1.0085 (sample 1) .. 1.0085 (sample 1), 1 sample | not measured | not measured | not measured |  | measured (stretch) |
| **rlm_trimmed_load**: Level mismatch ratio after trim with the far end at 90 and at 110 ohm, each trained at that load (output-stage mismatch bench) | ≥ 0.95 | not measured | – | – | not measured |  | not built; pending |
| **zout**: Single-ended output impedance after calibration, each side, over mismatch samples (output-stage bench) | 45 .. 55 | 51.3747 (sample 2 of 2) | 51.438 (sample 2 of 2) | not measured | not measured | ohm | met |
| **return_loss**: Differential return loss at 5.12 GHz with pad and ESD (output-stage bench; extracted once drawn) | ≥ 10 | not measured | not measured | not measured | not measured | dB | not measured |
| **wake**: Warm wake with retained codes: time until every level is within 2 % of its trained value | ≤ 200 | 90.737 | 100.271 | 83.668 | 87.956 | ns | met |
| **ibis_current**: Largest difference between the committed IBIS tables and a fresh transistor run of them, in % of the column's swing | ≤ 1 | not measured | not measured | not measured | – | % | not built; pending |
| **ami_tables_current**: Largest difference between the committed AMI tables and a fresh transistor run of them, in % of the reference swing | ≤ 1 | not measured | not measured | not measured | – | % | not built; pending |
| **logic_bench**: Failed cases of the self-checking logic bench around the model (cocotb) | ≤ 0 | 0 | – | – | – | cases | met |
| **logic_cases**: Cases run by the logic bench, the unreachable-trim case among them | ≥ 6 | 11 | – | – | – | cases | met |
| **logic_reset**: Logic outputs unknown after reset (Icarus reset test) | ≤ 0 | 0 | – | – | – | outputs | met |
| **tx_drv: return_loss_drawn**: Differential return loss at 5.12 GHz of the drawn output stage, extracted, with the pad and ESD, at its calibrated termination code | ≥ 10 | 10.1598 | 9.9412 | 10.054 | 9.9616 | dB | missed; pending |
| **tx_coil: coil_srf**: Self-resonant frequency of each drawn pad coil with its own capacitance (its extracted netlist) | ≥ 30 | 34.21 | 34.16 | 34.25 | 34.18 | GHz | met |

A count of errors from the lane is no error rate: 520 PRBS13 symbols a corner were simulated and compared (row prbs_symbols), with ngspice's devices silent in transient. The vertical margin at a symbol error rate of 1e-6 (row vmargin) is the model's estimate, with the noise and random jitter that it assumes (rows noise and jitter).
