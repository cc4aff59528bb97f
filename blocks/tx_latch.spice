* tx_latch: retiming D latch, HBT CML (npn13G2), transparent while ck_p is high
*
* port  dir   domain  range
* d_p   in    D       vcc-0.3 .. vcc      data, true side
* d_n   in    D       vcc-0.3 .. vcc      data, complement
* ck_p  in    C       vcc-0.9 .. vcc-0.6  clock: high = transparent
* ck_n  in    C       vcc-0.9 .. vcc-0.6  clock complement
* q_p   out   D       vcc-0.3 .. vcc      follows d_p while ck_p is high, holds while low
* q_n   out   D       vcc-0.3 .. vcc      complement
* ib    in    bias    50 uA into the diode, node at 0.628 V (bench blk_latch, tt)
* vcc   supply        2.375 .. 2.625 V
* vss   ground        0 V (also the substrate of every device)
*
* Topology (two-level stack, no emitter followers):
*
*   vcc --rl1-- q_n        vcc --rl2-- q_p
*          |   |                 |   |
*        qd1  qh1               qd2  qh2       qd1/qd2: data pair,  bases d_p / d_n
*   (b=d_p) (b=q_p)         (b=d_n) (b=q_n)    qh1/qh2: hold (cross-coupled) pair
*          ed   eh --- (qd1,qd2 share ed; qh1,qh2 share eh)
*          |     |
*   ck_p--qc1   qc2--ck_n                      clock pair, bases at C-level
*           \   /
*            tl --- mt (sg13_lv_nmos tail, 12 x the ib diode md) --- vss
*
* Paper arithmetic (vcc = 2.5 V / 27 C typical; vcc = 2.375 V / -20 C for headroom):
* - Tail: md is 1 unit (sg13_lv_nmos W/L = 2u/1u, 0.63 V at 50 uA, tt), mt is 12 units:
*   12 x 50 uA = 0.60 mA, 0.625 mA at the tail's VDS of about 0.9 V (bench blk_latch, tt).
*   L = 1 um for output resistance. W = 2 um units rather than 4 um: the tail node follows the
*   higher clock base and dips about 0.13 V at each clock crossing, and the charge of its
*   capacitance (mostly mt's drain) is a gap in the load current; halving mt's drain area
*   raised the least held output at the closing edge to 192 mV of 302 mV (63 %, bench
*   blk_latch, tt).
* - Loads rl1, rl2: rppd w = 1 um, l = 1.6 um: 260 ohm/sq x 1.6 + 64 ohm of heads = 480 ohm;
*   swing 0.625 mA x 480 ohm = 0.30 V single-ended (D-level), 0.6 Vppd, about 11 kT/q.
* - Every HBT Nx = 1: 0.625 mA is 0.21 of the 3 mA limit; a larger Nx only adds capacitance.
* - Headroom: upper pairs' on-side VCE = VBE - swing = 0.87 - 0.30 = 0.57 V (tt), 0.62 V at
*   -20 C (VBE 0.92 V); clock pair VCE = 0.6 V + VBE(clock) - VBE(upper) = 0.6 V; tail node
*   vcc - 0.6 - VBE = 1.03 V (tt), 2.375 - 0.6 - 0.92 = 0.86 V (ss, -20 C), 0.70 V at the
*   crossing dip (least latch tail 0.701 V, bench blk_mux4, ss_cold): mt keeps VDS well above
*   its VDSsat of about 0.15 V.
*   At 100 C (ss) VBE is 0.82 V and the swing 0.32 V: on-side VCE 0.50 V static; the least
*   VCE of a conducting probed HBT of bench blk_mux4 (latches, sel4, I buffer), counting
*   transients: 0.428 V tt, 0.439 V ff, 0.424 V ss_cold, 0.412 V ss; largest VBE 0.901 V tt,
*   0.923 V ff, 0.952 V ss_cold, 0.861 V ss.
* - Output time constant: 480 ohm x about 20 fF per side (own hold pair and data-pair
*   collectors 6 fF, the next latch or a sel4 input 5 fF, rl 1 fF, wire 2 + 6 fF) = 10 ps;
*   clock-to-q 10.8 ps (rise 10.84, fall 10.82), least setup that captures 8 ps of the list
*   tried (bench blk_latch, tt); 8.7 ps and 8 ps at ff, 12.0 ps and 10 ps at ss_cold; swing
*   302 mV tt, 286 mV ff, 320 mV ss_cold; least held output at the close 192, 180, 205 mV.
* - In tx_mux4 every retimed slot settles at least 1 UI before tx_sel4 selects it, so the
*   latches' clock-to-q sets setup margins only, not the output's edge timing; a latch's held
*   output dips at its own closing edge, which is where its slot's selection begins, but the
*   dip (63 % of the swing left) still switches tx_sel4's stage A or B fully (bench blk_mux4:
*   the output crossings spread over 1.7 ps, see tx_mux4).
.subckt tx_latch d_p d_n ck_p ck_n q_p q_n ib vcc vss
* loads
xrl1 vcc q_n vss rppd w=1u l=1.6u b=0
xrl2 vcc q_p vss rppd w=1u l=1.6u b=0
* data pair
xqd1 q_n d_p ed vss npn13G2 Nx=1
xqd2 q_p d_n ed vss npn13G2 Nx=1
* hold pair
xqh1 q_n q_p eh vss npn13G2 Nx=1
xqh2 q_p q_n eh vss npn13G2 Nx=1
* clock pair
xqc1 ed ck_p tl vss npn13G2 Nx=1
xqc2 eh ck_n tl vss npn13G2 Nx=1
* tail mirror
xmd ib ib vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u m=1
xmt tl ib vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u m=12
* wire loads (estimates): q nets run rl -> two collectors -> cross-coupled bases, about
* 20 um each in metal 1-2 at 0.1 fF/um: 2 fF; the short emitter and tail nets 1 fF each.
xcwqp q_p vss cparasitic c=2f
xcwqn q_n vss cparasitic c=2f
xcwed ed vss cparasitic c=1f
xcweh eh vss cparasitic c=1f
xcwtl tl vss cparasitic c=1f
.ends tx_latch
