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

The untrained codes of this first lane are fixed at design values: MSB and LSB level DACs 48
of 63, tap DAC 10 of 15, termination 16 of 31.

| figure | value | limit | run (bench, corner, commit) | source |
|---|---|---|---|---|
| PRBS13 PAM4 symbol errors at 10.24 GBd | 0 | at most 0 | lane, tt, 893bc32 | schematic |
| PRBS13 symbols compared | 520 | at least 512 | lane, tt, 893bc32 | schematic |
| smallest far-end sub-eye height | 71.1 mVppd (79.2, 71.1, 91.0) | at least 60 | lane, tt, 893bc32 | schematic |
| smallest far-end sub-eye width | 0.297 UI | at least 0.35 (stretch): missed, pending | lane, tt, 893bc32 | schematic |
| energy per bit (vcc and vdd of the IP, 203.7 mW over 20.48 Gb/s) | 9.95 pJ/bit | at most 16 | lane, tt, 893bc32 | schematic |
| ngspice CPU time a bit simulated (a record, not a limit) | 1.00 s (1134 s, 1131 bits) | none | lane, tt, 893bc32 | schematic |
| latency, pipeline and channel | 11 UI | none | lane, tt, 893bc32 | schematic |

The run of commit 893bc32 is `signoff sim signoff/trimlevel.toml lane --corner tt`, the
command of `make lane`. The eye below was written by the tt run inside `.ci/run` on a clean
clone of commit 5fee66b, which gave the same figures (1145 s of CPU there).
The first 16 symbols (1.56 ns) are left out as settling. An earlier run of the same lane
with a 2 ps transient step ceiling instead of 5 ps (the working tree before commit 893bc32)
gave 0 errors in 520 symbols, a smallest sub-eye of 78.3 mVppd, 0.297 UI and 9.94 pJ/bit, at
2087 s of CPU: in this pair of runs the coarser step gave the lower figure (docs/failures.md). The other corners
are run by `signoff run` and are not worked on yet; their rows stand in `signoff/pending`:

| corner | symbol errors in 520 | sub-eyes (mVppd) | smallest width (UI) | energy (pJ/bit) | run |
|---|---|---|---|---|---|
| tt | 0 | 79.2, 71.1, 91.0 | 0.297 | 9.95 | signoff run, 4a9f417 |
| ss (100 C, low supplies) | 0 | 59.5, 52.5, 70.3 | 0.234 | 8.69 | signoff run, 4a9f417 |
| ff (-20 C, high supplies) | 11 | 3.9, -57.1, -32.8 (closed) | 0 | 11.41 | signoff run, 4a9f417 |
| ss_cold (-20 C, low supplies) | 0 | 65.9, 58.4, 76.6 | 0.266 | 8.58 | signoff run, 4a9f417 |

At ff the level means are in place (-282, -87, 102, 295 mV) but the sub-eyes are closed.
A likely cause, not yet checked: the bench places the selector phases by the selector and
converter delay measured at tt, and that delay is shorter at ff (docs/failures.md, tx_sel8).

![Far-end eye at tt](docs/eye_tt.png)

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
