* tx_slice: the whole transistor transmitter slice (assembly), the IP top that lane decks
* instantiate. It instantiates leaf blocks and estimated wire loads only.
*
* Ports
*   pad_p pad_n      out  bondpads, CML current-mode PAM4 into the channel (vcc .. vcc-0.9 V)
*   m0..m31          in   MSB plane streams, CMOS 0/vdd, 320 Mb/s (stream i = 8j+k: selector j input k),
*                         changing 1.25 UI before s0 rises (every figure with 50 ps edges from a
*                         200 ohm source)
*   l0..l31          in   LSB plane streams, as m
*   s0..s7           in   selector phases, CMOS 0/vdd, 320 MHz, s_k high in slot k (4 UI), a 30 ps gap
*                         between neighbours at 50 %. Every figure is taken with each phase from a
*                         100 ohm source with 30 ps edges, its rising 50 % point 29 ps after that of
*                         cki_p's 50 ohm source (mod 4 UI). Each phase drives eight selectors' gates:
*                         driven instead by one sg13g2_buf_2 a phase, the lane was seen failing at
*                         ss_cold.
*   cki_p cki_n      in   quarter-rate clock I (0/180 deg), 2.56 GHz, C-levels (vcc-0.6 / vcc-0.9 V)
*   ckq_p ckq_n      in   quarter-rate clock Q (90/270 deg), as I, one UI later
*   iref             in   bias reference current, 100 uA sunk; a vdd-domain pin (0 .. vdd)
*   z0..z4           in   termination trim code, CMOS
*   mc0..mc5         in   MSB level-trim DAC code, CMOS (32 nominal: 12 mA; 0 .. 63: 8.4 .. 15.5 mA)
*   lc0..lc5         in   LSB level-trim DAC code, CMOS (32 nominal: 6 mA; 0 .. 63: 4.2 .. 7.7 mA)
*   tc0..tc3         in   tap DAC code, CMOS
*   sel0..sel2       in   tx_sense select, CMOS (sel0 the LSB): 0 idle (in data), 1 replica / ext,
*                         2 + L level L's differential read: pad_p - pad_n against (t_L - t_(3-L)) / 3
*   swap             in   tx_sense swap of the comparator's inputs, CMOS (0 in data)
*   cmp_clk          in   tx_cmp clock, CMOS, 80 MHz while comparing, low otherwise (low in data)
*   cmp_out          out  tx_cmp out_p, CMOS: 1 when in_p is above in_n (tx_sense's a above b, swap 0,
*                         plus offset), held
*                         from one comparison to the next; to the logic (a flip-flop input)
*   cmp_dec          out  tx_cmp dec, CMOS: high once the comparator has decided in a cmp_clk high
*                         phase, low while cmp_clk is low; to the logic (tl_top cmp_dec)
*   ext              inout analog, vcc - 0.4 V: the precision resistor's pin (2.000 kohm, 0.1 %,
*                         from ext to vcc, outside the IP); tx_zrep sinks its replica current from it
*   sleep            in   CMOS, high turns bias and tails off
*   vcc vdd vss      supply 2.5 V, 1.2 V, 0 V
*
* Topology (trimlevel: architecture and block contracts)
*   m[8j+k] --> tx_sel8 j (s0..s7) --> tx_c2c --> dm_j --+--> tx_mux4 msb      (ci, cq)       --> m
*                                                        +--> tx_mux4 msb-tap  (cq, ci rotated) --> tm
*   l[8j+k] --> tx_sel8 j+4         --> tx_c2c --> dl_j --+--> tx_mux4 lsb                       --> l
*                                                        +--> tx_mux4 lsb-tap                   --> tl
*   cki --> tx_ckbuf --> ci ;  ckq --> tx_ckbuf --> cq
*   m, l, tm, tl --> tx_drv (tails from tx_idac x3 and ib_drv) --> drv_p, drv_n --> tx_coil (a series
*                    coil a pad) --> cpad_p, cpad_n --> tx_esd x2 --> pad_p, pad_n
*   iref --> tx_esd (up diode to vdd) --> iref_i ;  ext --> tx_esd (up diode to vcc) --> ext_i
*                        (each analog pin has its pad's ESD too, its up diode to the pin's own
*                        supply. iref is a vdd-domain pin on the thin-oxide gates of tx_bias's
*                        mirror: to vdd the pin clamps at vdd + 0.7 V, not vcc + 0.7 V; with
*                        the diode to vcc the lane's core seed operating point at ss found no
*                        solution. The ESD lines below give the figures)
*   iref_i --> tx_bias --> every ib, the three DAC references, tx_drv's untrimmed ibd (ib_drv) and
*                        tx_zrep's ib (ib_zr, from vcc)
*   calibration (static in data: sel 0, swap 0, cmp_clk low; the codes held):
*     z --> tx_zrep --> rep, ext_i (ext: the pin of the bench precision resistor)
*     vcc, vss --> tx_ladder --> t0..t3
*     drv_p, drv_n (tx_drv's pad_p, pad_n, the coils' stage side), rep, ext_i, t0..t3 --> tx_sense
*       (sel, swap)
*       --> cin_p, cin_n --> tx_cmp (cmp_clk) --> cmp_out (out_p), cmp_dec (dec); out_n stays
*       inside (cmp_out_n)
*   The calibration benches assemble the same four blocks around tx_drv (benches/ostage.py,
*   cal_devices and sense_device), net by net as here: tx_zrep rep ext z0..z4 ib; tx_sense pad_p
*   pad_n (tx_drv's pad_p, pad_n) rep ext t0..t3 sel0..sel2 swap in_p in_n; tx_cmp in_p in_n clk out_p out_n dec;
*   tx_ladder top = vcc, bot = vss, t0..t3. Only ib differs: the benches without tx_bias feed it
*   from a bench source (50 uA), the slice from tx_bias's ib_zr. tests/test_slice_cal.py holds
*   the two wirings against each other.
* The tap muxes take the same four streams as the main ones, with their quarter-rate clocks
* rotated by one phase (their ci is cq, their cq is ci inverted): each of their latches and
* selections happens one UI later, so in UI n they send symbol n - 1.
*
* Wire loads (estimates before layout, at about 0.1 fF/um for a minimum Metal2-3 wire over
* substrate, with the fan-out's branches):
*   c2c outputs dm_j, dl_j: two tx_mux4 inputs 60 um apart plus the route from the
*     converter, about 150 um: 15 fF per side
*   quarter-rate clocks ci, cq: a spine along four muxes, about 400 um: 40 fF per side
*   mux outputs m, l, tm, tl to the output stage: about 100 um: 10 fF per side
*   the output stage's two straps around the coil block (below): 9 fF on drv_p, drv_n (the
*     stage to the coil), 11 fF on cpad_p, cpad_n (the coil to the pad), 1 fF from each drv to
*     its cpad where the two cross
*   bias lines: about 300 um each, 30 fF (a bias line's cap only helps its noise); ib_zr too
*   tx_sense's taps of tx_drv's pad nodes: a minimum wire each, about 50 um: 5 fF on drv_p and on
*     drv_n (the calibration
*     blocks carry their own wire loads to each other: rep, ext 10 fF in tx_zrep, the taps 5 fF
*     in tx_ladder, cin_p, cin_n 5 fF in tx_sense and in tx_cmp)
*
* The output straps (estimates on a floorplan of the drawn tx_drv and tx_coil; tx_slice is not
* drawn): layout/strap_estimate.py, `make straps`, prints each figure below (run on commit
* 35e4305's layout, and again on f6043ed's, with tx_drv redrawn: the same figures). Floorplan:
* tx_coil's block (334.5 x 169.3 um, layout/tx_coil.py) above tx_drv (670.0 x 211.6 um on
* f6043ed, layout/tx_drv.py), both centred on tx_drv's mirror line x = 0, the coil
* block's lower edge 20 um above tx_drv's upper edge (a channel for the pad-side straps); each
* bond pad (the kit's bondpad PCell, 80 um) 5 um beside the coil block, pad_p left of it, pad_n
* right, level with the channel. In tx_drv's frame (um): pad_p's bus, TopMetal1, y 124.17 ..
* 127.52; tx_drv's upper edge y 210.02; the p coil's leads (TopMetal1, 6 um wide) end at y 236.05,
* LA (drv_p) centred at x -90.17, LB (pad_p) at x -82.07; the n side is the mirror image.
* Capacitance rules: the kit's Magic technology file for SG13G2, extract section, nominal
* capacitances (variants ()): TopMetal2 (allm7) defaultoverlap over the substrate 3.233, over
* Metal1 .. Metal5 3.716 .. 6.425, over TopMetal1 12.965 aF/um2, defaultsideoverlap 31.175 ..
* 44.735 aF/um an edge; TopMetal1 (allm6) defaultareacap 5.649 aF/um2, defaultperimeter 37.383
* aF/um.
*   strap 1, drv_p: TopMetal2, 6 um wide (the coil's own width; 27 mA at most on a pad, code 63
*     with the tap), straight up from the bus at x -90.17 to LA's end, TopVia2 at both ends.
*     82.5 um over tx_drv, where the topmost metal under it is TopMetal1 on 3.6 % of the
*     footprint, Metal4 5.5 %, Metal3 11.5 %, Metal2 7.9 %, Metal1 1.4 % and none on 70.0 %
*     (tx_drv's GDS): 3.96 aF/um2 and 32.5 aF/um an edge by those shares, 7.31 fF; 20 um over
*     the bare channel, 1.64 fF; 6 um crossing strap 2 (below). To vss 8.95 fF: 9 fF a side
*     (xcw_drvp, xcw_drvn).
*   strap 2, cpad_p: TopMetal1, 6 um wide, from LB's end down to the channel's middle (16 um)
*     and along it to the pad's edge at x -172.24 (90.2 um), over the bare channel (tx_drv's
*     upper rows hold no TopMetal1 under x -98 but the vcc spine at the block's left edge):
*     108.7 aF/um, 100.2 um to vss (the 6 um of the crossing apart), 10.89 fF: 11 fF a side
*     (xcw_cpadp, xcw_cpadn), on the coil's pad side, which tx_esd's 0.2 ohm strap joins to
*     the pad. Where it leaves LB it passes under strap 1 (6 x 6 um of TopMetal2 over
*     TopMetal1 and strap 1's two edges there): 1.00 fF from drv_p to cpad_p (xcw_xp, xcw_xn),
*     beside the coil's own 9.2 fF across (tx_coil's header).
*   Resistance (paper figures, not simulated): strap 1 about 18 squares of TopMetal2 (11
*     mohm/sq, 7.5 .. 14.5: the SG13G2 process specification, section 2.13) 0.2 ohm plus two
*     TopVia2 arrays; strap 2 about 18 squares of TopMetal1 (18 mohm/sq) 0.3 ohm. Together
*     about 0.5 ohm in series with the termination as the pad sees it, 1 % of 50 ohm and a
*     quarter of the coil's 1.89 ohm; the replica does not hold them (tx_zrep's Offset), and
*     the benches that set and judge the termination (outstage, lib.devices) hold no strap
*     either. Not in this netlist: a series Rparasitic would take drv_p and cpad_p off the
*     coil's ports.
*
* On-die supply decoupling (xdec_vcc, xdec_vdd): cap_cmim, 14 cells of 70 x 70 um from vcc to vss
* and 14 from vdd to vss, 103 pF each (1.50 fF/um^2: an `.ac` of the kit's cap_cmim at tt, 7.36 pF
* a cell); area 68600 um^2 each, 137200 um^2 in all, in the MIM layer between Metal5 and
* TopMetal1 over the slice's circuits (no silicon of its own, but it takes TopMetal1 there; not
* drawn: tx_slice is a schematic assembly). Reason: behind the package model's pins (benches/
* package.spice: 2.4 nH vcc-vss loop, 2.8 nH vdd-vss) the slice's supply currents of the last CI
* run's tt lane (i(vvcc), i(vvdd): 9.3 mA and 5.1 mA peak to peak about 88 mA and 4.1 mA) give, by
* V = I / Y(f) over that record, about 165 mV and 285 mV peak to peak on vcc and vdd with 5 pF
* (an assumed stand-in for the slice's own device and wire capacitance), 11 and 24 mV with 50 pF, 5 and 18 mV with 100 pF, 3 and 7 mV with
* 200 pF (working script outside the project, the package's values, no transistor run). 100 pF
* a supply holds both near 1 % of the level spacing (about 300 mV at the pads) at half the area
* of 200 pF. The tank (2.4 nH, 103 pF: 310 MHz; 2.8 nH: 290 MHz) is damped by the pins' R and
* the cells' 55 mohm only: no damping resistor, since in series with the MIM it would raise the
* impedance above resonance, where the CML edges draw their current (not tried yet).
.subckt tx_slice pad_p pad_n
+ m0 m1 m2 m3 m4 m5 m6 m7 m8 m9 m10 m11 m12 m13 m14 m15
+ m16 m17 m18 m19 m20 m21 m22 m23 m24 m25 m26 m27 m28 m29 m30 m31
+ l0 l1 l2 l3 l4 l5 l6 l7 l8 l9 l10 l11 l12 l13 l14 l15
+ l16 l17 l18 l19 l20 l21 l22 l23 l24 l25 l26 l27 l28 l29 l30 l31
+ s0 s1 s2 s3 s4 s5 s6 s7 cki_p cki_n ckq_p ckq_n iref
+ z0 z1 z2 z3 z4 mc0 mc1 mc2 mc3 mc4 mc5 lc0 lc1 lc2 lc3 lc4 lc5 tc0 tc1 tc2 tc3
+ sel0 sel1 sel2 swap cmp_clk cmp_out cmp_dec ext
+ sleep vcc vdd vss

* --- bias
xbias iref_i sleep ib_c2c ib_ck ib_mux ib_dm ib_dl ib_dt ib_drv ib_zr vcc vdd vss tx_bias

* --- CMOS 8:1 selectors, MSB plane (selector j takes m[8j .. 8j+7])
xselm0 m0 m1 m2 m3 m4 m5 m6 m7 s0 s1 s2 s3 s4 s5 s6 s7 ym0 vdd vss tx_sel8
xselm1 m8 m9 m10 m11 m12 m13 m14 m15 s0 s1 s2 s3 s4 s5 s6 s7 ym1 vdd vss tx_sel8
xselm2 m16 m17 m18 m19 m20 m21 m22 m23 s0 s1 s2 s3 s4 s5 s6 s7 ym2 vdd vss tx_sel8
xselm3 m24 m25 m26 m27 m28 m29 m30 m31 s0 s1 s2 s3 s4 s5 s6 s7 ym3 vdd vss tx_sel8
* --- LSB plane
xsell0 l0 l1 l2 l3 l4 l5 l6 l7 s0 s1 s2 s3 s4 s5 s6 s7 yl0 vdd vss tx_sel8
xsell1 l8 l9 l10 l11 l12 l13 l14 l15 s0 s1 s2 s3 s4 s5 s6 s7 yl1 vdd vss tx_sel8
xsell2 l16 l17 l18 l19 l20 l21 l22 l23 s0 s1 s2 s3 s4 s5 s6 s7 yl2 vdd vss tx_sel8
xsell3 l24 l25 l26 l27 l28 l29 l30 l31 s0 s1 s2 s3 s4 s5 s6 s7 yl3 vdd vss tx_sel8

* --- CMOS-to-CML converters
xc2cm0 ym0 dm0_p dm0_n ib_c2c vdd vcc vss tx_c2c
xc2cm1 ym1 dm1_p dm1_n ib_c2c vdd vcc vss tx_c2c
xc2cm2 ym2 dm2_p dm2_n ib_c2c vdd vcc vss tx_c2c
xc2cm3 ym3 dm3_p dm3_n ib_c2c vdd vcc vss tx_c2c
xc2cl0 yl0 dl0_p dl0_n ib_c2c vdd vcc vss tx_c2c
xc2cl1 yl1 dl1_p dl1_n ib_c2c vdd vcc vss tx_c2c
xc2cl2 yl2 dl2_p dl2_n ib_c2c vdd vcc vss tx_c2c
xc2cl3 yl3 dl3_p dl3_n ib_c2c vdd vcc vss tx_c2c

* --- quarter-rate clock buffers
xcki cki_p cki_n ci_p ci_n ib_ck vcc vss tx_ckbuf
xckq ckq_p ckq_n cq_p cq_n ib_ck vcc vss tx_ckbuf

* --- 4:1 muxes: main (ci, cq) and tap (clocks rotated by one phase: ci <- cq, cq <- ci inverted)
xmuxm  dm0_p dm0_n dm1_p dm1_n dm2_p dm2_n dm3_p dm3_n ci_p ci_n cq_p cq_n m_p m_n ib_mux vcc vss tx_mux4
xmuxl  dl0_p dl0_n dl1_p dl1_n dl2_p dl2_n dl3_p dl3_n ci_p ci_n cq_p cq_n l_p l_n ib_mux vcc vss tx_mux4
xmuxtm dm0_p dm0_n dm1_p dm1_n dm2_p dm2_n dm3_p dm3_n cq_p cq_n ci_n ci_p tm_p tm_n ib_mux vcc vss tx_mux4
xmuxtl dl0_p dl0_n dl1_p dl1_n dl2_p dl2_n dl3_p dl3_n cq_p cq_n ci_n ci_p tl_p tl_n ib_mux vcc vss tx_mux4

* --- level-trim and tap DACs (the tap DAC uses c0..c3; c4, c5 tied low)
xdacm mc0 mc1 mc2 mc3 mc4 mc5 ib_dm ibm vdd vss tx_idac
xdacl lc0 lc1 lc2 lc3 lc4 lc5 ib_dl ibl vdd vss tx_idac
xdact tc0 tc1 tc2 tc3 vss vss ib_dt ibt vdd vss tx_idac

* --- output stage, the pads' series coils and ESD (the coils' pad sides cpad_p, cpad_n)
xdrv drv_p drv_n m_p m_n l_p l_n tm_p tm_n tl_p tl_n ibm ibl ibt ib_drv z0 z1 z2 z3 z4 sleep vcc vdd vss tx_drv
xcoil drv_p cpad_p drv_n cpad_n vss tx_coil
xesdp pad_p cpad_p vcc vss tx_esd
xesdn pad_n cpad_n vcc vss tx_esd
* --- ESD on the analog pins iref and ext (their core sides iref_i, ext_i): iref reaches tx_bias's
* mirror, ext tx_zrep's xme drain and four of tx_sense's switches directly. Each pin's up diode
* (tx_esd's port vcc, the diode's cathode) goes to the supply of the pin's own domain:
*  - ext sits at vcc - 0.4 V (the precision resistor from vcc): vcc.
*  - iref is a vdd-domain pin: the reference's source is a vdd-domain circuit (the bench's
*    100 uA from bvdd = vdd), and what the pin reaches are the thin-oxide gates of tx_bias's
*    sg13_lv NMOS mn0, mn1 and mnz (rated 1.32 V), behind tx_bias's series rppd xrir (about
*    200 ohm) and its secondary clamp, two more of the kit's 2 kV diodes (tx_bias's header, Pin
*    protection): this primary takes the discharge, the gates see what passes xrir. An up diode to
*    vcc would let the pin rise
*    to vcc + 0.7 V (about 3.2 V at ff) before it clamps; to vdd it clamps at vdd + 0.7 V, and
*    the discharge of a positive zap goes into vdd, so the chip's vdd-vss clamp takes it. The
*    solver met the same fault: with the cathode at vcc the lane's seed_core operating point
*    at ss found no solution (Newton and dynamic gmin stepping fail there with or without the
*    ESD; the true gmin stepping that then solves it raises the devices' own gmin, which the
*    diode adds across its junction, and at its first steps that ties iref to the cathode:
*    to vcc, the mirror overdriven, it failed; to vdd it solved, 16.5 s of CPU against 17.5 s
*    with the strap alone; copies of the deck written by benches.lane at ss on the working
*    tree of f071f03, docs/failures.md)
xesdr iref iref_i vdd vss tx_esd
xesdx ext ext_i vcc vss tx_esd

* --- calibration: replica, ladder, sense switches, comparator (wired as ostage.cal_devices)
xzrep rep ext_i z0 z1 z2 z3 z4 ib_zr vcc vdd vss tx_zrep
xlad vcc vss t0 t1 t2 t3 tx_ladder
xsense drv_p drv_n rep ext_i t0 t1 t2 t3 sel0 sel1 sel2 swap cin_p cin_n vcc vdd vss tx_sense
xcmp cin_p cin_n cmp_clk cmp_out cmp_out_n cmp_dec vdd vss tx_cmp

* --- estimated wire loads (see the header)
xcw_dm0p dm0_p vss cparasitic c=15f
xcw_dm0n dm0_n vss cparasitic c=15f
xcw_dm1p dm1_p vss cparasitic c=15f
xcw_dm1n dm1_n vss cparasitic c=15f
xcw_dm2p dm2_p vss cparasitic c=15f
xcw_dm2n dm2_n vss cparasitic c=15f
xcw_dm3p dm3_p vss cparasitic c=15f
xcw_dm3n dm3_n vss cparasitic c=15f
xcw_dl0p dl0_p vss cparasitic c=15f
xcw_dl0n dl0_n vss cparasitic c=15f
xcw_dl1p dl1_p vss cparasitic c=15f
xcw_dl1n dl1_n vss cparasitic c=15f
xcw_dl2p dl2_p vss cparasitic c=15f
xcw_dl2n dl2_n vss cparasitic c=15f
xcw_dl3p dl3_p vss cparasitic c=15f
xcw_dl3n dl3_n vss cparasitic c=15f
xcw_cip ci_p vss cparasitic c=40f
xcw_cin ci_n vss cparasitic c=40f
xcw_cqp cq_p vss cparasitic c=40f
xcw_cqn cq_n vss cparasitic c=40f
xcw_mp m_p vss cparasitic c=10f
xcw_mn m_n vss cparasitic c=10f
xcw_lp l_p vss cparasitic c=10f
xcw_ln l_n vss cparasitic c=10f
xcw_tmp tm_p vss cparasitic c=10f
xcw_tmn tm_n vss cparasitic c=10f
xcw_tlp tl_p vss cparasitic c=10f
xcw_tln tl_n vss cparasitic c=10f
xcw_drvp drv_p vss cparasitic c=9f
xcw_drvn drv_n vss cparasitic c=9f
xcw_cpadp cpad_p vss cparasitic c=11f
xcw_cpadn cpad_n vss cparasitic c=11f
xcw_xp drv_p cpad_p cparasitic c=1f
xcw_xn drv_n cpad_n cparasitic c=1f
xcw_ibc2c ib_c2c vss cparasitic c=30f
xcw_ibck ib_ck vss cparasitic c=30f
xcw_ibmux ib_mux vss cparasitic c=30f
xcw_ibdm ib_dm vss cparasitic c=10f
xcw_ibdl ib_dl vss cparasitic c=10f
xcw_ibdt ib_dt vss cparasitic c=10f
xcw_ibm ibm vss cparasitic c=10f
xcw_ibl ibl vss cparasitic c=10f
xcw_ibt ibt vss cparasitic c=10f
xcw_ibdrv ib_drv vss cparasitic c=30f
xcw_ibzr ib_zr vss cparasitic c=30f
xcw_sensep drv_p vss cparasitic c=5f
xcw_sensen drv_n vss cparasitic c=5f
xcw_ym0 ym0 vss cparasitic c=5f
xcw_ym1 ym1 vss cparasitic c=5f
xcw_ym2 ym2 vss cparasitic c=5f
xcw_ym3 ym3 vss cparasitic c=5f
xcw_yl0 yl0 vss cparasitic c=5f
xcw_yl1 yl1 vss cparasitic c=5f
xcw_yl2 yl2 vss cparasitic c=5f
xcw_yl3 yl3 vss cparasitic c=5f

* --- on-die supply decoupling (see the header): 103 pF a supply
xdec_vcc vcc vss cap_cmim w=70u l=70u m=14
xdec_vdd vdd vss cap_cmim w=70u l=70u m=14
.ends tx_slice
