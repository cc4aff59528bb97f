* tx_sense: the level trim's differential read and the z-cal's read: routes the pads, rep / ext and the
* ladder taps onto two three-leg summing dividers (one a side) whose outputs tx_cmp compares (sel table
* below), and swap
*
* Ports
*   pad_p, pad_n  in     analog   vcc - 0.9 .. vcc    tx_drv's pads on the coils' stage side (drv_p, drv_n
*                                                     in tx_slice): the pad leg's sources at sel 2 .. 5
*   rep, ext      in     analog   vcc - 0.55 .. vcc   tx_zrep's replica and precision-resistor nodes (sel 1)
*   t0..t3        in     analog   0.37 .. 0.91 vcc    tx_ladder taps: the tap leg's sources at sel 2 .. 5
*   sel0..sel2    in     CMOS     0 / vdd             select code (sel0 the LSB): 0 idle, 1 rep / ext,
*                                                     2 + L level L's read; 6, 7 idle
*   swap          in     CMOS     0 / vdd             1: the p side's and the n side's sources exchanged
*   in_p, in_n    out    analog   0.3 v(h) + 0.1 v(q) to tx_cmp in_p, in_n: 0.77 V (level reads) and 0.84 V
*                                                     (sel 1) at tt; 0 V (both on vss) when idle; 75 kohm
*                                                     source (1 / (g_a + g_b + g_g))
*   vcc           supply          2.375 .. 2.625 V   switch bodies, level shifters
*   vdd           supply          1.14 .. 1.26 V     decoder
*   vss           supply          0 V                the ground legs
*
* Topology (one side shown; the n side is the same with h_n, q_n, in_n)
*
*   rep, ext, pad_p, pad_n --sw--+-- h_p --[R_a 10 U]--+
*                                                      +-- in_p --[R_g 5 U]-- vss   (never switched)
*   rep, ext, t0..t3 ---sw/tg----+-- q_p --[R_b 30 U]--+
*
*   U = rhigh 25 kohm (w=1.41u l=24.9u): R_a 250 kohm, R_b 750 kohm, R_g 125 kohm; conductances
*   g_a : g_b : g_g = 3 : 1 : 6 of the total, so in = 0.3 v(h) + 0.1 v(q) with no current drawn.
*   Select table (swap 0; swap 1 exchanges the p side's and the n side's sources, both buses):
*   | sel   | h_p    | q_p      | h_n    | q_n      | in_p - in_n (swap 0)                              |
*   | 0,6,7 | off    | off      | off    | off      | 0 (both outputs at vss through the ground legs)   |
*   | 1     | rep    | rep      | ext    | ext      | 0.4 (rep - ext)   (the same gain as before)       |
*   | 2 + L | pad_p  | t_(3-L)  | pad_n  | t_L      | 0.3 (pad_p - pad_n) + 0.1 (t_(3-L) - t_L)         |
*   The comparator balances at level L's read when pad_p - pad_n = (t_L - t_(3-L)) / 3, level L's target
*   (-0.18, -0.06, +0.06, +0.18 vcc with tx_ladder's taps). Levels 0 and 1 are trimmed; 2, 3 are checks.
*   Enables: eza = (sel = 1) & !swap, ezb = (sel = 1) & swap, epa = (sel in 2..5) & !swap, epb = the same
*   & swap, etLa = (sel = 2 + L) & !swap, etLb = the same & swap: a CMOS NAND decoder at vdd, then one
*   level shifter per enable (tx_drv's: hv NMOS pull-downs, cross-coupled hv PMOS) whose output g_e
*   swings vcc (off) .. 0 (on) onto the hv PMOS switch gates and whose other output h_e (0 off, vcc on)
*   drives the hv NMOS half of the tap switches. Switches: eza puts rep on h_p and q_p, ext on h_n and
*   q_n (ezb the other way round); epa pad_p on h_p and pad_n on h_n (epb the other way round); etLa
*   t_(3-L) on q_p and t_L on q_n, etLb t_L on q_p and t_(3-L) on q_n (each tap has four switches, each
*   enable drives two).
*   Idle (sel 0, 6, 7): every switch is off and both ground legs pull in_p and in_n to vss, one node.
*
* Why a differential read (failure note S24-RFAR). With S = IM + IL, D = IM - IL and
*   s_L = S, D, -D, -S for L = 0..3, pad_p drops below vcc by R_t S / 2 + k s_L / 2 and pad_n by
*   R_t S / 2 - k s_L / 2, R_t the 50 ohm termination and k = R_t R' / (2 R_t + R'), R' the far end plus
*   both coils. A read of pad_p alone against fixed taps sets R_t S and k D, so S / D = 6 k / R_t follows
*   the far end (3 only at R' = 2 R_t). Read differentially, pad_p - pad_n = -k s_L: level 1 gives -k D,
*   level 0 -k S. The targets -0.06 vcc and -0.18 vcc (ratio 1 : 3) set k D = 0.06 vcc and
*   k S = 0.18 vcc, so S = 3 D (IM = 2 IL, equal levels) whatever k is; the differential levels are
*   -+450, -+150 mV at 2.5 V at any far end, and the currents follow 1 / k (k = 24.2, 25.5, 26.6 ohm at a
*   90, 100, 110 ohm far end with the coils' 1.89 ohm each: the currents 1.052 and 0.957 times those
*   at 100 ohm; arithmetic). The summing divider forms the target from the taps on the same node as
*   the pads: no subtractor, the same switches and level shifters, and a ground leg that is never
*   switched, so no node of the path rises above 0.4 vcc in any supply or select state (in = 0.3 v(h)
*   + 0.1 v(q) with h, q at most vcc; the stress bench covers tx_sense).
* Gains. 0.3 on the pads' differential, 0.1 on the taps' (t_(3-L) - t_L), 0.4 on rep - ext (h and q in
*   parallel from one source: g_a + g_b = 0.4 of the total). 1 mV of the pads' differential is 0.3 mV
*   at the comparator; the offset and noise referred to the pads are the comparator's / 0.3.
*   swap is applied at the high side, ahead of the dividers: in a swapped twin the same signal goes
*   through the other side's legs and switches, so the dividers' mismatch and the comparator's offset
*   both change sign with swap and the swapped pair's mean cancels them together. A ratio error of
*   g_b / g_g against g_a / g_g that is the same on both sides does not change sign with swap: it moves
*   the target itself (see the offset with no mismatch below).
* Loading of each node read (sense bench, the figures below). Pad legs: (v(h) - v(in)) / 250 kohm,
*   about 4 .. 6 uA, 0.15 .. 0.22 mV across a pad's 37.5 ohm at tt. Tap legs: (v(t) - v(in)) / 750 kohm,
*   about 0.2 uA (t0) .. 2 uA (t3), 0.6 .. 2.0 mV at the taps at tt (tx_ladder's 0.41 .. 1.25 kohm source
*   resistance, and each tap moved by the other read tap's current too); two taps are read at once, and
*   the target (t_L - t_(3-L)) / 3 moves by a third of their shifts' difference (ladder bench: 0.10 mV
*   at level 0, 0.02 mV at level 1). rep and ext at sel 1: 312.5 kohm each to vss (187.5 kohm to in,
*   then R_g), about 6.7 uA, 12.8 mV at tt; both sides take the same current at balance, so it cancels
*   in rep - ext.
* Sizes
*   pad and rep / ext switches  sg13_hv_pmos w=2u l=0.45u (as before): gate 0 V, |VGS| = v(pad), 1.5 V or
*             more; on-resistance a few kohm against the 250 kohm pad leg; the same device on each side.
*   tap switches  transmission gates: the same hv PMOS and an sg13_hv_nmos w=2u l=0.45u (gate h_e, body
*             vss). t0 and t1 sit at 0.37 and 0.55 vcc, where the PMOS alone (body at vcc) is off:
*             with PMOS-only tap switches the sense bench read q_n at 0.755 V against t0 at 0.925 V at
*             sel 2 (tt), gains 0.318 and 0.118, the flip point 51 mV from the target (failure note
*             SENSE: tap switches). The NMOS passes t0 .. t1 (VGS 1.1 .. 1.6 V), the PMOS t2, t3.
*   dividers  rhigh w=1.41u l=24.9u units (25 kohm, 35 um^2 each), R_a 10, R_b 30, R_g 5 units a side
*             (90 units in all): the interface's 3 : 1 : 6. The unit keeps the area (35 um^2) of the
*             first cut's w=1u l=35.2u (50 kohm), so the units' matching (5 % rsh for 1 um^2 in the
*             kit, about 0.85 % a unit) is the same, at half its resistance: a distributed rhigh
*             leg's time constant is its R times its area's capacitance, so at the same area half the
*             R settles in about half the time. The first cut (50 kohm units) settled within 1 mV of
*             the pads' differential in 411 ns at ss_cold (swap 1 -> 0; blk_sense of f72f87e), which
*             needs sel and swap waits of 617 ns and would put the cold training over the
*             specification's 20 us; these units settle in 191 ns there (blk_sense --corner ss_cold on
*             the working tree of 96db6b2 with these units). The price: twice the loading of each node
*             read (taps about 2 mV, rep and ext about 12 mV, equal at balance), and a larger share of
*             the switches' on-resistance in the legs (the gains' ratio below).
*   decoder   NAND at vdd: PMOS w=0.5u, NMOS w=1u in series, inverters 1u / 0.5u, all l=0.13u (static).
*   level shifters  tx_drv's sizes (each g_e drives two or four 2 um switch gates, each h_e up to two
*             NMOS gates besides its latch).
*   wire loads  cparasitic 10 fF on each bus h_p, h_n, q_p, q_n, 5 fF on in_p, in_n, 2 fF on each g_e.
*
* Figures (all of the 25 kohm units; the runs named with each; the first cut's figures, 50 kohm units of
*   f72f87e, are in the commits 5be78aa .. 9a3b24e and no longer apply)
*   sense bench (signoff sim signoff/trimlevel.toml blk_sense --corner C: at tt and ff on the working
*   tree of 314f92a, at ss_cold on the working tree of 96db6b2 with these units, the same netlist; real
*   tx_ladder, tx_zrep at z = 16 with the 2 kohm bench resistor, pad_p and pad_n each through 37.5 ohm and
*   200 fF at the stage side's common mode 0.82 vcc, tx_cmp as the load with its clock held low)
*   gains (pads' / taps'; swap 1 gives the same with the sign turned at every corner): sel 3 (level 1)
*           0.3028 / 0.0995 tt, 0.3025 / 0.0999 ss_cold, 0.3025 / 0.0994 ff; sel 2 (level 0) 0.3032 /
*           0.1002 tt, 0.3032 / 0.1002 ss_cold, 0.3028 / 0.1001 ff; sel 4, 5 as sel 3, 2; sel 1 0.4029
*           tt, 0.4026 ss_cold, 0.4026 ff.
*   offset with no mismatch, referred to the pads' differential, the same for both swaps: level 1
*           -2.10 mV tt, -1.40 mV ss_cold, -2.22 mV ff; level 0 -3.97, -3.50, -3.75 mV (levels 2, 3 the
*           same with the sign turned; level 3 at ff +3.70 mV swap 0, +3.75 mV swap 1); sel 1 under
*           0.02 mV. It is the gains' ratio, taps' over pads', 0.3287 (level 1) and 0.3304 (level 0) at
*           tt against 1/3 (0.3301 / 0.3306 ss_cold, 0.3286 / 0.3307 ff): the targets are read 0.8 ..
*           1.5 % small in magnitude (-147.90 and -446.03 mV at tt; the RLM of such levels 0.992 by
*           arithmetic, against 0.996 with the first cut's 50 kohm units), and the swap does not cancel
*           it (see Gains). It is about twice the first cut's (-1.02 and -1.94 mV at tt); likely the
*           switches' on-resistance, a larger share of the halved legs (Sizes); not isolated by a run.
*   loading while read, tt / ss_cold / ff: level 1 t1 2.02 / 1.91 / 2.14 mV, t2 1.97 / 1.86 / 2.08 mV,
*           pad_p 0.174 / 0.119 / 0.219 mV, pad_n 0.196 / 0.134 / 0.246 mV; level 0 t0 0.57 / 0.54 /
*           0.61 mV, t3 0.85 / 0.80 / 0.90 mV, pad_p 0.152 / 0.104 / 0.191 mV, pad_n 0.218 / 0.149 /
*           0.274 mV; sel 1 rep 12.80 / 9.30 / 14.83 mV, ext 12.87 / 8.74 / 16.28 mV (z = 16 in every
*           corner, away from the balance code except at tt).
*   comparator common mode: 0.7680 V at level 0, 0.7678 V at level 1, 0.8289 V at sel 1 (tt); 0.7307 /
*           0.7306 / 0.7754 V ss_cold; 0.8072 / 0.8070 / 0.8853 V ff.
*   settling within 0.3 mV at the comparator (1 mV of the pads' differential) after the edge, tt /
*           ss_cold / ff: idle -> sel 3 100.1 / 136.9 / 90.1 ns; swap 0 -> 1 120.3 / 163.6 / 105.7 ns;
*           sel 3 -> sel 2 with the pads' step to level 0 121.4 / 164.4 / 106.3 ns; swap 1 -> 0 141.1 /
*           191.0 / 124.3 ns; sel 2 -> sel 1 128.8 / 176.6 / 111.4 ns. The slowest, 191.0 ns at ss_cold
*           (swap 1 -> 0): the logic's sel and swap waits need 1.5 x 191.0 = 287 ns or more (46 cycles
*           at 160 MHz).
*   following a step of the pads' differential with sel 3 held (sense_follow bench, signoff sim
*           signoff/trimlevel.toml blk_sense_follow --corner C, tt on the working tree of 314f92a,
*           ss_cold on the working tree of 96db6b2 with these units, the same netlist), tt /
*           ss_cold: 83.3 / 112.9 ns (pad_p -146 mV, pad_n -48.7 mV), 83.8 / 113.9 ns (back), 70.5 /
*           95.7 ns (half the step). The slowest, 113.9 ns at ss_cold: the logic's code wait needs
*           1.5 x 113.9 = 171 ns or more (28 cycles at 160 MHz) for such a step, besides the output
*           stage's own settle. ff: not run.
*   the whole read path, tx_cmp clocked at 80 MHz (calpath bench, level 1's read held, the flip point
*           of d in (pad_p - pad_n) - (t1 - t2) / 3 at the pins, swap 0 and 1; offset = half their
*           difference, mean = their mean): 16 mismatch samples at tt (signoff sim
*           signoff/trimlevel.toml blk_calpath --corner tt --samples 16, working tree of 96db6b2 with
*           these units, the netlist of 314f92a): offset of
*           path and comparator referred to the pads' differential -17.31 .. +23.59 mV, sigma 9.54 mV
*           (95 % interval 7.05 .. 14.77 mV, benches/offset_budget.py; 2.9 mV at the comparator), the
*           first four +3.59, +3.19, +0.56, -1.15 mV; the mean of the swapped pair +1.53 .. +2.85 mV
*           (mean 2.16 mV, sigma 0.37 mV): the gains' ratio error above (2.10 mV at tt) plus what the
*           swap leaves of the mismatch.
*           With no mismatch (the same bench without --samples, working tree of 314f92a; the search's
*           step 0.0625 mV): tt +2.07 mV (swap 0), +2.13 mV (swap 1), offset 0.03 mV, mean 2.10 mV;
*           ss_cold +1.44 mV both, offset 0.00 mV, mean 1.44 mV: the gains' ratio error of the sense
*           bench at level 1 (2.10 mV tt, 1.40 mV ss_cold) with the sign of a flip point.
*           ss_cold, ss and ff, 16 mismatch samples each (signoff sim signoff/trimlevel.toml
*           blk_calpath --corner C --samples 16 -j 3, tree of 1e5e85c, the netlist of 314f92a;
*           benches/offset_budget.py), the offset referred to the pads' differential, ss_cold / ss /
*           ff: sigma 8.89 / 9.64 / 9.85 mV (95 % intervals 6.57 .. 13.76, 7.12 .. 14.92,
*           7.28 .. 15.25 mV), -17.03 .. +21.75, -15.62 .. +23.43, -18.53 .. +24.18 mV; the mean of
*           the swapped pair +0.87 .. +2.09 mV (mean 1.47, sigma 0.34), +1.31 .. +2.72 mV (1.98,
*           0.37), +1.63 .. +2.98 mV (2.28, 0.38). The largest sigma, 9.85 mV at ff, is 3 % above
*           tt's 9.54 mV, well inside either's interval (seeds 1 .. 16 at every corner); 4 sigma
*           39.4 mV, which the swap tolerances' rule (tl_regs) takes to 2 x 39.4 / 2.444 = 32.3
*           codes, 33 against the 32 set from tt's (the logic not changed here).
*   The figures of the single-ended tx_sense (pad_p against one tap, 0.4 dividers) no longer apply.
.subckt tx_sense pad_p pad_n rep ext t0 t1 t2 t3 sel0 sel1 sel2 swap in_p in_n vcc vdd vss
* ---- input inverters (complements of sel0..sel2, swap)
xmp_isel0 sel0b sel0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_isel0 sel0b sel0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp_isel1 sel1b sel1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_isel1 sel1b sel1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp_isel2 sel2b sel2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_isel2 sel2b sel2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp_iswap swapb swap vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_iswap swapb swap vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* ---- decoder: each enable e as NAND (gives eb) then an inverter (e)
* eza: sel = 1, swap = 0
xmp_nd_eza0 ezab sel2b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp_nd_eza1 ezab sel1b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp_nd_eza2 ezab sel0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp_nd_eza3 ezab swapb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn_nd_eza0 ezab sel2b nd_eza_s0 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_nd_eza1 nd_eza_s0 sel1b nd_eza_s1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_nd_eza2 nd_eza_s1 sel0 nd_eza_s2 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_nd_eza3 nd_eza_s2 swapb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp_iv_eza eza ezab vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_iv_eza eza ezab vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* ezb: sel = 1, swap = 1
xmp_nd_ezb0 ezbb sel2b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp_nd_ezb1 ezbb sel1b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp_nd_ezb2 ezbb sel0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp_nd_ezb3 ezbb swap vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn_nd_ezb0 ezbb sel2b nd_ezb_s0 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_nd_ezb1 nd_ezb_s0 sel1b nd_ezb_s1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_nd_ezb2 nd_ezb_s1 sel0 nd_ezb_s2 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_nd_ezb3 nd_ezb_s2 swap vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp_iv_ezb ezb ezbb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_iv_ezb ezb ezbb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* epa: sel = 2 .. 5 (sel2 xor sel1), swap = 0
xmp_nx_epa0 epax sel2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp_nx_epa1 epax sel1b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp_nx_epa2 epax swapb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn_nx_epa0 epax sel2 nx_epa_s0 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_nx_epa1 nx_epa_s0 sel1b nx_epa_s1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_nx_epa2 nx_epa_s1 swapb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp_ny_epa0 epay sel2b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp_ny_epa1 epay sel1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp_ny_epa2 epay swapb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn_ny_epa0 epay sel2b ny_epa_s0 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_ny_epa1 ny_epa_s0 sel1 ny_epa_s1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_ny_epa2 ny_epa_s1 swapb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp_nd_epa0 epa epax vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp_nd_epa1 epa epay vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn_nd_epa0 epa epax nd_epa_s0 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_nd_epa1 nd_epa_s0 epay vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp_iv_epa epab epa vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_iv_epa epab epa vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* epb: sel = 2 .. 5 (sel2 xor sel1), swap = 1
xmp_nx_epb0 epbx sel2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp_nx_epb1 epbx sel1b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp_nx_epb2 epbx swap vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn_nx_epb0 epbx sel2 nx_epb_s0 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_nx_epb1 nx_epb_s0 sel1b nx_epb_s1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_nx_epb2 nx_epb_s1 swap vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp_ny_epb0 epby sel2b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp_ny_epb1 epby sel1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp_ny_epb2 epby swap vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn_ny_epb0 epby sel2b ny_epb_s0 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_ny_epb1 ny_epb_s0 sel1 ny_epb_s1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_ny_epb2 ny_epb_s1 swap vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp_nd_epb0 epb epbx vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp_nd_epb1 epb epby vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn_nd_epb0 epb epbx nd_epb_s0 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_nd_epb1 nd_epb_s0 epby vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp_iv_epb epbb epb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_iv_epb epbb epb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* et0a: sel = 2, swap = 0
xmp_nd_et0a0 et0ab sel2b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp_nd_et0a1 et0ab sel1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp_nd_et0a2 et0ab sel0b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp_nd_et0a3 et0ab swapb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn_nd_et0a0 et0ab sel2b nd_et0a_s0 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_nd_et0a1 nd_et0a_s0 sel1 nd_et0a_s1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_nd_et0a2 nd_et0a_s1 sel0b nd_et0a_s2 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_nd_et0a3 nd_et0a_s2 swapb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp_iv_et0a et0a et0ab vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_iv_et0a et0a et0ab vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* et0b: sel = 2, swap = 1
xmp_nd_et0b0 et0bb sel2b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp_nd_et0b1 et0bb sel1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp_nd_et0b2 et0bb sel0b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp_nd_et0b3 et0bb swap vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn_nd_et0b0 et0bb sel2b nd_et0b_s0 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_nd_et0b1 nd_et0b_s0 sel1 nd_et0b_s1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_nd_et0b2 nd_et0b_s1 sel0b nd_et0b_s2 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_nd_et0b3 nd_et0b_s2 swap vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp_iv_et0b et0b et0bb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_iv_et0b et0b et0bb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* et1a: sel = 3, swap = 0
xmp_nd_et1a0 et1ab sel2b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp_nd_et1a1 et1ab sel1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp_nd_et1a2 et1ab sel0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp_nd_et1a3 et1ab swapb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn_nd_et1a0 et1ab sel2b nd_et1a_s0 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_nd_et1a1 nd_et1a_s0 sel1 nd_et1a_s1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_nd_et1a2 nd_et1a_s1 sel0 nd_et1a_s2 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_nd_et1a3 nd_et1a_s2 swapb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp_iv_et1a et1a et1ab vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_iv_et1a et1a et1ab vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* et1b: sel = 3, swap = 1
xmp_nd_et1b0 et1bb sel2b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp_nd_et1b1 et1bb sel1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp_nd_et1b2 et1bb sel0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp_nd_et1b3 et1bb swap vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn_nd_et1b0 et1bb sel2b nd_et1b_s0 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_nd_et1b1 nd_et1b_s0 sel1 nd_et1b_s1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_nd_et1b2 nd_et1b_s1 sel0 nd_et1b_s2 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_nd_et1b3 nd_et1b_s2 swap vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp_iv_et1b et1b et1bb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_iv_et1b et1b et1bb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* et2a: sel = 4, swap = 0
xmp_nd_et2a0 et2ab sel2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp_nd_et2a1 et2ab sel1b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp_nd_et2a2 et2ab sel0b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp_nd_et2a3 et2ab swapb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn_nd_et2a0 et2ab sel2 nd_et2a_s0 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_nd_et2a1 nd_et2a_s0 sel1b nd_et2a_s1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_nd_et2a2 nd_et2a_s1 sel0b nd_et2a_s2 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_nd_et2a3 nd_et2a_s2 swapb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp_iv_et2a et2a et2ab vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_iv_et2a et2a et2ab vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* et2b: sel = 4, swap = 1
xmp_nd_et2b0 et2bb sel2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp_nd_et2b1 et2bb sel1b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp_nd_et2b2 et2bb sel0b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp_nd_et2b3 et2bb swap vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn_nd_et2b0 et2bb sel2 nd_et2b_s0 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_nd_et2b1 nd_et2b_s0 sel1b nd_et2b_s1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_nd_et2b2 nd_et2b_s1 sel0b nd_et2b_s2 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_nd_et2b3 nd_et2b_s2 swap vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp_iv_et2b et2b et2bb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_iv_et2b et2b et2bb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* et3a: sel = 5, swap = 0
xmp_nd_et3a0 et3ab sel2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp_nd_et3a1 et3ab sel1b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp_nd_et3a2 et3ab sel0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp_nd_et3a3 et3ab swapb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn_nd_et3a0 et3ab sel2 nd_et3a_s0 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_nd_et3a1 nd_et3a_s0 sel1b nd_et3a_s1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_nd_et3a2 nd_et3a_s1 sel0 nd_et3a_s2 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_nd_et3a3 nd_et3a_s2 swapb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp_iv_et3a et3a et3ab vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_iv_et3a et3a et3ab vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* et3b: sel = 5, swap = 1
xmp_nd_et3b0 et3bb sel2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp_nd_et3b1 et3bb sel1b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp_nd_et3b2 et3bb sel0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp_nd_et3b3 et3bb swap vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn_nd_et3b0 et3bb sel2 nd_et3b_s0 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_nd_et3b1 nd_et3b_s0 sel1b nd_et3b_s1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_nd_et3b2 nd_et3b_s1 sel0 nd_et3b_s2 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_nd_et3b3 nd_et3b_s2 swap vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp_iv_et3b et3b et3bb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_iv_et3b et3b et3bb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* ---- level shifters (tx_drv's): g_e = 0 (switch on) when e = 1, g_e = vcc otherwise
xln_ezaa g_eza eza vss vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xln_ezab h_eza ezab vss vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xlp_ezaa g_eza h_eza vcc vcc sg13_hv_pmos w=0.3u l=2u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xlp_ezab h_eza g_eza vcc vcc sg13_hv_pmos w=0.3u l=2u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xln_ezba g_ezb ezb vss vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xln_ezbb h_ezb ezbb vss vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xlp_ezba g_ezb h_ezb vcc vcc sg13_hv_pmos w=0.3u l=2u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xlp_ezbb h_ezb g_ezb vcc vcc sg13_hv_pmos w=0.3u l=2u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xln_epaa g_epa epa vss vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xln_epab h_epa epab vss vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xlp_epaa g_epa h_epa vcc vcc sg13_hv_pmos w=0.3u l=2u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xlp_epab h_epa g_epa vcc vcc sg13_hv_pmos w=0.3u l=2u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xln_epba g_epb epb vss vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xln_epbb h_epb epbb vss vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xlp_epba g_epb h_epb vcc vcc sg13_hv_pmos w=0.3u l=2u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xlp_epbb h_epb g_epb vcc vcc sg13_hv_pmos w=0.3u l=2u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xln_et0aa g_et0a et0a vss vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xln_et0ab h_et0a et0ab vss vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xlp_et0aa g_et0a h_et0a vcc vcc sg13_hv_pmos w=0.3u l=2u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xlp_et0ab h_et0a g_et0a vcc vcc sg13_hv_pmos w=0.3u l=2u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xln_et0ba g_et0b et0b vss vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xln_et0bb h_et0b et0bb vss vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xlp_et0ba g_et0b h_et0b vcc vcc sg13_hv_pmos w=0.3u l=2u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xlp_et0bb h_et0b g_et0b vcc vcc sg13_hv_pmos w=0.3u l=2u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xln_et1aa g_et1a et1a vss vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xln_et1ab h_et1a et1ab vss vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xlp_et1aa g_et1a h_et1a vcc vcc sg13_hv_pmos w=0.3u l=2u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xlp_et1ab h_et1a g_et1a vcc vcc sg13_hv_pmos w=0.3u l=2u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xln_et1ba g_et1b et1b vss vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xln_et1bb h_et1b et1bb vss vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xlp_et1ba g_et1b h_et1b vcc vcc sg13_hv_pmos w=0.3u l=2u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xlp_et1bb h_et1b g_et1b vcc vcc sg13_hv_pmos w=0.3u l=2u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xln_et2aa g_et2a et2a vss vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xln_et2ab h_et2a et2ab vss vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xlp_et2aa g_et2a h_et2a vcc vcc sg13_hv_pmos w=0.3u l=2u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xlp_et2ab h_et2a g_et2a vcc vcc sg13_hv_pmos w=0.3u l=2u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xln_et2ba g_et2b et2b vss vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xln_et2bb h_et2b et2bb vss vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xlp_et2ba g_et2b h_et2b vcc vcc sg13_hv_pmos w=0.3u l=2u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xlp_et2bb h_et2b g_et2b vcc vcc sg13_hv_pmos w=0.3u l=2u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xln_et3aa g_et3a et3a vss vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xln_et3ab h_et3a et3ab vss vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xlp_et3aa g_et3a h_et3a vcc vcc sg13_hv_pmos w=0.3u l=2u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xlp_et3ab h_et3a g_et3a vcc vcc sg13_hv_pmos w=0.3u l=2u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xln_et3ba g_et3b et3b vss vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xln_et3bb h_et3b et3bb vss vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xlp_et3ba g_et3b h_et3b vcc vcc sg13_hv_pmos w=0.3u l=2u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xlp_et3bb h_et3b g_et3b vcc vcc sg13_hv_pmos w=0.3u l=2u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
* ---- high-side hv PMOS switches onto the pad buses h_p, h_n and the tap buses q_p, q_n
* sel 1: rep on both buses of one side, ext on both of the other (eza: p side rep; ezb: swapped)
xsw_rep_h_p rep g_eza h_p vcc sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsw_rep_q_p rep g_eza q_p vcc sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsw_ext_h_n ext g_eza h_n vcc sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsw_ext_q_n ext g_eza q_n vcc sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsw_rep_h_n rep g_ezb h_n vcc sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsw_rep_q_n rep g_ezb q_n vcc sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsw_ext_h_p ext g_ezb h_p vcc sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsw_ext_q_p ext g_ezb q_p vcc sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* sel 2 .. 5: pad_p on h_p and pad_n on h_n (epa), exchanged with swap (epb)
xsw_pad_p_h_p pad_p g_epa h_p vcc sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsw_pad_n_h_n pad_n g_epa h_n vcc sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsw_pad_p_h_n pad_p g_epb h_n vcc sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsw_pad_n_h_p pad_n g_epb h_p vcc sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* sel 2 + L: t_L on q_n and t_(3-L) on q_p (etLa, swap 0); t_L on q_p and t_(3-L) on q_n (etLb, swap 1).
* Each tap switch is a transmission gate: the hv PMOS (gate g_e, on at 0) and an hv NMOS (gate h_e, the level
* shifter's other output, on at vcc), since t0 and t1 sit at 0.37 and 0.55 vcc, too low for the PMOS alone
xsw_t0_q_n_et0a t0 g_et0a q_n vcc sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsn_t0_q_n_et0a t0 h_et0a q_n vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsw_t0_q_p_et3a t0 g_et3a q_p vcc sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsn_t0_q_p_et3a t0 h_et3a q_p vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsw_t0_q_p_et0b t0 g_et0b q_p vcc sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsn_t0_q_p_et0b t0 h_et0b q_p vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsw_t0_q_n_et3b t0 g_et3b q_n vcc sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsn_t0_q_n_et3b t0 h_et3b q_n vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsw_t1_q_n_et1a t1 g_et1a q_n vcc sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsn_t1_q_n_et1a t1 h_et1a q_n vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsw_t1_q_p_et2a t1 g_et2a q_p vcc sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsn_t1_q_p_et2a t1 h_et2a q_p vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsw_t1_q_p_et1b t1 g_et1b q_p vcc sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsn_t1_q_p_et1b t1 h_et1b q_p vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsw_t1_q_n_et2b t1 g_et2b q_n vcc sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsn_t1_q_n_et2b t1 h_et2b q_n vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsw_t2_q_n_et2a t2 g_et2a q_n vcc sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsn_t2_q_n_et2a t2 h_et2a q_n vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsw_t2_q_p_et1a t2 g_et1a q_p vcc sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsn_t2_q_p_et1a t2 h_et1a q_p vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsw_t2_q_p_et2b t2 g_et2b q_p vcc sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsn_t2_q_p_et2b t2 h_et2b q_p vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsw_t2_q_n_et1b t2 g_et1b q_n vcc sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsn_t2_q_n_et1b t2 h_et1b q_n vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsw_t3_q_n_et3a t3 g_et3a q_n vcc sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsn_t3_q_n_et3a t3 h_et3a q_n vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsw_t3_q_p_et0a t3 g_et0a q_p vcc sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsn_t3_q_p_et0a t3 h_et0a q_p vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsw_t3_q_p_et3b t3 g_et3b q_p vcc sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsn_t3_q_p_et3b t3 h_et3b q_p vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsw_t3_q_n_et0b t3 g_et0b q_n vcc sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsn_t3_q_n_et0b t3 h_et0b q_n vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* ---- summing dividers, rhigh 25 kohm units: R_a 10 units h..in, R_b 30 units q..in, R_g 5 units in..vss
*      (the ground legs hard-wired to vss, never switched)
* p side: R_a (h_p to in_p)
xrap00 h_p ap1 vss rhigh w=1.41u l=24.9u
xrap01 ap1 ap2 vss rhigh w=1.41u l=24.9u
xrap02 ap2 ap3 vss rhigh w=1.41u l=24.9u
xrap03 ap3 ap4 vss rhigh w=1.41u l=24.9u
xrap04 ap4 ap5 vss rhigh w=1.41u l=24.9u
xrap05 ap5 ap6 vss rhigh w=1.41u l=24.9u
xrap06 ap6 ap7 vss rhigh w=1.41u l=24.9u
xrap07 ap7 ap8 vss rhigh w=1.41u l=24.9u
xrap08 ap8 ap9 vss rhigh w=1.41u l=24.9u
xrap09 ap9 in_p vss rhigh w=1.41u l=24.9u
* p side: R_b (q_p to in_p)
xrbp00 q_p bp1 vss rhigh w=1.41u l=24.9u
xrbp01 bp1 bp2 vss rhigh w=1.41u l=24.9u
xrbp02 bp2 bp3 vss rhigh w=1.41u l=24.9u
xrbp03 bp3 bp4 vss rhigh w=1.41u l=24.9u
xrbp04 bp4 bp5 vss rhigh w=1.41u l=24.9u
xrbp05 bp5 bp6 vss rhigh w=1.41u l=24.9u
xrbp06 bp6 bp7 vss rhigh w=1.41u l=24.9u
xrbp07 bp7 bp8 vss rhigh w=1.41u l=24.9u
xrbp08 bp8 bp9 vss rhigh w=1.41u l=24.9u
xrbp09 bp9 bp10 vss rhigh w=1.41u l=24.9u
xrbp10 bp10 bp11 vss rhigh w=1.41u l=24.9u
xrbp11 bp11 bp12 vss rhigh w=1.41u l=24.9u
xrbp12 bp12 bp13 vss rhigh w=1.41u l=24.9u
xrbp13 bp13 bp14 vss rhigh w=1.41u l=24.9u
xrbp14 bp14 bp15 vss rhigh w=1.41u l=24.9u
xrbp15 bp15 bp16 vss rhigh w=1.41u l=24.9u
xrbp16 bp16 bp17 vss rhigh w=1.41u l=24.9u
xrbp17 bp17 bp18 vss rhigh w=1.41u l=24.9u
xrbp18 bp18 bp19 vss rhigh w=1.41u l=24.9u
xrbp19 bp19 bp20 vss rhigh w=1.41u l=24.9u
xrbp20 bp20 bp21 vss rhigh w=1.41u l=24.9u
xrbp21 bp21 bp22 vss rhigh w=1.41u l=24.9u
xrbp22 bp22 bp23 vss rhigh w=1.41u l=24.9u
xrbp23 bp23 bp24 vss rhigh w=1.41u l=24.9u
xrbp24 bp24 bp25 vss rhigh w=1.41u l=24.9u
xrbp25 bp25 bp26 vss rhigh w=1.41u l=24.9u
xrbp26 bp26 bp27 vss rhigh w=1.41u l=24.9u
xrbp27 bp27 bp28 vss rhigh w=1.41u l=24.9u
xrbp28 bp28 bp29 vss rhigh w=1.41u l=24.9u
xrbp29 bp29 in_p vss rhigh w=1.41u l=24.9u
* p side: R_g (in_p to vss)
xrgp00 in_p gp1 vss rhigh w=1.41u l=24.9u
xrgp01 gp1 gp2 vss rhigh w=1.41u l=24.9u
xrgp02 gp2 gp3 vss rhigh w=1.41u l=24.9u
xrgp03 gp3 gp4 vss rhigh w=1.41u l=24.9u
xrgp04 gp4 vss vss rhigh w=1.41u l=24.9u
* n side: R_a (h_n to in_n)
xran00 h_n an1 vss rhigh w=1.41u l=24.9u
xran01 an1 an2 vss rhigh w=1.41u l=24.9u
xran02 an2 an3 vss rhigh w=1.41u l=24.9u
xran03 an3 an4 vss rhigh w=1.41u l=24.9u
xran04 an4 an5 vss rhigh w=1.41u l=24.9u
xran05 an5 an6 vss rhigh w=1.41u l=24.9u
xran06 an6 an7 vss rhigh w=1.41u l=24.9u
xran07 an7 an8 vss rhigh w=1.41u l=24.9u
xran08 an8 an9 vss rhigh w=1.41u l=24.9u
xran09 an9 in_n vss rhigh w=1.41u l=24.9u
* n side: R_b (q_n to in_n)
xrbn00 q_n bn1 vss rhigh w=1.41u l=24.9u
xrbn01 bn1 bn2 vss rhigh w=1.41u l=24.9u
xrbn02 bn2 bn3 vss rhigh w=1.41u l=24.9u
xrbn03 bn3 bn4 vss rhigh w=1.41u l=24.9u
xrbn04 bn4 bn5 vss rhigh w=1.41u l=24.9u
xrbn05 bn5 bn6 vss rhigh w=1.41u l=24.9u
xrbn06 bn6 bn7 vss rhigh w=1.41u l=24.9u
xrbn07 bn7 bn8 vss rhigh w=1.41u l=24.9u
xrbn08 bn8 bn9 vss rhigh w=1.41u l=24.9u
xrbn09 bn9 bn10 vss rhigh w=1.41u l=24.9u
xrbn10 bn10 bn11 vss rhigh w=1.41u l=24.9u
xrbn11 bn11 bn12 vss rhigh w=1.41u l=24.9u
xrbn12 bn12 bn13 vss rhigh w=1.41u l=24.9u
xrbn13 bn13 bn14 vss rhigh w=1.41u l=24.9u
xrbn14 bn14 bn15 vss rhigh w=1.41u l=24.9u
xrbn15 bn15 bn16 vss rhigh w=1.41u l=24.9u
xrbn16 bn16 bn17 vss rhigh w=1.41u l=24.9u
xrbn17 bn17 bn18 vss rhigh w=1.41u l=24.9u
xrbn18 bn18 bn19 vss rhigh w=1.41u l=24.9u
xrbn19 bn19 bn20 vss rhigh w=1.41u l=24.9u
xrbn20 bn20 bn21 vss rhigh w=1.41u l=24.9u
xrbn21 bn21 bn22 vss rhigh w=1.41u l=24.9u
xrbn22 bn22 bn23 vss rhigh w=1.41u l=24.9u
xrbn23 bn23 bn24 vss rhigh w=1.41u l=24.9u
xrbn24 bn24 bn25 vss rhigh w=1.41u l=24.9u
xrbn25 bn25 bn26 vss rhigh w=1.41u l=24.9u
xrbn26 bn26 bn27 vss rhigh w=1.41u l=24.9u
xrbn27 bn27 bn28 vss rhigh w=1.41u l=24.9u
xrbn28 bn28 bn29 vss rhigh w=1.41u l=24.9u
xrbn29 bn29 in_n vss rhigh w=1.41u l=24.9u
* n side: R_g (in_n to vss)
xrgn00 in_n gn1 vss rhigh w=1.41u l=24.9u
xrgn01 gn1 gn2 vss rhigh w=1.41u l=24.9u
xrgn02 gn2 gn3 vss rhigh w=1.41u l=24.9u
xrgn03 gn3 gn4 vss rhigh w=1.41u l=24.9u
xrgn04 gn4 vss vss rhigh w=1.41u l=24.9u
* ---- estimated wire loads
xcw_h_p h_p vss cparasitic c=10f
xcw_h_n h_n vss cparasitic c=10f
xcw_q_p q_p vss cparasitic c=10f
xcw_q_n q_n vss cparasitic c=10f
xcw_in_p in_p vss cparasitic c=5f
xcw_in_n in_n vss cparasitic c=5f
xcw_g_eza g_eza vss cparasitic c=2f
xcw_g_ezb g_ezb vss cparasitic c=2f
xcw_g_epa g_epa vss cparasitic c=2f
xcw_g_epb g_epb vss cparasitic c=2f
xcw_g_et0a g_et0a vss cparasitic c=2f
xcw_g_et0b g_et0b vss cparasitic c=2f
xcw_g_et1a g_et1a vss cparasitic c=2f
xcw_g_et1b g_et1b vss cparasitic c=2f
xcw_g_et2a g_et2a vss cparasitic c=2f
xcw_g_et2b g_et2b vss cparasitic c=2f
xcw_g_et3a g_et3a vss cparasitic c=2f
xcw_g_et3b g_et3b vss cparasitic c=2f
.ends tx_sense
