* tx_zrep: replica termination leg (tx_drv's unit legs scaled 40 x in resistance, a fixed leg 40 x
* 59.5 ohm: Offset below) and a matched current into ext
*
* Ports
*   rep           out    analog   vcc - 0.53 .. vcc - 0.31 V  replica node: vcc -- replica(z) -- rep, 200 uA
*                                                     sunk from it (read by tx_sense, sel 1, node a)
*   ext           out    analog   vcc - 0.4 V         the same current sunk from the bench precision resistor
*                                                     (2.000 kohm, 0.1 %, from ext to vcc, outside the IP;
*                                                     read by tx_sense, sel 1, node b)
*   z0..z4        in     CMOS     0 / vdd             termination code, as at tx_drv (z0 the LSB)
*   ib            in     current  50 uA into the block, port 1.04 .. 1.17 V: tx_bias's ib_zr in the slice
*                                                     (from vcc; 45.6 .. 50.6 uA, blk_bias); the block
*                                                     benches source it at its nominal value
*   vcc           supply          2.375 .. 2.625 V   replica top, level shifters
*   vdd           supply          1.14 .. 1.26 V     code inverters
*   vss           supply          0 V
*
* Topology
*
*   vcc --[4 x rppd 595]-------------------------+-- rep --+            vcc --[2 k, bench]-- ext --+
*   vcc --hvPMOS(na_k)--[40 x rppd 4.68 k]--(m = 2^k, k = 0..4)--+      |                          |
*                                                     ib -> hv NMOS diode (m 2)   sinks m 8 (rep)    m 8 (ext)
*   level shifter per bit, as tx_drv's: lv inverter (zb), hv NMOS pull-downs on z and zb, cross-coupled
*   hv PMOS; na_k = 0 (switch on) when z_k = 1.
*
* Scale: every conductance of tx_drv's termination divided by 40. The fixed 59.5 ohm resistor (rppd w=28u
*   l=6.14u) becomes four in series of w=2.8u l=6.14u (4 x 595 = 2380 ohm: each a tenth of its width, so
*   its heads scale with it and the ratio holds at every resistor corner). A unit leg (rppd w=0.5u
*   l=8.83u and an hv PMOS w=20u, 4 fingers) becomes 40 of the same resistor in series with an hv PMOS
*   w=0.5u (1/40 of the width, so 40 x its on-resistance), m = 2^k as at tx_drv. The bench resistor
*   is 40 x 50 ohm = 2.000 kohm: zcal ends where R_rep(z) = 2.0 kohm.
* Offset: the fixed leg is not tx_drv's. tx_drv's fixed leg was re-centred for the pad's series coil
*   (tx_drv's header: l 5.85 um, 56.8 ohm) and this one was not (l 6.14 um, the leg before the
*   coil), so R_rep(z) = 40 x R_term(z) no longer holds: R_rep,fixed / 40 = 59.5 ohm against
*   tx_drv's fixed leg of 56.8 ohm, offset 0.80 mS (1/56.8 - 1/59.5), which the pad's termination
*   carries over the replica's conductance / 40 at every code (the unit legs do scale 40 x). At
*   zcal's balance (R_rep = 2.0 kohm) it puts the termination at 48.1 ohm, and with the coil's
*   1.89 ohm (tx_coil's dc resistance at 27 C, layout/coil_model.py) the pad at 50.0 ohm: the
*   offset is the coil's correction, and it is a fixed one. Arithmetic at the kit's typical rppd
*   (260 ohm/sq, 35 ohm um a head), read from both netlists by tl/termination.py and held against
*   this paragraph by tests/test_zrep_offset.py. Both legs are rppd, so the offset scales with the
*   resistor corner (about +-10 %, 0.07 mS). The coil is not in the replica: its spread (1.3 ..
*   2.9 ohm over TopMetal2's 7.5 .. 14.5 mohm/sq and TopVia2's 0.5 .. 2.2 ohm a via, the SG13G2
*   process specification, sections 2.13 and 2.14) and its temperature reach the pad one for one
*   (the zcal_coil bench's figures below).
* Current: 200 uA in each of rep and ext (ib x 4): the replica then drops about 0.4 V, in the middle of
*   the 0.225 .. 0.675 V that a pad's termination carries at the trim levels, so the switch sits at the
*   same small VDS and gate drive (vcc) as at the pads. At balance rep and ext are at the same voltage,
*   so the sinks' output resistance and tx_sense's divider load cancel: at sel 1 that load is about
*   312.5 kohm to vss on each side (tx_sense's 25 kohm units: R_a || R_b 187.5 kohm, then R_g 125 kohm),
*   about 6.7 uA at tt (ext 412.6 mV below vcc, 2.087 V / 312.5 kohm; blk_zrep --corner tt, working
*   tree of 314f92a with the zrep bench's 312.5 kohm loads).
* Sizes
*   xmd, xmr, xme  sg13_hv_nmos (drains at vcc - 0.4 V, beyond an lv device) w=4u l=2u units: diode m=2,
*          sinks m=8 each (64 um^2 a sink, for matching: their current ratio error is the zcal error).
*   level shifters and code inverters: tx_drv's sizes (each drives one 0.5 um switch here).
*   wire loads: cparasitic 10 fF on rep and ext (wire to tx_sense), 2 fF on each shifter output.
*
* The resistors follow tx_drv's narrower termination (fixed leg w 28 um, unit legs w 0.5 um, for the
*   pads' return loss), and the figures below are of these resistors.
* Figures (zrep bench, signoff sim signoff/trimlevel.toml blk_zrep --corner tt,ss,ff,ss_cold, working
*   tree of 5334a28; R_rep / 40 at codes 0, 16, 31; code50 where rep crosses ext, interpolated, and the
*   first code with rep above ext, where zcal's decision turns)
*   tt       59.18, 49.67, 43.17 ohm; code50 15.35 (turns at 16); ext 403.5 mV below vcc, 201.7 uA
*   ss_cold  64.44, 54.14, 47.08 ohm; code50 24.28 (25); 200.9 uA
*   ss       65.52, 55.19, 48.09 ohm; code50 26.54 (27); 200.2 uA
*   ff       53.31, 44.64, 38.74 ohm; code50 5.46 (6); 203.3 uA
*   ib port: 1.10 V tt, 1.15 V ss_cold, 1.16 V ss, 1.04 V ff
*   tt, 8 mismatch samples (--samples 8, the same tree): code50 15.97, 16.63, 14.92, 15.55, 14.92,
*   14.84, 15.98, 15.46 (decision turns at 15 .. 17); R_rep / 40 at z = 16: 49.41 .. 50.32 ohm. This
*   is the replica against the precision resistor; the pads' own termination mismatch is not in it.
* The pad after zcal, over the coil's resistance (zcal_coil bench: signoff sim signoff/trimlevel.toml
*   blk_zcal_coil --corner C, commit 220fc5e, no mismatch; zcal's search on this replica
*   with an ideal comparator, tx_drv extracted at the code found, the coil as its series resistance
*   rcoil, pads p and n at levels 0 and 3, dc): the code found; the termination as the pad sees it
*   without the coil (with the collectors, the ESD and its 0.2 ohm strap); the pad with rcoil at
*   1.3, 1.89 and 2.9 ohm (the range over pads p, n and levels 0, 3)
*   tt       z 15 (R_rep / 40 50.18 ohm): termination 48.62 .. 48.66 ohm; pad 49.92 .. 49.96,
*            50.51 .. 50.55, 51.52 .. 51.56 ohm
*   ss       z 26 (50.24 ohm): 48.95 .. 48.96; pad 50.25 .. 50.26, 50.84 .. 50.85, 51.85 .. 51.86
*   ff       z 5 (50.26 ohm): 48.43 .. 48.49; pad 49.73 .. 49.79, 50.32 .. 50.38, 51.33 .. 51.39
*   ss_cold  z 24 (50.13 ohm): 48.74 .. 48.77; pad 50.04 .. 50.07, 50.63 .. 50.66, 51.64 .. 51.67
*   The search ends on the last code with rep below ext, up to one code (about 1 %) below the
*   balance, so the termination reads 0.3 to 0.9 ohm over the 48.1 ohm of the Offset paragraph
*   (the strap's 0.2 ohm among it); the coil adds one for one: 49.7 to 51.9 ohm over the corners
*   and the coil's spread, within 45 .. 55 ohm (row zout, which the outstage bench judges with the
*   comparator and the logic in the loop). A coil at 2.9 ohm costs 1.0 ohm against its typical.
.subckt tx_zrep rep ext z0 z1 z2 z3 z4 ib vcc vdd vss
* ---- current mirror: ib into the diode, two sinks x 4
xmd ib ib vss vss sg13_hv_nmos w=4u l=2u ng=1 m=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmr rep ib vss vss sg13_hv_nmos w=4u l=2u ng=1 m=8 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xme ext ib vss vss sg13_hv_nmos w=4u l=2u ng=1 m=8 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* ---- fixed leg: 4 x rppd w=2.8u l=6.14u in series (40 x 59.5 ohm)
xrf0 vcc rf1 vss rppd w=2.8u l=6.14u
xrf1 rf1 rf2 vss rppd w=2.8u l=6.14u
xrf2 rf2 rf3 vss rppd w=2.8u l=6.14u
xrf3 rf3 rep vss rppd w=2.8u l=6.14u
* ---- bit 0: 1 unit legs (m = 1), each an hv PMOS switch w=0.5u and 40 rppd units in series
xsw0 s0_0 na0 vcc vcc sg13_hv_pmos w=0.5u l=0.45u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xr0_00 s0_0 s0_1 vss rppd w=0.5u l=8.83u m=1
xr0_01 s0_1 s0_2 vss rppd w=0.5u l=8.83u m=1
xr0_02 s0_2 s0_3 vss rppd w=0.5u l=8.83u m=1
xr0_03 s0_3 s0_4 vss rppd w=0.5u l=8.83u m=1
xr0_04 s0_4 s0_5 vss rppd w=0.5u l=8.83u m=1
xr0_05 s0_5 s0_6 vss rppd w=0.5u l=8.83u m=1
xr0_06 s0_6 s0_7 vss rppd w=0.5u l=8.83u m=1
xr0_07 s0_7 s0_8 vss rppd w=0.5u l=8.83u m=1
xr0_08 s0_8 s0_9 vss rppd w=0.5u l=8.83u m=1
xr0_09 s0_9 s0_10 vss rppd w=0.5u l=8.83u m=1
xr0_10 s0_10 s0_11 vss rppd w=0.5u l=8.83u m=1
xr0_11 s0_11 s0_12 vss rppd w=0.5u l=8.83u m=1
xr0_12 s0_12 s0_13 vss rppd w=0.5u l=8.83u m=1
xr0_13 s0_13 s0_14 vss rppd w=0.5u l=8.83u m=1
xr0_14 s0_14 s0_15 vss rppd w=0.5u l=8.83u m=1
xr0_15 s0_15 s0_16 vss rppd w=0.5u l=8.83u m=1
xr0_16 s0_16 s0_17 vss rppd w=0.5u l=8.83u m=1
xr0_17 s0_17 s0_18 vss rppd w=0.5u l=8.83u m=1
xr0_18 s0_18 s0_19 vss rppd w=0.5u l=8.83u m=1
xr0_19 s0_19 s0_20 vss rppd w=0.5u l=8.83u m=1
xr0_20 s0_20 s0_21 vss rppd w=0.5u l=8.83u m=1
xr0_21 s0_21 s0_22 vss rppd w=0.5u l=8.83u m=1
xr0_22 s0_22 s0_23 vss rppd w=0.5u l=8.83u m=1
xr0_23 s0_23 s0_24 vss rppd w=0.5u l=8.83u m=1
xr0_24 s0_24 s0_25 vss rppd w=0.5u l=8.83u m=1
xr0_25 s0_25 s0_26 vss rppd w=0.5u l=8.83u m=1
xr0_26 s0_26 s0_27 vss rppd w=0.5u l=8.83u m=1
xr0_27 s0_27 s0_28 vss rppd w=0.5u l=8.83u m=1
xr0_28 s0_28 s0_29 vss rppd w=0.5u l=8.83u m=1
xr0_29 s0_29 s0_30 vss rppd w=0.5u l=8.83u m=1
xr0_30 s0_30 s0_31 vss rppd w=0.5u l=8.83u m=1
xr0_31 s0_31 s0_32 vss rppd w=0.5u l=8.83u m=1
xr0_32 s0_32 s0_33 vss rppd w=0.5u l=8.83u m=1
xr0_33 s0_33 s0_34 vss rppd w=0.5u l=8.83u m=1
xr0_34 s0_34 s0_35 vss rppd w=0.5u l=8.83u m=1
xr0_35 s0_35 s0_36 vss rppd w=0.5u l=8.83u m=1
xr0_36 s0_36 s0_37 vss rppd w=0.5u l=8.83u m=1
xr0_37 s0_37 s0_38 vss rppd w=0.5u l=8.83u m=1
xr0_38 s0_38 s0_39 vss rppd w=0.5u l=8.83u m=1
xr0_39 s0_39 rep vss rppd w=0.5u l=8.83u m=1
xzi0p zb0 z0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xzi0n zb0 z0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xln0a na0 z0 vss vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xln0b nb0 zb0 vss vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xlp0a na0 nb0 vcc vcc sg13_hv_pmos w=0.3u l=2u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xlp0b nb0 na0 vcc vcc sg13_hv_pmos w=0.3u l=2u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
* ---- bit 1: 2 unit legs (m = 2), each an hv PMOS switch w=0.5u and 40 rppd units in series
xsw1 s1_0 na1 vcc vcc sg13_hv_pmos w=0.5u l=0.45u ng=1 m=2 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xr1_00 s1_0 s1_1 vss rppd w=0.5u l=8.83u m=2
xr1_01 s1_1 s1_2 vss rppd w=0.5u l=8.83u m=2
xr1_02 s1_2 s1_3 vss rppd w=0.5u l=8.83u m=2
xr1_03 s1_3 s1_4 vss rppd w=0.5u l=8.83u m=2
xr1_04 s1_4 s1_5 vss rppd w=0.5u l=8.83u m=2
xr1_05 s1_5 s1_6 vss rppd w=0.5u l=8.83u m=2
xr1_06 s1_6 s1_7 vss rppd w=0.5u l=8.83u m=2
xr1_07 s1_7 s1_8 vss rppd w=0.5u l=8.83u m=2
xr1_08 s1_8 s1_9 vss rppd w=0.5u l=8.83u m=2
xr1_09 s1_9 s1_10 vss rppd w=0.5u l=8.83u m=2
xr1_10 s1_10 s1_11 vss rppd w=0.5u l=8.83u m=2
xr1_11 s1_11 s1_12 vss rppd w=0.5u l=8.83u m=2
xr1_12 s1_12 s1_13 vss rppd w=0.5u l=8.83u m=2
xr1_13 s1_13 s1_14 vss rppd w=0.5u l=8.83u m=2
xr1_14 s1_14 s1_15 vss rppd w=0.5u l=8.83u m=2
xr1_15 s1_15 s1_16 vss rppd w=0.5u l=8.83u m=2
xr1_16 s1_16 s1_17 vss rppd w=0.5u l=8.83u m=2
xr1_17 s1_17 s1_18 vss rppd w=0.5u l=8.83u m=2
xr1_18 s1_18 s1_19 vss rppd w=0.5u l=8.83u m=2
xr1_19 s1_19 s1_20 vss rppd w=0.5u l=8.83u m=2
xr1_20 s1_20 s1_21 vss rppd w=0.5u l=8.83u m=2
xr1_21 s1_21 s1_22 vss rppd w=0.5u l=8.83u m=2
xr1_22 s1_22 s1_23 vss rppd w=0.5u l=8.83u m=2
xr1_23 s1_23 s1_24 vss rppd w=0.5u l=8.83u m=2
xr1_24 s1_24 s1_25 vss rppd w=0.5u l=8.83u m=2
xr1_25 s1_25 s1_26 vss rppd w=0.5u l=8.83u m=2
xr1_26 s1_26 s1_27 vss rppd w=0.5u l=8.83u m=2
xr1_27 s1_27 s1_28 vss rppd w=0.5u l=8.83u m=2
xr1_28 s1_28 s1_29 vss rppd w=0.5u l=8.83u m=2
xr1_29 s1_29 s1_30 vss rppd w=0.5u l=8.83u m=2
xr1_30 s1_30 s1_31 vss rppd w=0.5u l=8.83u m=2
xr1_31 s1_31 s1_32 vss rppd w=0.5u l=8.83u m=2
xr1_32 s1_32 s1_33 vss rppd w=0.5u l=8.83u m=2
xr1_33 s1_33 s1_34 vss rppd w=0.5u l=8.83u m=2
xr1_34 s1_34 s1_35 vss rppd w=0.5u l=8.83u m=2
xr1_35 s1_35 s1_36 vss rppd w=0.5u l=8.83u m=2
xr1_36 s1_36 s1_37 vss rppd w=0.5u l=8.83u m=2
xr1_37 s1_37 s1_38 vss rppd w=0.5u l=8.83u m=2
xr1_38 s1_38 s1_39 vss rppd w=0.5u l=8.83u m=2
xr1_39 s1_39 rep vss rppd w=0.5u l=8.83u m=2
xzi1p zb1 z1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xzi1n zb1 z1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xln1a na1 z1 vss vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xln1b nb1 zb1 vss vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xlp1a na1 nb1 vcc vcc sg13_hv_pmos w=0.3u l=2u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xlp1b nb1 na1 vcc vcc sg13_hv_pmos w=0.3u l=2u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
* ---- bit 2: 4 unit legs (m = 4), each an hv PMOS switch w=0.5u and 40 rppd units in series
xsw2 s2_0 na2 vcc vcc sg13_hv_pmos w=0.5u l=0.45u ng=1 m=4 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xr2_00 s2_0 s2_1 vss rppd w=0.5u l=8.83u m=4
xr2_01 s2_1 s2_2 vss rppd w=0.5u l=8.83u m=4
xr2_02 s2_2 s2_3 vss rppd w=0.5u l=8.83u m=4
xr2_03 s2_3 s2_4 vss rppd w=0.5u l=8.83u m=4
xr2_04 s2_4 s2_5 vss rppd w=0.5u l=8.83u m=4
xr2_05 s2_5 s2_6 vss rppd w=0.5u l=8.83u m=4
xr2_06 s2_6 s2_7 vss rppd w=0.5u l=8.83u m=4
xr2_07 s2_7 s2_8 vss rppd w=0.5u l=8.83u m=4
xr2_08 s2_8 s2_9 vss rppd w=0.5u l=8.83u m=4
xr2_09 s2_9 s2_10 vss rppd w=0.5u l=8.83u m=4
xr2_10 s2_10 s2_11 vss rppd w=0.5u l=8.83u m=4
xr2_11 s2_11 s2_12 vss rppd w=0.5u l=8.83u m=4
xr2_12 s2_12 s2_13 vss rppd w=0.5u l=8.83u m=4
xr2_13 s2_13 s2_14 vss rppd w=0.5u l=8.83u m=4
xr2_14 s2_14 s2_15 vss rppd w=0.5u l=8.83u m=4
xr2_15 s2_15 s2_16 vss rppd w=0.5u l=8.83u m=4
xr2_16 s2_16 s2_17 vss rppd w=0.5u l=8.83u m=4
xr2_17 s2_17 s2_18 vss rppd w=0.5u l=8.83u m=4
xr2_18 s2_18 s2_19 vss rppd w=0.5u l=8.83u m=4
xr2_19 s2_19 s2_20 vss rppd w=0.5u l=8.83u m=4
xr2_20 s2_20 s2_21 vss rppd w=0.5u l=8.83u m=4
xr2_21 s2_21 s2_22 vss rppd w=0.5u l=8.83u m=4
xr2_22 s2_22 s2_23 vss rppd w=0.5u l=8.83u m=4
xr2_23 s2_23 s2_24 vss rppd w=0.5u l=8.83u m=4
xr2_24 s2_24 s2_25 vss rppd w=0.5u l=8.83u m=4
xr2_25 s2_25 s2_26 vss rppd w=0.5u l=8.83u m=4
xr2_26 s2_26 s2_27 vss rppd w=0.5u l=8.83u m=4
xr2_27 s2_27 s2_28 vss rppd w=0.5u l=8.83u m=4
xr2_28 s2_28 s2_29 vss rppd w=0.5u l=8.83u m=4
xr2_29 s2_29 s2_30 vss rppd w=0.5u l=8.83u m=4
xr2_30 s2_30 s2_31 vss rppd w=0.5u l=8.83u m=4
xr2_31 s2_31 s2_32 vss rppd w=0.5u l=8.83u m=4
xr2_32 s2_32 s2_33 vss rppd w=0.5u l=8.83u m=4
xr2_33 s2_33 s2_34 vss rppd w=0.5u l=8.83u m=4
xr2_34 s2_34 s2_35 vss rppd w=0.5u l=8.83u m=4
xr2_35 s2_35 s2_36 vss rppd w=0.5u l=8.83u m=4
xr2_36 s2_36 s2_37 vss rppd w=0.5u l=8.83u m=4
xr2_37 s2_37 s2_38 vss rppd w=0.5u l=8.83u m=4
xr2_38 s2_38 s2_39 vss rppd w=0.5u l=8.83u m=4
xr2_39 s2_39 rep vss rppd w=0.5u l=8.83u m=4
xzi2p zb2 z2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xzi2n zb2 z2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xln2a na2 z2 vss vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xln2b nb2 zb2 vss vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xlp2a na2 nb2 vcc vcc sg13_hv_pmos w=0.3u l=2u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xlp2b nb2 na2 vcc vcc sg13_hv_pmos w=0.3u l=2u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
* ---- bit 3: 8 unit legs (m = 8), each an hv PMOS switch w=0.5u and 40 rppd units in series
xsw3 s3_0 na3 vcc vcc sg13_hv_pmos w=0.5u l=0.45u ng=1 m=8 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xr3_00 s3_0 s3_1 vss rppd w=0.5u l=8.83u m=8
xr3_01 s3_1 s3_2 vss rppd w=0.5u l=8.83u m=8
xr3_02 s3_2 s3_3 vss rppd w=0.5u l=8.83u m=8
xr3_03 s3_3 s3_4 vss rppd w=0.5u l=8.83u m=8
xr3_04 s3_4 s3_5 vss rppd w=0.5u l=8.83u m=8
xr3_05 s3_5 s3_6 vss rppd w=0.5u l=8.83u m=8
xr3_06 s3_6 s3_7 vss rppd w=0.5u l=8.83u m=8
xr3_07 s3_7 s3_8 vss rppd w=0.5u l=8.83u m=8
xr3_08 s3_8 s3_9 vss rppd w=0.5u l=8.83u m=8
xr3_09 s3_9 s3_10 vss rppd w=0.5u l=8.83u m=8
xr3_10 s3_10 s3_11 vss rppd w=0.5u l=8.83u m=8
xr3_11 s3_11 s3_12 vss rppd w=0.5u l=8.83u m=8
xr3_12 s3_12 s3_13 vss rppd w=0.5u l=8.83u m=8
xr3_13 s3_13 s3_14 vss rppd w=0.5u l=8.83u m=8
xr3_14 s3_14 s3_15 vss rppd w=0.5u l=8.83u m=8
xr3_15 s3_15 s3_16 vss rppd w=0.5u l=8.83u m=8
xr3_16 s3_16 s3_17 vss rppd w=0.5u l=8.83u m=8
xr3_17 s3_17 s3_18 vss rppd w=0.5u l=8.83u m=8
xr3_18 s3_18 s3_19 vss rppd w=0.5u l=8.83u m=8
xr3_19 s3_19 s3_20 vss rppd w=0.5u l=8.83u m=8
xr3_20 s3_20 s3_21 vss rppd w=0.5u l=8.83u m=8
xr3_21 s3_21 s3_22 vss rppd w=0.5u l=8.83u m=8
xr3_22 s3_22 s3_23 vss rppd w=0.5u l=8.83u m=8
xr3_23 s3_23 s3_24 vss rppd w=0.5u l=8.83u m=8
xr3_24 s3_24 s3_25 vss rppd w=0.5u l=8.83u m=8
xr3_25 s3_25 s3_26 vss rppd w=0.5u l=8.83u m=8
xr3_26 s3_26 s3_27 vss rppd w=0.5u l=8.83u m=8
xr3_27 s3_27 s3_28 vss rppd w=0.5u l=8.83u m=8
xr3_28 s3_28 s3_29 vss rppd w=0.5u l=8.83u m=8
xr3_29 s3_29 s3_30 vss rppd w=0.5u l=8.83u m=8
xr3_30 s3_30 s3_31 vss rppd w=0.5u l=8.83u m=8
xr3_31 s3_31 s3_32 vss rppd w=0.5u l=8.83u m=8
xr3_32 s3_32 s3_33 vss rppd w=0.5u l=8.83u m=8
xr3_33 s3_33 s3_34 vss rppd w=0.5u l=8.83u m=8
xr3_34 s3_34 s3_35 vss rppd w=0.5u l=8.83u m=8
xr3_35 s3_35 s3_36 vss rppd w=0.5u l=8.83u m=8
xr3_36 s3_36 s3_37 vss rppd w=0.5u l=8.83u m=8
xr3_37 s3_37 s3_38 vss rppd w=0.5u l=8.83u m=8
xr3_38 s3_38 s3_39 vss rppd w=0.5u l=8.83u m=8
xr3_39 s3_39 rep vss rppd w=0.5u l=8.83u m=8
xzi3p zb3 z3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xzi3n zb3 z3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xln3a na3 z3 vss vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xln3b nb3 zb3 vss vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xlp3a na3 nb3 vcc vcc sg13_hv_pmos w=0.3u l=2u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xlp3b nb3 na3 vcc vcc sg13_hv_pmos w=0.3u l=2u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
* ---- bit 4: 16 unit legs (m = 16), each an hv PMOS switch w=0.5u and 40 rppd units in series
xsw4 s4_0 na4 vcc vcc sg13_hv_pmos w=0.5u l=0.45u ng=1 m=16 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xr4_00 s4_0 s4_1 vss rppd w=0.5u l=8.83u m=16
xr4_01 s4_1 s4_2 vss rppd w=0.5u l=8.83u m=16
xr4_02 s4_2 s4_3 vss rppd w=0.5u l=8.83u m=16
xr4_03 s4_3 s4_4 vss rppd w=0.5u l=8.83u m=16
xr4_04 s4_4 s4_5 vss rppd w=0.5u l=8.83u m=16
xr4_05 s4_5 s4_6 vss rppd w=0.5u l=8.83u m=16
xr4_06 s4_6 s4_7 vss rppd w=0.5u l=8.83u m=16
xr4_07 s4_7 s4_8 vss rppd w=0.5u l=8.83u m=16
xr4_08 s4_8 s4_9 vss rppd w=0.5u l=8.83u m=16
xr4_09 s4_9 s4_10 vss rppd w=0.5u l=8.83u m=16
xr4_10 s4_10 s4_11 vss rppd w=0.5u l=8.83u m=16
xr4_11 s4_11 s4_12 vss rppd w=0.5u l=8.83u m=16
xr4_12 s4_12 s4_13 vss rppd w=0.5u l=8.83u m=16
xr4_13 s4_13 s4_14 vss rppd w=0.5u l=8.83u m=16
xr4_14 s4_14 s4_15 vss rppd w=0.5u l=8.83u m=16
xr4_15 s4_15 s4_16 vss rppd w=0.5u l=8.83u m=16
xr4_16 s4_16 s4_17 vss rppd w=0.5u l=8.83u m=16
xr4_17 s4_17 s4_18 vss rppd w=0.5u l=8.83u m=16
xr4_18 s4_18 s4_19 vss rppd w=0.5u l=8.83u m=16
xr4_19 s4_19 s4_20 vss rppd w=0.5u l=8.83u m=16
xr4_20 s4_20 s4_21 vss rppd w=0.5u l=8.83u m=16
xr4_21 s4_21 s4_22 vss rppd w=0.5u l=8.83u m=16
xr4_22 s4_22 s4_23 vss rppd w=0.5u l=8.83u m=16
xr4_23 s4_23 s4_24 vss rppd w=0.5u l=8.83u m=16
xr4_24 s4_24 s4_25 vss rppd w=0.5u l=8.83u m=16
xr4_25 s4_25 s4_26 vss rppd w=0.5u l=8.83u m=16
xr4_26 s4_26 s4_27 vss rppd w=0.5u l=8.83u m=16
xr4_27 s4_27 s4_28 vss rppd w=0.5u l=8.83u m=16
xr4_28 s4_28 s4_29 vss rppd w=0.5u l=8.83u m=16
xr4_29 s4_29 s4_30 vss rppd w=0.5u l=8.83u m=16
xr4_30 s4_30 s4_31 vss rppd w=0.5u l=8.83u m=16
xr4_31 s4_31 s4_32 vss rppd w=0.5u l=8.83u m=16
xr4_32 s4_32 s4_33 vss rppd w=0.5u l=8.83u m=16
xr4_33 s4_33 s4_34 vss rppd w=0.5u l=8.83u m=16
xr4_34 s4_34 s4_35 vss rppd w=0.5u l=8.83u m=16
xr4_35 s4_35 s4_36 vss rppd w=0.5u l=8.83u m=16
xr4_36 s4_36 s4_37 vss rppd w=0.5u l=8.83u m=16
xr4_37 s4_37 s4_38 vss rppd w=0.5u l=8.83u m=16
xr4_38 s4_38 s4_39 vss rppd w=0.5u l=8.83u m=16
xr4_39 s4_39 rep vss rppd w=0.5u l=8.83u m=16
xzi4p zb4 z4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xzi4n zb4 z4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xln4a na4 z4 vss vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xln4b nb4 zb4 vss vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xlp4a na4 nb4 vcc vcc sg13_hv_pmos w=0.3u l=2u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xlp4b nb4 na4 vcc vcc sg13_hv_pmos w=0.3u l=2u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
* ---- estimated wire loads
xcw_rep rep vss cparasitic c=10f
xcw_ext ext vss cparasitic c=10f
xcw_na0 na0 vss cparasitic c=2f
xcw_na1 na1 vss cparasitic c=2f
xcw_na2 na2 vss cparasitic c=2f
xcw_na3 na3 vss cparasitic c=2f
xcw_na4 na4 vss cparasitic c=2f
.ends tx_zrep
