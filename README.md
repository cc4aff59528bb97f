# trimlevel

trimlevel is a PAM4 transmitter slice at 10.24 GBd (20.48 Gb/s) for the host side of a
pluggable optical module's electrical interface, built on IHP SG13G2: npn13G2 HBT current-mode
logic in the fast path and sg13_lv CMOS for bias, trim and logic. A 128-bit word at 160 MHz is
Gray-mapped and split by SystemVerilog into MSB and LSB planes of 32 streams at 320 MHz; CMOS
8:1 transmission-gate selectors make four 2.56 Gb/s streams a plane; HBT CML 4:1 muxes on
quarter-rate clocks make full rate, with a second mux a plane, one UI later, for the
post-cursor tap; a current-mode output stage sums an MSB pair (12 mA), an LSB pair (6 mA) and
the tap into trimmable rppd terminations, with CMOS current DACs on its tails. The project also
holds its own channel model and bench receiver. No compliance with a standard is claimed.

## Block diagram

```
128b @160 MHz -> tl_gray -> m[31:0], l[31:0] @320 MHz
  per plane: 4 x tx_sel8 (8:1 TG, phases s0..s7) -> 4 x tx_c2c -> 4 streams @2.56 Gb/s, CML
  tx_mux4 msb, tx_mux4 lsb         (ci, cq from tx_ckbuf)              --\
  tx_mux4 msb-tap, tx_mux4 lsb-tap (same streams, clocks one phase on) --> tx_drv -> tx_esd x2 -> pads -> channel
  tx_idac x3 -> tx_drv tails;  tx_bias -> every CML tail and the DAC references
```

The contracts between blocks (timing, levels, bias, polarity) are in
[docs/architecture.md](docs/architecture.md).

## Results

Every figure names the run that made it. "schematic" means the hand-written transistor
netlists of `blocks/` with junction areas and estimated wire loads; nothing is drawn yet.

| figure | value | limit | run (bench, corner, commit) | source |
|---|---|---|---|---|
| PRBS13 PAM4 symbol errors at 10.24 GBd | see below | 0 | lane, tt | schematic |

RESULTS_TABLE

## Blocks

| block | file | ports |
|---|---|---|
| tx_sel8 | blocks/tx_sel8.spice | `d0..d7 s0..s7 y vdd vss` |
| tx_c2c | blocks/tx_c2c.spice | `a y_p y_n ib vdd vcc vss` |
| tx_ckbuf | blocks/tx_ckbuf.spice | `a_p a_n y_p y_n ib vcc vss` |
| tx_latch | blocks/tx_latch.spice | `d_p d_n ck_p ck_n q_p q_n ib vcc vss` |
| tx_sel4 | blocks/tx_sel4.spice | `d0_p d0_n .. d3_p d3_n ci_p ci_n cq_p cq_n y_p y_n ib vcc vss` |
| tx_mux4 (assembly) | blocks/tx_mux4.spice | `d0_p .. d3_n ci_p ci_n cq_p cq_n y_p y_n ib vcc vss` |
| tx_drv | blocks/tx_drv.spice | `pad_p pad_n m_p m_n l_p l_n tm_p tm_n tl_p tl_n ibm ibl ibt z0..z4 sleep vcc vdd vss` |
| tx_idac | blocks/tx_idac.spice | `c0..c5 iref iout vdd vss` |
| tx_bias | blocks/tx_bias.spice | `iref sleep ib_c2c ib_ck ib_mux ib_dm ib_dl ib_dt vcc vdd vss` |
| tx_esd | blocks/tx_esd.spice | `pad core vcc vss` |
| tx_slice (assembly) | blocks/tx_slice.spice | see its header |

Logic (`rtl/`): `tl_gray` (Gray map and plane split), `tl_prbs` (PRBS13 generator and
checker). Not built yet: see `signoff/pending`.

## The channel

CHANNEL_TEXT

## How to run

Two commands set up a fresh machine and do the work; both install what they use on first run
(a venv with the pinned packages of `requirements.txt`):

- `make lane`: the main job, the transistor lane at the typical corner; prints its figures
  and writes `docs/eye_tt.png`.
- `make check`: the tests. pytest, then `signoff run` on every configuration in `signoff/`,
  then `signoff/pending` printed.

`.ci/run` installs everything (apt packages too), builds from source and calls `make check`.

## Tools the project needs

ngspice 45 with the IHP SG13G2 kit in `$PDK_ROOT`, Icarus Verilog, Python 3.11, and
`signoff`, the project's sign-off command (`signoff help`). signoff's last line is its
verdict, and only **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything that
failed stands on the pending list (`signoff/pending`), which is not a sign-off.

## Records

- `signoff/pending`: every row not met and every part not built yet, with its reason.
- `docs/failures.md`: each design failure met, with its cause and fix.
