| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Victim lane's PRBS13 PAM4 symbol errors with the neighbouring aggressor lane sending (transistors, both lanes) | at most 0 |  | symbols |  |  |  | not measured |
| Victim lane's PRBS13 symbols simulated and compared with the aggressor sending | at least 512 |  | symbols |  |  |  | not measured |
| Victim lane's smallest far-end sub-eye height with the aggressor sending (transistors, both lanes) | at least 60 |  | mVppd |  |  |  | not measured |
| Model with crosstalk against the two-lane transistor sub-eye heights, worst of the three sub-eyes | at most 20 |  | % |  |  |  | not measured |
| PRBS13 PAM4 symbol errors at 10.24 GBd, typical corner (transistor lane) | at most 0 | 0 | symbols | tt | 0 | 0 | met on the schematic |
| PRBS13 PAM4 symbols simulated and compared, typical corner (transistor lane) | at least 512 | 520 | symbols | tt | 520 | 520 | met on the schematic |
| PRBS13 PAM4 symbol errors at 10.24 GBd, every corner (transistor lane) | at most 0 | 0 | symbols | tt | 0 | 0 | met on the schematic |
| PRBS13 PAM4 symbols simulated and compared, every corner (transistor lane) | at least 512 | 520 | symbols | tt | 520 | 520 | met on the schematic |
| Smallest far-end sub-eye height (transistor lane) | at least 60 | 85.18 | mVppd | ss_cold | 85.18 | 89.08 | met on the schematic |
| Energy per bit at typical, clock buffers and converters included (transistor lane) | at most 16 | 10.835 | pJ/bit | tt | 10.835 | 10.835 | met on the schematic |
| Smallest far-end sub-eye width (transistor lane), stretch | at least 0.35 | 0.3438 | UI | ff | 0.3438 | 0.375 | missed on the schematic (stretch) |
| Model against transistor sub-eye heights, worst of the three sub-eyes | at most 20 | 4.43 | % | ss_cold | 2.6 | 4.43 | met on the schematic |
| IBIS-AMI model against transistor sub-eye heights, worst of the three sub-eyes | at most 20 |  | % |  |  |  | not measured |
| Smallest far-end sub-eye height over one whole PRBS13 period, at the trained codes (model, the lane bench's) | at least 60 |  | mVppd |  |  |  | not measured |
| PRBS13 NRZ bit errors at 10.24 Gb/s, the slice in its NRZ mode (transistor lane) | at most 0 |  | bits |  |  |  | not measured |
| PRBS13 NRZ bits simulated and compared, the slice in its NRZ mode (transistor lane) | at least 512 |  | bits |  |  |  | not measured |
| Far-end NRZ eye height, the slice in its NRZ mode (transistor lane) | at least 350 |  | mVppd |  |  |  | not measured |
| Far-end NRZ eye width, the slice in its NRZ mode (transistor lane) | at least 0.7 |  | UI |  |  |  | not measured |
| Model in its NRZ mode against the transistor NRZ eye height | at most 20 |  | % |  |  |  | not measured |
| IBIS-AMI model with Modulation NRZ against the transistor NRZ eye height | at most 20 |  | % |  |  |  | not measured |
| Largest voltage between any two terminals of any sg13_lv device of the slice, in every state of the stress bench: awake in data, asleep, and with a supply or the bias missing (transistor operating points); 1.32 V is a margin under the kit's 1.6 V limit for sg13_lv | at most 1.32 |  | V |  |  |  | not measured |
| Largest collector-emitter voltage of any conducting npn13G2 (collector current at least 1 uA a device), in every state of the stress bench; 1.6 V is the kit's model-card limit for operation | at most 1.6 |  | V |  |  |  | not measured |
| Largest collector-base voltage of any npn13G2 in every state of the stress bench; 3.0 V is the kit's minimum BVCBO of 3.8 V less a fifth | at most 3 |  | V |  |  |  | not measured |
| Largest voltage between any two terminals of any sg13_hv device drawn shorter than the length for which the kit rates 3.3 V (0.6 um NMOS, 0.5 um PMOS: SG13G2 Process Specification, sections 2.4 and 2.5), in every state of the stress bench; such a device is held to the thin-oxide margin of row lv_stress | at most 1.32 |  | V |  |  |  | not measured |
| Worst setup slack after routing, slow and fast corners, 5 % derate (OpenROAD) | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack after routing, slow and fast corners, 5 % derate (OpenROAD) | at least 0 |  | ns |  |  |  | not measured |
| Routing and design-rule violations after detailed routing (OpenROAD) | at most 0 |  | violations |  |  |  | not measured |
| Timing derate that the flow applied, early and late | at least 5 |  | % |  |  |  | not measured |
| Change of the output stage's far-end sub-eyes between the lane's step ceiling and a quarter of it (transistors, worst of three) | at most 2 |  | % |  |  |  | not measured |
| Cold training from reset at 160 MHz (logic on the model) | at most 20 | 15.769 | us | tt | 15.769 | 15.769 | met on the schematic |
| Vertical margin at an estimated symbol error rate of 1e-6 (model), stretch | at least 30 | 42.59 | mV | ss | 42.59 | 62.43 | met on the schematic (stretch) |
| Random noise that the margin estimate assumes, referred to the far end (model) | no limit | 0.1945 | mVrms | tt | 0.1849 | 0.1978 | measured on the schematic (stretch) |
| Random jitter that the margin estimate assumes (model) | no limit | 0.5 | ps rms | tt | 0.5 | 0.5 | measured on the schematic (stretch) |
| Victim's smallest sub-eye lost to the aggressor: the model's, at every corner, printed | no limit |  | mV |  |  |  | not measured (stretch) |
| Level mismatch ratio after trim (output-stage mismatch bench) | at least 0.95 | 0.9885 |  | tt sample 7 | 0.9885 | 1.0203 | met on the schematic |
| Level mismatch ratio before trim, printed (output-stage mismatch bench) | no limit | 1.0085 |  | tt sample 1 | 0.9788 | 1.0219 | measured on the schematic (stretch) |
| Level mismatch ratio after trim with the far end at 90 and at 110 ohm, each trained at that load (output-stage mismatch bench) | at least 0.95 |  |  |  |  |  | not measured |
| Single-ended output impedance after calibration, each side, over mismatch samples (output-stage bench) | at least 45, at most 55 | 51.493 | ohm | ff sample 8 | 50.228 | 51.493 | met on the schematic |
| Differential return loss at 5.12 GHz with pad and ESD (output-stage bench; extracted once drawn) | at least 10 |  | dB |  |  |  | not measured |
| Warm wake with retained codes: time until every level is within 2 % of its trained value | at most 200 | 100.27 | ns | ss | 83.668 | 100.27 | met on the schematic |
| Largest difference between the committed IBIS tables and a fresh transistor run of them, in % of the column's swing | at most 1 |  | % |  |  |  | not measured |
| Largest difference between the committed AMI tables and a fresh transistor run of them, in % of the reference swing | at most 1 |  | % |  |  |  | not measured |
| Failed cases of the self-checking logic bench around the model (cocotb) | at most 0 | 0 | cases | tt | 0 | 0 | met |
| Cases run by the logic bench, the unreachable-trim case among them | at least 6 | 11 | cases | tt | 11 | 11 | met |
| Logic outputs unknown after reset (Icarus reset test) | at most 0 | 0 | outputs | tt | 0 | 0 | met |
