* tx_mux4 (assembly): retiming latches + tx_sel4, 4 x 2.56 Gb/s -> 10.24 GBd
* Instantiates leaves only (tx_latch, tx_sel4) and their wire loads; decks .include it.
*
* port         dir  domain  range
* d0_p .. d3_n in   D       vcc-0.3 .. vcc      four 2.56 Gb/s streams, changing at 2.5 UI mod 4
* ci_p ci_n    in   C       vcc-0.9 .. vcc-0.6  quarter-rate I clock (ci_p high in [0,2) mod 4)
* cq_p cq_n    in   C       vcc-0.9 .. vcc-0.6  quarter-rate Q clock (cq_p high in [1,3) mod 4)
* y_p y_n      out  D       vcc-0.3 .. vcc      10.24 GBd: slot j sent in UI [4n+4+j, 4n+5+j)
* ib           in   bias    450 uA in all: 8 latches + 1 selector, 50 uA each
* vcc          supply       2.375 .. 2.625 V
* vss          ground       0 V
*
* Retiming (the architecture's timing contract, times in UI from ci_p rising):
*
*   d0 -> P0 (ck ci_n) ------------------------------------> sel4 slot 0, selected [4,5)
*   d1 -> P1 (ck ci_n) -> R1 (ck cq_n) ---------------------> sel4 slot 1, selected [5,6)
*   d2 -> P2 (ck ci_n) -> R2 (ck ci_p) ---------------------> sel4 slot 2, selected [6,7)
*   d3 -> P3 (ck ci_n) -> R3a (ck ci_p) -> R3 (ck cq_p) ----> sel4 slot 3, selected [7,8)
*
*   "ck X": the latch's ck_p port is tied to X (transparent while X is high), ck_n to its
*   complement. P closes at 0 mod 4 and is open in [2,4); its outputs change at 2.5 UI plus a
*   latch delay. R1 is open in [3,5), R2 and R3a in [4,6), R3 in [5,7): the slots change at
*   about 2.5, 3, 4 and 5 UI and hold to 6.5, 7, 8 and 9 UI, so each has at least 1.2 UI of
*   setup and 1 UI of hold before and after its selection window.
* A tap mux is the same assembly with ci <- cq and cq <- ci inverted: everything one UI later.
*
* Currents: 8 x 0.625 mA (tx_latch) + 5.29 mA (tx_sel4, bench blk_sel4, tt) = 10.3 mA from
* vcc on paper, 10.41 mA in bench blk_mux4 (tt); 450 uA into ib. The figures of this header are
* of the leaves' earlier sg13_lv tails. With their sg13_hv tails (tx_latch: sleep stress)
* bench blk_mux4 (working tree of c5dc951) gave, tt / ss_cold: 10.78 / 10.31 mA, 0 errors,
* least on-side VCE 0.427 / 0.416 V (0.428 / 0.424 before), largest VBE 0.900 / 0.951 V (0.901
* / 0.952), least latch tail 0.924 / 0.698 V (0.916 / 0.701), edge spread 1.71 / 1.92 ps (1.71
* / 1.94); the ss_cold run's tx_ckbuf was that of c5dc951, its tt run the same.
*
* Output timing, and what is left of its jitter (bench blk_mux4: zero crossings of every real
* transition against the UI grid, by the clock that makes them):
* - Every output edge is made by a select clock in tx_sel4: 0 and 2 mod 4 by ci (through its
*   stage C and stage Y's select pair), 1 and 3 by cq (stage A or B, then stage Y's upper
*   pairs); in the tap mux the roles swap. With stage C the two kinds land together: main
*   ci 12.03 ps, cq 12.09 ps after the grid; tap 12.03 and 12.07 ps; all crossings within
*   1.7 ps (main) and 1.5 ps (tap), tt; ff: 7.48 / 7.60 ps, within 1.5 ps; ss_cold: 14.65 /
*   14.77 ps, within 1.9 ps. Before stage C the two kinds were 5.8 ps apart (tx_sel4's ci and
*   cq delays, bench blk_sel4, tt). 0 errors in 152 bits, main and tap, at tt, ff, ss_cold;
*   eye above 300 mV 80 ps tt, 85 ps ff, 77.5 ps ss_cold.
* - The latches do not time the output: each slot settles at least 1 UI before its
*   selection, so their clock-to-q (10.8 ps) and setup set margins only.
* - Left: the held-output dips at tx_sel4's select crossings (a held 1 -> 1 output falls to
*   190 mV of 300 mV at a ci edge, 276 mV at a cq edge, bench blk_sel4, tt) and the
*   overshoot after them; they narrow the eye at its edges (eye above 300 mV 80 ps wide of
*   97.7, bench blk_mux4, tt). They come from the charge of stage Y's tail and emitter nodes
*   at the crossing (see tx_sel4); the crossing spread of 1.7 ps is what the pattern leaves.
*
* Wire loads (estimates before layout, about 0.1 fF/um in Metal2-3 over substrate):
*   P, R nets: latch to latch or latch to selector, about 60 um: 6 fF per side
*   ci, cq inside the assembly: a spine past eight latches and the selector, about 100 um:
*   10 fF per side (the spine between assemblies is the user's)
*   y: to the assembly's edge, about 30 um: 3 fF per side
.subckt tx_mux4 d0_p d0_n d1_p d1_n d2_p d2_n d3_p d3_n ci_p ci_n cq_p cq_n y_p y_n ib vcc vss
* first rank P, transparent while ci_n is high
xp0 d0_p d0_n ci_n ci_p p0_p p0_n ib vcc vss tx_latch
xp1 d1_p d1_n ci_n ci_p p1_p p1_n ib vcc vss tx_latch
xp2 d2_p d2_n ci_n ci_p p2_p p2_n ib vcc vss tx_latch
xp3 d3_p d3_n ci_n ci_p p3_p p3_n ib vcc vss tx_latch
* slot 1: P1 -> latch on cq_n
xr1 p1_p p1_n cq_n cq_p r1_p r1_n ib vcc vss tx_latch
* slot 2: P2 -> latch on ci_p
xr2 p2_p p2_n ci_p ci_n r2_p r2_n ib vcc vss tx_latch
* slot 3: P3 -> latch on ci_p -> latch on cq_p
xr3a p3_p p3_n ci_p ci_n r3a_p r3a_n ib vcc vss tx_latch
xr3 r3a_p r3a_n cq_p cq_n r3_p r3_n ib vcc vss tx_latch
* 4:1 selector
xsel p0_p p0_n r1_p r1_n r2_p r2_n r3_p r3_n ci_p ci_n cq_p cq_n y_p y_n ib vcc vss tx_sel4
* wire loads
xcwp0p p0_p vss cparasitic c=6f
xcwp0n p0_n vss cparasitic c=6f
xcwp1p p1_p vss cparasitic c=6f
xcwp1n p1_n vss cparasitic c=6f
xcwp2p p2_p vss cparasitic c=6f
xcwp2n p2_n vss cparasitic c=6f
xcwp3p p3_p vss cparasitic c=6f
xcwp3n p3_n vss cparasitic c=6f
xcwr1p r1_p vss cparasitic c=6f
xcwr1n r1_n vss cparasitic c=6f
xcwr2p r2_p vss cparasitic c=6f
xcwr2n r2_n vss cparasitic c=6f
xcwr3ap r3a_p vss cparasitic c=6f
xcwr3an r3a_n vss cparasitic c=6f
xcwr3p r3_p vss cparasitic c=6f
xcwr3n r3_n vss cparasitic c=6f
xcwcip ci_p vss cparasitic c=10f
xcwcin ci_n vss cparasitic c=10f
xcwcqp cq_p vss cparasitic c=10f
xcwcqn cq_n vss cparasitic c=10f
xcwyp y_p vss cparasitic c=3f
xcwyn y_n vss cparasitic c=3f
.ends tx_mux4
