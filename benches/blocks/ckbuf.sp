* tx_ckbuf bench: the I buffer with the clock-pair load of four tx_mux4 (two main, two tap)
*
* Source: the I clock at C-levels (vcc-0.9 / vcc-0.6), 2.56 GHz, 25 ps linear edges (0-100 %),
*   through 50 ohm per side; ib 50 uA into the buffer (1 Mohm beside it).
* Load, per output side, as in the slice: 22 clock pairs and their wire:
*   two main tx_mux4 take I as ci: 6 latches (4 on ci_n, 2 on ci_p) + the sel4 stage-Y select
*     pair (Nx = 2) each;
*   two tap tx_mux4 take I inverted as cq: 2 latches (one on cq_n, one on cq_p) + the sel4
*     stage-A and stage-B select pairs (Nx = 1 each) each;
*   that is 16 tx_latch and 4 tx_sel4 here, with their data held at static D-levels and the
*   other clock (Q) static at C-levels; wire: 10 fF per side inside each tx_mux4 (its own
*   estimate) + the slice's 40 fF spine = 80 fF per side, as bench capacitors.
* Zero-volt sources in one latch's ck_p, one sel4's ci_p (a main mux) and one sel4's cq_p (a tap
* mux) give each kind of load's charge per edge, so its equivalent capacitance (charge / swing).
.param tui = 97.65625p
.param ti = 0.5n
.param vh = {vcc}
.param vl = {vcc-0.3}
.param ch = {vcc-0.6}
.param cl = {vcc-0.9}

vcc vcc 0 {vcc}
vccb vccb 0 {vcc}
ibb 0 ibb 50u
ribb ibb 0 1meg
* one shared bias node for the loads: 50 uA per leaf, 16 latches + 4 selectors
ibl 0 ibl 1m
ribl ibl 0 1meg
* operating-point start for the bias nodes: the leaves' sg13_hv_nmos diodes sit near 1 V;
* without it the operating point failed at tt (gmin and source stepping both gave up)
.nodeset v(ibl)=1.0 v(ibb)=1.0
* static data and Q clock for the loads
vdh dh 0 {vh}
vdl dl 0 {vl}
vqh qh 0 {ch}
vql ql 0 {cl}

vip ips 0 pulse({cl} {ch} {ti-12.5p} 25p 25p {2*tui-25p} {4*tui})
vin ins 0 pulse({ch} {cl} {ti-12.5p} 25p 25p {2*tui-25p} {4*tui})
rip ips a_p 50
rin ins a_n 50
xdut a_p a_n ci_p ci_n ibb vccb 0 tx_ckbuf
cwp ci_p 0 80f
cwn ci_n 0 80f

* main mux 1: P0..P3 on ci_n, R2 and R3a on ci_p; sel4 ci = I (measured: latch ml1 and sel sm1)
vml1 ci_p ckm1 0
xml1 dh dl ci_n ckm1 m1q1p m1q1n ibl vcc 0 tx_latch
xml2 dl dh ci_n ci_p m1q2p m1q2n ibl vcc 0 tx_latch
xml3 dh dl ci_n ci_p m1q3p m1q3n ibl vcc 0 tx_latch
xml4 dl dh ci_n ci_p m1q4p m1q4n ibl vcc 0 tx_latch
xml5 dh dl ci_p ci_n m1q5p m1q5n ibl vcc 0 tx_latch
xml6 dl dh ci_p ci_n m1q6p m1q6n ibl vcc 0 tx_latch
vsm1 ci_p cism1 0
xsm1 dh dl dl dh dh dl dl dh cism1 ci_n qh ql s1p s1n ibl vcc 0 tx_sel4
* main mux 2
xmm1 dh dl ci_n ci_p m2q1p m2q1n ibl vcc 0 tx_latch
xmm2 dl dh ci_n ci_p m2q2p m2q2n ibl vcc 0 tx_latch
xmm3 dh dl ci_n ci_p m2q3p m2q3n ibl vcc 0 tx_latch
xmm4 dl dh ci_n ci_p m2q4p m2q4n ibl vcc 0 tx_latch
xmm5 dh dl ci_p ci_n m2q5p m2q5n ibl vcc 0 tx_latch
xmm6 dl dh ci_p ci_n m2q6p m2q6n ibl vcc 0 tx_latch
xsm2 dh dl dl dh dh dl dl dh ci_p ci_n qh ql s2p s2n ibl vcc 0 tx_sel4
* tap mux 1: its cq_p = I_n, cq_n = I_p; latch on cq_n and on cq_p; sel4 cq = I inverted
xtl1 dh dl ci_p ci_n t1q1p t1q1n ibl vcc 0 tx_latch
xtl2 dl dh ci_n ci_p t1q2p t1q2n ibl vcc 0 tx_latch
vst1 ci_n cqst1 0
xst1 dh dl dl dh dh dl dl dh qh ql cqst1 ci_p s3p s3n ibl vcc 0 tx_sel4
* tap mux 2
xtm1 dh dl ci_p ci_n t2q1p t2q1n ibl vcc 0 tx_latch
xtm2 dl dh ci_n ci_p t2q2p t2q2n ibl vcc 0 tx_latch
xst2 dh dl dl dh dh dl dl dh qh ql ci_n ci_p s4p s4n ibl vcc 0 tx_sel4

.control
set num_threads=1
tran 1p 3n 0 2.5p                        $ largest step 2.5 ps (1/39 UI)
* levels (single-ended, settled, just before the edges at 2.27 ns and 2.46 ns)
meas tran yh find v(ci_p) at=2.24n
meas tran yl find v(ci_p) at=2.44n
let yhb = (v(vcc)[0] - yh)*1e3
let ylb = (v(vcc)[0] - yl)*1e3
echo ckbuf_high_below_vcc_mv = $&yhb
echo ckbuf_low_below_vcc_mv = $&ylb
* 20-80 % single-ended edges at the loaded output, third rising / falling edge
let c20 = yl + 0.2*(yh - yl)
let c80 = yl + 0.8*(yh - yl)
meas tran tr1 when v(ci_p)=$&c20 rise=3
meas tran tr2 when v(ci_p)=$&c80 rise=3
meas tran tf1 when v(ci_p)=$&c80 fall=3
meas tran tf2 when v(ci_p)=$&c20 fall=3
let trise = (tr2 - tr1)*1e12
let tfall = (tf2 - tf1)*1e12
echo ckbuf_rise_ps = $&trise
echo ckbuf_fall_ps = $&tfall
* delay, input crossing to output crossing (differential)
let vin_d = v(a_p) - v(a_n)
let vout_d = v(ci_p) - v(ci_n)
meas tran ti3 when vin_d=0 rise=3
meas tran to3 when vout_d=0 rise=3
let dly = (to3 - ti3)*1e12
echo ckbuf_delay_ps = $&dly
* supply current of the buffer alone
meas tran ib_avg avg i(vccb) from=1.28n to=2.8425n
let ibuf = -ib_avg*1e3
echo ckbuf_vcc_ma = $&ibuf
* equivalent capacitance of each kind of load: charge over one rising edge / swing
let sw = yh - yl
meas tran ql1 integ i(vml1) from=2.35n to=2.56n
meas tran qs1 integ i(vsm1) from=2.35n to=2.56n
meas tran qt1 integ i(vst1) from=2.16n to=2.36n
let cl1 = ql1/sw*1e15
let cs1 = qs1/sw*1e15
let ct1 = qt1/sw*1e15
echo ckbuf_load_latch_ff = $&cl1
echo ckbuf_load_sel4_ci_ff = $&cs1
echo ckbuf_load_sel4_cq_ff = $&ct1
quit
.endc
.end
