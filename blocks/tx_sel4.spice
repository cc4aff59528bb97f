* tx_sel4: 4:1 selector, HBT CML (npn13G2), tree of two-level 2:1 muxes
*
* port         dir  domain  range
* d0_p d0_n    in   D       vcc-0.3 .. vcc      slot 0, sent in quadrant [0,1): ci & !cq
* d1_p d1_n    in   D       vcc-0.3 .. vcc      slot 1, quadrant [1,2): ci & cq
* d2_p d2_n    in   D       vcc-0.3 .. vcc      slot 2, quadrant [2,3): !ci & cq
* d3_p d3_n    in   D       vcc-0.3 .. vcc      slot 3, quadrant [3,4): !ci & !cq
* ci_p ci_n    in   C       vcc-0.9 .. vcc-0.6  quarter-rate I clock (2.56 GHz)
* cq_p cq_n    in   C       vcc-0.9 .. vcc-0.6  quarter-rate Q clock, one UI after ci
* y_p y_n      out  D       vcc-0.3 .. vcc      full-rate output (10.24 GBd) to tx_drv
* ib           in   bias    50 uA into the diode, node at about 0.63 V (tt)
* vcc          supply       2.375 .. 2.625 V
* vss          ground       0 V (also the substrate of every device)
*
* Topology (three two-level CML 2:1 muxes, no three-level stack):
*
*   stage A: a = cq ? d1 : d0      upper pairs d0, d1 (D-level), select pair cq (C-level)
*   stage B: b = cq ? d2 : d3      upper pairs d3, d2 (D-level), select pair cq (C-level)
*   stage Y: y = ci ? a : b        upper pairs a, b (D-level, straight from the rppd loads
*                                  of A and B), select pair ci (C-level)
*
*   vcc --rl-- a_n/a_p             vcc --rl-- y_n/y_p
*     [d0 pair]  [d1 pair]           [a pair]  [b pair]
*         |          |                  |         |
*   cq_n--qas0  qas1--cq_p        ci_p--qys0  qys1--ci_n
*            \  /                           \  /
*             ta -- mta (20 units)           ty -- mty (40 units)
*
* Glitch-free order: a takes d0 at cq falling (UI 3 mod 4), one UI before ci rising selects it
* (UI 0), and d1 at cq rising (UI 1), which is the slot 0 -> 1 edge; b takes d2 at cq rising
* (UI 1), one UI before ci falling selects it (UI 2), and d3 at cq falling (UI 3), the slot
* 2 -> 3 edge. The A and B outputs are D-level already (loads to vcc), so stage Y needs no
* level shift and the selector has no emitter followers.
*
* Paper arithmetic (vcc = 2.5 V / 27 C typical; vcc = 2.375 V / -20 C for headroom):
* - Bias: one diode md (1 unit, sg13_lv_nmos W/L = 2u/1u, 50 uA); mta, mtb 20 units = 1.0 mA
*   each, mty 40 units = 2.0 mA; 4.14 mA from vcc in all (sel4 bench, tt).
* - Stage A/B loads: rppd w = 1 um, l = 0.78 um: 203 + 64 = 267 ohm; 1.04 mA x 267 = 0.28 V,
*   a little under the D-level 0.3 V: still 0.56 V differential (21 kT/q) into stage Y, and
*   20 mV more VCE for stage A, whose bases are latch outputs (see headroom).
*   Load on a_p: stage-Y upper-pair bases (Nx = 2, about 8 fF), own collectors 3 fF,
*   wire 3 fF: 267 ohm x 14 fF = 4 ps, so the cq-timed output edges lag the ci-timed ones
*   by one fast stage: cq to y 13.5 ps, ci to y 7.7 ps (sel4 bench, tt).
* - Stage Y loads: rppd w = 2 um, l = 0.85 um: 110 + 32 = 142 ohm; 2.1 mA x 142 = 0.30 V.
*   Load per side: tx_drv input 30 fF + route 10 fF + own four collectors 6 fF + wire 3 fF
*   = 49 fF: 142 ohm x 49 fF = 7 ps, 20-80 % edge 1.4 RC = 10 ps (sel4 bench, tt: 10 ps).
* - HBTs: A/B stages Nx = 1 (1.04 mA, 0.35 of the limit, fT about 305 GHz); stage Y Nx = 2
*   (2.1 mA = 1.05 mA per unit, the same current density, 0.35 of the 6 mA limit).
* - Headroom: upper pairs' on-side VCE = VBE - swing = 0.6 V (tt, VBE 0.90 V), 0.65 V at
*   -20 C; select pairs VCE about 0.6 V; tails at vcc - 0.6 - VBE = 1.0 V (tt), 0.83 V (ss,
*   vcc = 2.375 V, -20 C). Stage A's bases are latch outputs, whose clock-edge bumps rise
*   above vcc by about 25 mV: its VCE has the least transient margin, 0.42 V (mux4 bench, tt).
* - Held-output dips: at each select crossing the tails' capacitance takes charge from the
*   load current as in tx_latch; a held 1 -> 1 output dips to 200 mV (ci edge) and 280 mV
*   (cq edge) of its 600 mV differential (sel4 bench, tt), inside the crossing region.
.subckt tx_sel4 d0_p d0_n d1_p d1_n d2_p d2_n d3_p d3_n ci_p ci_n cq_p cq_n y_p y_n ib vcc vss
* ---- stage A: a = cq ? d1 : d0
xrla1 vcc a_n vss rppd w=1u l=0.78u b=0
xrla2 vcc a_p vss rppd w=1u l=0.78u b=0
xqa01 a_n d0_p ea0 vss npn13G2 Nx=1
xqa02 a_p d0_n ea0 vss npn13G2 Nx=1
xqa11 a_n d1_p ea1 vss npn13G2 Nx=1
xqa12 a_p d1_n ea1 vss npn13G2 Nx=1
xqas0 ea0 cq_n ta vss npn13G2 Nx=1
xqas1 ea1 cq_p ta vss npn13G2 Nx=1
xmta ta ib vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u m=20
* ---- stage B: b = cq ? d2 : d3
xrlb1 vcc b_n vss rppd w=1u l=0.78u b=0
xrlb2 vcc b_p vss rppd w=1u l=0.78u b=0
xqb31 b_n d3_p eb3 vss npn13G2 Nx=1
xqb32 b_p d3_n eb3 vss npn13G2 Nx=1
xqb21 b_n d2_p eb2 vss npn13G2 Nx=1
xqb22 b_p d2_n eb2 vss npn13G2 Nx=1
xqbs3 eb3 cq_n tb vss npn13G2 Nx=1
xqbs2 eb2 cq_p tb vss npn13G2 Nx=1
xmtb tb ib vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u m=20
* ---- stage Y: y = ci ? a : b
xrly1 vcc y_n vss rppd w=2u l=0.85u b=0
xrly2 vcc y_p vss rppd w=2u l=0.85u b=0
xqya1 y_n a_p eya vss npn13G2 Nx=2
xqya2 y_p a_n eya vss npn13G2 Nx=2
xqyb1 y_n b_p eyb vss npn13G2 Nx=2
xqyb2 y_p b_n eyb vss npn13G2 Nx=2
xqysa eya ci_p ty vss npn13G2 Nx=2
xqysb eyb ci_n ty vss npn13G2 Nx=2
xmty ty ib vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u m=40
* ---- bias diode (one for the whole selector)
xmd ib ib vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u m=1
* ---- wire loads (estimates, metal 1-2 at 0.1 fF/um): a and b nets run about 30 um from
* their loads to stage Y: 3 fF; y nets inside the cell about 30 um: 3 fF; emitter and
* tail nets are short: 1 fF.
xcwap a_p vss cparasitic c=3f
xcwan a_n vss cparasitic c=3f
xcwbp b_p vss cparasitic c=3f
xcwbn b_n vss cparasitic c=3f
xcwyp y_p vss cparasitic c=3f
xcwyn y_n vss cparasitic c=3f
xcwea0 ea0 vss cparasitic c=1f
xcwea1 ea1 vss cparasitic c=1f
xcweb3 eb3 vss cparasitic c=1f
xcweb2 eb2 vss cparasitic c=1f
xcweya eya vss cparasitic c=1f
xcweyb eyb vss cparasitic c=1f
xcwta ta vss cparasitic c=1f
xcwtb tb vss cparasitic c=1f
xcwty ty vss cparasitic c=1f
.ends tx_sel4
