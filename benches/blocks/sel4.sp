* tx_sel4 bench: quadrant order, delays from ci and cq, edges, swing, current
*
* Sources (each through a real impedance, with a real edge):
*   ci, cq   C-level (vcc-0.9 / vcc-0.6), 2.56 GHz, 28 ps linear edges (0-100 %, about the
*            loaded tx_ckbuf's rising edge), through 60 ohm per side (tx_ckbuf's load
*            resistors); ci crosses upwards at t0 = 0.5 ns + 4k UI, cq one UI later
*   d0..d3   static D-levels d = (1, 0, 1, 1) through 476 ohm per side (a latch's output)
*   ib       50 uA (1 Mohm beside it)
* Load: 30 fF per side (the tx_drv input estimate) + 10 fF of route.
* Order: slot j passes in quadrant [j, j+1) mod 4, so y reads 1, 0, 1, 1 in UI 0..3 (mod 4):
*   the 1 -> 0 edge at UI 1 is timed by cq (through stage A), the 0 -> 1 edge at UI 2 by ci
*   (stage Y), and the 1 -> 1 boundaries at UI 3 (cq) and UI 0 (ci) show the current-switching
*   dip of a held output.
.param tui = 97.65625p
.param t0 = 0.5n
.param vh = {vcc}
.param vl = {vcc-0.3}
.param ch = {vcc-0.6}
.param cl = {vcc-0.9}

vcc vcc 0 {vcc}
vccs vccs 0 {vcc}
ib 0 ib 50u
rib ib 0 1meg
vcip cips 0 pulse({cl} {ch} {t0-14p} 28p 28p {2*tui-28p} {4*tui})
vcin cins 0 pulse({ch} {cl} {t0-14p} 28p 28p {2*tui-28p} {4*tui})
vcqp cqps 0 pulse({cl} {ch} {t0+tui-14p} 28p 28p {2*tui-28p} {4*tui})
vcqn cqns 0 pulse({ch} {cl} {t0+tui-14p} 28p 28p {2*tui-28p} {4*tui})
rcip cips ci_p 60
rcin cins ci_n 60
rcqp cqps cq_p 60
rcqn cqns cq_n 60
vdh dhs 0 {vh}
vdl dls 0 {vl}
rd0p dhs d0_p 476
rd0n dls d0_n 476
rd1p dls d1_p 476
rd1n dhs d1_n 476
rd2p dhs d2_p 476
rd2n dls d2_n 476
rd3p dhs d3_p 476
rd3n dls d3_n 476
xdut d0_p d0_n d1_p d1_n d2_p d2_n d3_p d3_n ci_p ci_n cq_p cq_n y_p y_n ib vccs 0 tx_sel4
cyp y_p 0 40f
cyn y_n 0 40f

.control
set num_threads=1
tran 1p 3n 0 1p                          $ 1 ps: 1/98 UI
let vy = v(y_p) - v(y_n)
let vci = v(ci_p) - v(ci_n)
let vcq = v(cq_p) - v(cq_n)
* quadrant order: mid-UI samples over cycles 2..5 (16 UI) against 1, 0, 1, 1
let err = 0
let k = 8
while k lt 24
  let ts = 0.5e-9 + (k + 0.6)*97.65625e-12
  meas tran vs find vy at=$&ts
  let j = k - 4*floor(k/4)
  let want = 1 - (j eq 1)
  let got = vs gt 0
  if got ne want
    let err = err + 1
  end
  let k = k + 1
end
echo sel4_slot_errors = $&err
* delays: cq rising (UI 1 of cycle 4) to the y fall; ci falling (UI 2) to the y rise
meas tran tcq when vcq=0 rise=4
meas tran ty1 when vy=0 fall=4
meas tran tci when vci=0 fall=4
meas tran ty2 when vy=0 rise=4
let dcq = (ty1 - tcq)*1e12
let dci = (ty2 - tci)*1e12
echo sel4_cq_to_y_ps = $&dcq
echo sel4_ci_to_y_ps = $&dci
* levels and swing, settled at mid-UI of cycle 5 (UI 0 high, UI 1 low on y_p)
let th = 0.5e-9 + 20.6*97.65625e-12
let tl = 0.5e-9 + 21.6*97.65625e-12
meas tran yh find v(y_p) at=$&th
meas tran yl find v(y_p) at=$&tl
let yhb = (v(vcc)[0] - yh)*1e3
let sw = (yh - yl)*1e3
echo sel4_y_high_below_vcc_mv = $&yhb
echo sel4_swing_mv = $&sw
* 20-80 % edges of the differential output
let a = (yh - yl)
let y20 = -0.6*a
let y80 = 0.6*a
* (anchored 20 ps before the clock crossings that make them: the held-output dips may cross
* the 20 % level elsewhere)
let tfa = tci - 20e-12
let tfb = tcq - 20e-12
meas tran tr1 when vy=$&y20 rise=1 from=$&tfa
meas tran tr2 when vy=$&y80 rise=1 from=$&tfa
meas tran tf1 when vy=$&y80 fall=1 from=$&tfb
meas tran tf2 when vy=$&y20 fall=1 from=$&tfb
let trise = (tr2 - tr1)*1e12
let tfall = (tf2 - tf1)*1e12
echo sel4_y_rise_ps = $&trise
echo sel4_y_fall_ps = $&tfall
* held-output dips at the 1 -> 1 boundaries of cycle 4 (UI 3 by cq, UI 0 of cycle 5 by ci)
let d1a = 0.5e-9 + 18.7*97.65625e-12
let d1b = 0.5e-9 + 19.5*97.65625e-12
meas tran dipq min vy from=$&d1a to=$&d1b
let d2a = 0.5e-9 + 19.7*97.65625e-12
let d2b = 0.5e-9 + 20.5*97.65625e-12
meas tran dipi min vy from=$&d2a to=$&d2b
let dq = dipq*1e3
let di = dipi*1e3
echo sel4_held_min_at_cq_edge_mv = $&dq
echo sel4_held_min_at_ci_edge_mv = $&di
meas tran is avg i(vccs) from=1.28n to=2.84n
let isel = -is*1e3
echo sel4_vcc_ma = $&isel
quit
.endc
.end
