# The drawn output stage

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

![tx_drv as drawn](layout_tx_drv.png)
