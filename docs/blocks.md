# Blocks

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
| tx_coil | blocks/tx_coil.spice | `drv_p pad_p drv_n pad_n sub` (the stage's side and the pad's side of each coil, and the substrate; drawn: layout/tx_coil.py, its extracted netlist the project's model, models/tx_coil_model.spice from layout/coil_model.py) |
| tx_esd | blocks/tx_esd.spice | `pad core vcc vss` (in tx_slice on pad_p, pad_n behind the coils, and on ext, its vcc port on vcc; on iref with its vcc port, the up diode's cathode, on vdd) |
| tx_cmp | blocks/tx_cmp.spice | `in_p in_n clk out_p out_n vdd vss` |
| tx_ladder | blocks/tx_ladder.spice | `top bot t0 t1 t2 t3` |
| tx_zrep | blocks/tx_zrep.spice | `rep ext z0..z4 ib vcc vdd vss` |
| tx_sense | blocks/tx_sense.spice | `pad_p pad_n rep ext t0 t1 t2 t3 sel0 sel1 sel2 swap in_p in_n vcc vdd vss` (`pad_n`, tx_drv's pad_n on the coil's stage side, after `pad_p`: the level read is differential) |
| tx_slice (assembly) | blocks/tx_slice.spice | `pad_p pad_n m0..m31 l0..l31 s0..s7 cki_p cki_n ckq_p ckq_n iref z0..z4 mc0..mc5 lc0..lc5 tc0..tc3 sel0 sel1 sel2 swap cmp_clk cmp_out ext sleep vcc vdd vss` (the data path and the calibration blocks; see its header) |

Each block's header gives its figures with the bench and corner that made them; the block
benches are `[[bench]]` decks of signoff/trimlevel.toml (`blk_*`), run by `make blocks-mux`,
`make blocks-drv` and `make blocks-cal` (the calibration blocks, the read path and
`blk_sense_follow`, the code step through tx_sense that the logic's code wait is set against)
at `CORNER=tt` (or ss, ff, ss_cold). No row uses them, so `signoff run` does not run them.
The tx_mux4 bench's data sources and expected bits are written by
`benches/blocks/make_mux4_pwl.py` (its first lines say so; `tests/test_mux4_pwl.py` holds the
committed deck to it).

## The calibration

One untrimmed comparator serves every comparison, so its offset is common to all, and each
search runs twice with the comparator's inputs swapped and takes the mean (docs/architecture.md,
Calibration and trim). tx_sense reaches the pads, the ladder and the replica with sg13_hv
switches (transmission gates on the taps, which reach down to 0.37 vcc), onto one three-leg
summing divider a side (a pad leg, a tap leg and a ground leg that is never switched; rhigh, 3 : 1 : 6
in conductance), so that in_p - in_n = 0.3 (pad_p - pad_n) + 0.1 (t_(3-L) - t_L) at level L's read
and 0.4 (rep - ext) at sel 1. The level read is differential, so the trimmed levels do not depend
on the far end's resistance (failure note S24-RFAR). tx_ladder's taps fall 0.63, 0.45, 0.27 and
0.09 of vcc below vcc; the targets are a third of the pairs' differences, (t0 - t3) / 3 = -0.18 vcc
(level 0) and (t1 - t2) / 3 = -0.06 vcc (level 1), so their ratio (3 : 1), not their absolute value,
sets the level spacing. tx_zrep holds tx_drv's unit legs scaled 40 times
in resistance and a fixed leg 40 times the one tx_drv had before its pads' coils, so that zcal's
balance leaves the termination short of 50 ohm by about the coil's resistance (tx_zrep's header,
Offset; tests/test_zrep_offset.py), 200 uA into it and into the bench's 2 kohm precision resistor (0.1 %, outside the
IP, at the slice's pin `ext`), four times its `ib` (tx_bias's `ib_zr`, from vcc). All four sit in
tx_slice; in the lane they are static, as in data (sel 0, swap 0, cmp_clk low). Figures of the blocks (their headers): comparator offset sigma 2.0 mV over 8 samples at tt
(`blk_cmp`), decision 0.35 ns tt and 0.53 ns ss with the decided gate (0.27 and 0.41 ns before it); the whole read path (tx_sense's summing dividers of 25 kohm
rhigh units and tx_cmp, the differential read of level 1) 9.54 mV sigma referred to the pads'
differential over 16 samples at tt (95 % interval 7.05 to 14.77 mV; `blk_calpath --samples 16`,
the netlist of 314f92a), of which the swapped pair of searches leaves +1.53 to +2.85 mV (the
gains' ratio error of about 2.1 mV, tx_sense's header, plus 0.37 mV sigma); 8.89, 9.64 and 9.85
mV at ss_cold, ss and ff (16 samples each, tree of 1e5e85c; tx_sense's header), each corner's
plant taking its own. tx_sense settles within 1 mV of the pads'
differential in 191.0 ns at ss_cold after a swap (the slowest select or swap change; 141.1 ns tt,
124.3 ns ff, `blk_sense`) and follows a step of the pads' differential in 113.9 ns at ss_cold
(83.8 ns tt, `blk_sense_follow`; both on the netlist of 314f92a). The single-ended read's 7.03 mV (tt) and 6.93 mV (ss_cold) are of the old circuit.
