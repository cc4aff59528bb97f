* tx_sel8: 8:1 transmission-gate selector, sg13_lv CMOS, vdd = 1.2 V
*
* Ports
*   d0..d7  in   CMOS 0..vdd  320 Mb/s plane streams; all change 1.25 UI before s0 rises
*                            (d7 inside slot 7: it reaches gate 7 through a delay)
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
*   d7 --[inv]-- hd1 --[inv]-- hd2 --[inv]-- hd3 --[inv]-- h7     slot 7 input delay
*
* Why the delay on d7: the plane streams change 1.25 UI before s0 rises, i.e. 2.75 UI into
* slot 7, while gate 7 is still open. Without the delay the new d7 ran through the open gate
* (d -> y is faster than s -> y) and reached the converter output 143 .. 150 ps after it
* changed at ff, 194 ps at tt: before the tap muxes' P ranks close on slot 7 (200 ps + 2.5 UI
* after s7 in the lane's placement, 2.75 UI + 54 ps after d7 moved), so they took the next
* cycle's bit (bench blk_sel8 on the first-cut selector: 4 window errors at ff, margin
* -330 mV; 2 at tt, -13 mV). The other slots' inputs are steady while their gates are open.
* The delay holds d7's change back until gate 7 has shut (s7 falls 122 ps after d7 moves,
* and sb7 follows within about 25 ps); it must also settle before s7 rises again, 26.75 UI
* (2.6 ns) after d7 moved. Measured d7 -> h7: 229 .. 356 ps ff, 314 .. 475 ps tt,
* 377 .. 568 ps ss_cold (bench blk_sel8): at least 107 ps after gate 7 shuts, and 2 ns short
* of the upper bound. A hold latch on d7 (transparent while s7 is low) did the same in the
* sel8 bench, and the lane at ff ran clean with it, but the lane at tt (with the latch and
* the balanced tx_sel4) found no operating point from its seed (a converter cascode went to
* NaN); the latch is bistable while s7 is high, as it is at t = 0, and its state is the one
* the seed does not set, so the combinational delay replaced it.
* When h7 moves, gate 7 is off; its overlap capacitance (about 2 fF against cn's 45 fF)
* kicks cn by about 50 mV while another gate drives it: it moved the earliest slot edge by
* 3 ps at ff (sel8_delay_min_ps 113.3 -> 110.5), and at ss_cold it may fall on slot 1's edge.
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
*   Slot 7 delay: hd1 inverter Wp=1u Wn=0.5u at L=1u (the slow stage, about 12 fF of the next
*     gate and wire), hd2 1u/0.5u and hd3 2u/1u at L=0.13u; output inverter h7 Wp=12u Wn=6u
*     (two fingers), about the 200 ohm of the bench's stream driver, so that slot 7's s -> y
*     delay equals the others' (156.6 ps rise at tt, as slots 0..6; a 6u/3u output made slot
*     7 rise 8 ps later, 165 ps). With hd1 and hd2 both at L=1u the delay was 641 .. 771 ps at
*     ff, too long for ss_cold's margin; with one, the figures above.
*   Delay s_k 50 % -> y 50 % (bench blk_sel8, worst of 21 edges): 156.6 ps tt, 116.8 ps ff,
*     231.7 ps ss_cold; s_k -> converter output 197.6 .. 203.6 ps tt, 150.7 .. 155.5 ps ff,
*     264.9 .. 288.7 ps ss_cold. This misses the 80 ps target: see the block's notes. The
*     lane places the streams at the tt figure (200 ps); the P ranks then sample at 200 ps +
*     1.5 UI and + 2.5 UI after s_k, and the output holds the right value over both closing
*     edges (+-10 ps) at every corner run (sel8_window_errors 0, least margin 290 mV ff).
*   Wire loads (cparasitic): cn 5 fF (trunk ~25 um past eight gates at ~2.5 um pitch,
*     ~0.2 fF/um), sb_k 1 fF (~5 um local), yb 1 fF (~5 um), y 3 fF (~15 um to tx_c2c);
*     slot 7 delay: hd1..hd3 1 fF (~5 um local), h7 2 fF (~10 um to gate 7).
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
* slot 7 input delay: d7 -> four inverters -> h7, so that d7's change reaches gate 7 after it shuts
xpd1 hd1 d7 vdd vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnd1 hd1 d7 vss vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpd2 hd2 hd1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnd2 hd2 hd1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpd3 hd3 hd2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnd3 hd3 hd2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpl2 h7 hd3 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
xnl2 h7 hd3 vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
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
xcwhd1 hd1 vss cparasitic c=1f
xcwhd2 hd2 vss cparasitic c=1f
xcwhd3 hd3 vss cparasitic c=1f
xcwh7 h7 vss cparasitic c=2f
.ends tx_sel8
