* tx_sel8: 8:1 transmission-gate selector, sg13_lv CMOS, vdd = 1.2 V
*
* Ports
*   d0..d7  in   CMOS 0..vdd  320 Mb/s plane streams; all change 1.25 UI before s0 rises
*                            (d7 inside slot 7: it reaches gate 7 through a low-pass)
*   s0..s7  in   CMOS 0..vdd  320 MHz phases, s_k high for one 2.56 Gb/s bit (390.625 ps),
*                            non-overlapping, opened in turn; s_k high opens gate k
*   y       out  CMOS 0..vdd  2.56 Gb/s stream, same polarity as d_k, buffered (one tx_c2c)
*   vdd     supply 1.2 V (1.14 .. 1.26)
*   vss     supply 0 V
*
* Topology
*   s_k --+------------------------- gate of mn_k
*         +--[inv xip_k/xin_k]-- sb_k gate of mp_k
*   d_k ---[ mn_k || mp_k ]---+      (eight gates, k = 0..7, drains on cn; gate 7 takes h7)
*                             cn --[inv1]-- yb --[inv2]-- y
*   d7 --[rd]-- h7 --[cd]-- vss      slot 7 input low-pass (gate 7 passes h7)
*
* Why the low-pass on d7: the plane streams change 1.25 UI before s0 rises, i.e. 2.75 UI into
* slot 7, while gate 7 is still open. Without it the new d7 ran through the open gate
* (d -> y is faster than s -> y) and reached the converter output 143 .. 150 ps after it
* changed at ff, 194 ps at tt: before the tap muxes' P ranks close on slot 7 (200 ps + 2.5 UI
* after s7 in the lane's placement, 2.75 UI + 54 ps after d7 moved), so they took the next
* cycle's bit (bench blk_sel8 on the first-cut selector: 4 window errors at ff, margin
* -330 mV; 2 at tt, -13 mV). The other slots' inputs are steady while their gates are open.
* rd and cd (tau about 0.58 ns) let h7 move only about 15 % of the swing in the 92 ps before
* gate 7 shuts, below inv1's switching point, and settle (98 %) in the 2.6 ns before s7 rises
* again. At slot 7's opening cd (0.48 pF) shares its charge with cn (45 fF) and takes cn
* most of the way at once, so slot 7 opens no slower than the others.
* Measured d7 50 % -> h7 50 %: 366 .. 405 ps ff, 442 .. 484 ps tt, 521 .. 561 ps ss_cold
* (bench blk_sel8). Two other fixes were tried: a hold latch on d7 (transparent while s7 is
* low) and a four-inverter delay. Both cleared the sel8 bench, and the lane at ff ran clean
* with the latch, but the lane at tt found no operating point from its seed (a converter
* cascode went to NaN): with either in front of gate 7 ngspice found no whole-slice operating
* point at tt within minutes, while with the gate fed straight from d7 (the delay left
* hanging), or with rd and cd, it did in under half a minute. A passive path keeps gate 7's
* input tied to d7 at DC, as the first cut had it.
*
* Sizes (paper arithmetic; bench blk_sel8, tt unless stated)
*   sg13_lv is slow here, and a gate
*     passing a rising edge through its NMOS is a source follower (VGS = vdd - v(cn), body
*     effect), so the rising edge leans on the PMOS (~4.7 kohm um against the NMOS's
*     ~2.5 kohm um). The common node is self-loaded: each gate adds ~0.75 fF per um of width
*     (drain junction ~1 fF/um^2 x 0.19 um, sidewall, overlap ~0.4 fF/um), so tau cannot fall
*     below ~30 ps however wide the gates; widening past the sizes below bought < 10 ps.
*   mn_k W=4u, mp_k W=2u, L=0.13u, ng=2 with cn on the shared middle diffusion
*     (ad = W x 0.19 um): 0.6 kohm + 200 ohm source for falling edges; cn ~45 fF
*     (8 x 6 um x 0.75 fF/um + 5 fF wire + inv1); s_k -> cn 50 % at most 60.4 ps.
*   xip_k/xin_k Wp=1u, Wn=0.5u: drives mp_k's gate (~2.5 fF) in ~25 ps.
*   inv1 Wn=2u Wp=1.5u: switching point below vdd/2 (~0.5 V), so that the slow rising
*     edge of cn is caught early and the strong falling one a little later; ~2.5 fF on cn.
*   inv2 Wn=3u Wp=6u: drives tx_c2c's input (~20 fF: its inverter and 8 um pair gate) plus
*     3 fF of wire.
*   rd rppd w=1u l=4.4u: 260 x 4.4 + 64 = 1.21 kohm; cd cap_cmim 18 x 18 um, about 0.48 pF:
*     tau 0.58 ns, corner spread only that of rppd and the MIM (d7 -> h7 above).
*   Delay s_k 50 % -> y 50 % (bench blk_sel8, 21 edges, least .. worst): 143.3 .. 156.6 ps
*     tt, 108.2 .. 116.0 ps ff, 191.9 .. 234.1 ps ss_cold; s_k -> converter output 189.4 ..
*     203.6 ps tt, 142.9 .. 152.2 ps ff, 255.6 .. 291.3 ps ss_cold. The least came with the
*     low-pass (151.6 ps at tt without it): likely a slot 7 edge opened from cd's charge, not
*     checked edge by edge; the muxes retime the stream, so it moves margins only. This misses the 80 ps target: see the block's notes. The lane
*     places the streams 230 ps after s_k (benches/lane.py SEL8_C2C_DELAY_S: between ss_cold's
*     slowest edge and ff's earliest; at tt's own 200 ps slot 7 missed the main P rank at
*     ss_cold behind the package); the P ranks then sample at 230 ps + 1.5 UI and + 2.5 UI
*     after s_k, and the output holds the right value over both closing edges (+-10 ps) at
*     every corner (bench blk_sel8: sel8_window_errors 0).
*   Wire loads (cparasitic): cn 5 fF (trunk ~25 um past eight gates at ~2.5 um pitch,
*     ~0.2 fF/um), sb_k 1 fF (~5 um local), yb 1 fF (~5 um), y 3 fF (~15 um to tx_c2c);
*     h7 2 fF (~10 um to gate 7).
*   as/ad, ps/pd: single finger W x 0.34 um, 2 (W + 0.34 um); two fingers as the kit's own
*     formulas: ad = W x 0.19 um, pd = W + 0.76 um, as = W x 0.34 um, ps = 2 W + 1.36 um.

.subckt tx_sel8 d0 d1 d2 d3 d4 d5 d6 d7 s0 s1 s2 s3 s4 s5 s6 s7 y vdd vss
* phase inverters: sb_k = not s_k
xip0 sb0 s0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xin0 sb0 s0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xip1 sb1 s1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xin1 sb1 s1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xip2 sb2 s2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xin2 sb2 s2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xip3 sb3 s3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xin3 sb3 s3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xip4 sb4 s4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xin4 sb4 s4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xip5 sb5 s5 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xin5 sb5 s5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xip6 sb6 s6 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xin6 sb6 s6 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xip7 sb7 s7 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xin7 sb7 s7 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* slot 7 input low-pass: d7 -> rd -> h7, cd from h7 to vss (tau 0.58 ns)
xrd d7 h7 vss rppd w=1u l=4.4u b=0
xcd h7 vss cap_cmim w=18u l=18u
* transmission gates d_k -> cn (gate 7 takes the held h7)
xmn0 cn s0 d0 vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xmp0 cn sb0 d0 vdd sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xmn1 cn s1 d1 vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xmp1 cn sb1 d1 vdd sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xmn2 cn s2 d2 vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xmp2 cn sb2 d2 vdd sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xmn3 cn s3 d3 vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xmp3 cn sb3 d3 vdd sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xmn4 cn s4 d4 vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xmp4 cn sb4 d4 vdd sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xmn5 cn s5 d5 vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xmp5 cn sb5 d5 vdd sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xmn6 cn s6 d6 vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xmp6 cn sb6 d6 vdd sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xmn7 cn s7 h7 vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xmp7 cn sb7 h7 vdd sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
* output buffer: two inverters
xpb1 yb cn vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xnb1 yb cn vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpb2 y yb vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xnb2 y yb vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
* estimated wire loads
xcwcn cn vss cparasitic c=5f
xcwyb yb vss cparasitic c=1f
xcwy y vss cparasitic c=3f
xcws0 sb0 vss cparasitic c=1f
xcws1 sb1 vss cparasitic c=1f
xcws2 sb2 vss cparasitic c=1f
xcws3 sb3 vss cparasitic c=1f
xcws4 sb4 vss cparasitic c=1f
xcws5 sb5 vss cparasitic c=1f
xcws6 sb6 vss cparasitic c=1f
xcws7 sb7 vss cparasitic c=1f
xcwh7 h7 vss cparasitic c=2f
.ends tx_sel8
