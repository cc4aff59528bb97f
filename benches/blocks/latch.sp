* tx_latch bench: clock-to-q, setup, swing and tail current, loaded by the next latch
*
* Sources (each through a real impedance, with a real edge):
*   clock  C-level (vcc-0.9 / vcc-0.6), 2.56 GHz, 30 ps linear edges, through 70 ohm per side
*          (the output resistance of tx_ckbuf), 15 fF per side of clock wire
*   data   D-level (vcc-0.3 / vcc), 30 ps linear edges, through 476 ohm per side (a latch's load)
*   ib     50 uA into each latch's ib (the bias block's PMOS mirror), 1 Mohm beside it
* Load: the next retiming latch (a tx_latch on the opposite clock phase) plus 5 fF of wire per
* side on q, and 5 fF per side on the next latch's output.
* Run 1: data toggles in the middle of the hold phase, so q moves at each rising clock edge:
*   clock-to-q (rise, fall) from the clock's differential crossing to q's.
* Run 2 (a loop): data rises tsu before the closing (falling) clock edge; the latch must hold 1.
.param tui = 97.65625p
.param tck = {4*tui}
.param tsu = 20p
.param tdel = 0.2n
.param vh = {vcc}
.param vl = {vcc-0.3}
.param ch = {vcc-0.6}
.param cl = {vcc-0.9}

vcc vcc 0 {vcc}
vccd vccd 0 {vcc}
ib1 0 ib1 50u
rib1 ib1 0 1meg
ib2 0 ib2 50u
rib2 ib2 0 1meg

* clock: rising 50 % point at tdel + 15 ps + k tck
vckp ckps 0 pulse({cl} {ch} {tdel} 30p 30p {tck/2-30p} {tck})
vckn ckns 0 pulse({ch} {cl} {tdel} 30p 30p {tck/2-30p} {tck})
rckp ckps ckp 70
rckn ckns ckn 70
cwckp ckp 0 15f
cwckn ckn 0 15f

* data: toggles every clock period in mid-hold (run 1), or one step tsu before the close (run 2)
.param t1 = {tdel + 0.75*tck}
.param tc2 = {tdel + 8*tck + tck/2 + 15p}
vdp dps 0 pwl(0 {vl} {t1} {vl} {t1+30p} {vh} {t1+tck} {vh} {t1+tck+30p} {vl} {t1+2*tck} {vl} {t1+2*tck+30p} {vh} {t1+3*tck} {vh} {t1+3*tck+30p} {vl} {tc2-tck} {vl} {tc2-tsu-15p} {vl} {tc2-tsu+15p} {vh} {tc2+tck/2} {vh} {tc2+tck/2+30p} {vl})
vdn dns 0 pwl(0 {vh} {t1} {vh} {t1+30p} {vl} {t1+tck} {vl} {t1+tck+30p} {vh} {t1+2*tck} {vh} {t1+2*tck+30p} {vl} {t1+3*tck} {vl} {t1+3*tck+30p} {vh} {tc2-tck} {vh} {tc2-tsu-15p} {vh} {tc2-tsu+15p} {vl} {tc2+tck/2} {vl} {tc2+tck/2+30p} {vh})
rdp dps dp 476
rdn dns dn 476

xdut dp dn ckp ckn qp qn ib1 vccd 0 tx_latch
cwqp qp 0 5f
cwqn qn 0 5f
xnext qp qn ckn ckp q2p q2n ib2 vcc 0 tx_latch
cwq2p q2p 0 5f
cwq2n q2n 0 5f

.control
set num_threads=1
tran 0.5p 4n 0 0.5p                     $ 0.5 ps step: 1/200 UI
let vq = v(qp) - v(qn)
let vck = v(ckp) - v(ckn)
let vdd_ = v(dp) - v(dn)
* clock rise k = 1 makes q rise, k = 2 makes it fall
meas tran tck1 when vck=0 rise=2
meas tran tq1 when vq=0 rise=1 from=$&tck1
meas tran tck2 when vck=0 rise=3
meas tran tq2 when vq=0 fall=1 from=$&tck2
let ckq_r = (tq1 - tck1)*1e12
let ckq_f = (tq2 - tck2)*1e12
let ckq = (ckq_r + ckq_f)/2
echo latch_ckq_rise_ps = $&ckq_r
echo latch_ckq_fall_ps = $&ckq_f
echo latch_ckq_ps = $&ckq
* transparent D-to-q is not exercised here: data only moves in the hold phase in run 1.
* settled levels, read just before the closing edge at 1.178 ns (q low on q_p there)
meas tran qa find v(qp) at=1.15n
meas tran qb find v(qn) at=1.15n
let swing = (qb - qa)*1e3
echo latch_swing_mv = $&swing
let qhid = (v(vccd)[0] - qb)*1e3
echo latch_qhigh_below_vcc_mv = $&qhid
* the closing edge at 1.178 ns (data steady) dips the held differential: least |q| there
let vqa = abs(vq)
meas tran vqmin min vqa from=1.16n to=1.26n
let dipr = vqmin*1e3
echo latch_close_dip_min_mv = $&dipr
meas tran vib find v(ib1) at=1n
let vibm = vib*1e3
echo latch_ib_node_mv = $&vibm
meas tran iavg avg i(vccd) from=1.0n to=1.78125n
let itail = -iavg*1e3
echo latch_tail_ma = $&itail
meas tran vck_hi find v(ckp) at=1.10n
meas tran vck_lo find v(ckp) at=1.25n
let ckhi = (v(vcc)[0] - vck_hi)*1e3
let cklo = (v(vcc)[0] - vck_lo)*1e3
echo latch_clock_high_below_vcc_mv = $&ckhi
echo latch_clock_low_below_vcc_mv = $&cklo
* q must hold the value taken at the close (tc2), read mid-hold
* read time: the close (tdel + 8 tck + tck/2 + 15 ps = 3.5353 ns) plus 150 ps
meas tran vhold find vq at=3.6853n
let vholdm = vhold*1e3
echo latch_hold_at_tsu20_mv = $&vholdm
* run 2: the smallest setup (of a list) that still captures
set sumin = 100e-12
foreach ts 20e-12 16e-12 14e-12 12e-12 11e-12 10e-12 9e-12 8e-12 6e-12
  alterparam tsu = $ts
  reset
  tran 0.5p 4n 2.8n 0.5p
  let vq2 = v(qp) - v(qn)
  meas tran vh2 find vq2 at=3.6853n
  if vh2 gt 0.15
    set sumin = $ts
  end
  echo tsu_ps $ts vq_at_read $&vh2
end
let su = $sumin * 1e12
echo latch_setup_min_ps = $&su
quit
.endc
.end
