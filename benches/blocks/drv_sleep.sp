* drv_sleep: device voltages of tx_drv asleep and awake (operating points): every sg13_lv device's
* largest voltage between two terminals, and the HBTs' VCE and reverse VBE
*
* What it holds: tx_drv (its extracted netlist, the cell's layout key) with its two tx_esd and a
* 100 ohm far end across the bench pads, as in the drv bench; no tx_bias and no tx_idac: ibm, ibl,
* ibt and ibd are bench current sources (1 Mohm across each), so that "bias currents 0" is exact.
* Sources
*   m, l, tm, tl  D levels referred to vcc through 150 ohm (tx_sel4's output resistance). Asleep
*                 both sides of every input sit at vcc (a tx_sel4 with its tail off: its loads pull
*                 both outputs up); awake, the static level L (m = L >> 1, l = L & 1, tm = m, tl = l:
*                 a long run of one symbol).
*   codes         z = 16 (z4 high) through 100 ohm (z = 4 in the ceiling's runs); awake ibm = ibl = 100 uA (DAC code 32, 3.125 uA
*                 a code), ibt = 46.9 uA (tap code 15, its top), ibd = 150 uA (tx_bias ib_drv);
*                 asleep all four 0 and sleep at vdd.
* Runs: asleep; awake at levels 3 and 1 at code 32 (level 1 has the MSB and LSB pairs switched
* opposite ways; level 0 is level 3's mirror image).
* Figures (V), each for the run named by its suffix (_sleep, _awake):
*   lv_max_v       the largest voltage between any two terminals (drain, gate, source, bulk) of any
*                  sg13_lv device of tx_drv; the device's drain net and the terminal pair on stdout
*   lv_<node>_v    the same for the lv tails named by their drain net (the output pairs' tails tdm,
*                  tdl, tdtm, tdtl; the hv line's feeder fd)
*   hv_<node>_v    the sg13_hv NMOS on the hv line ibh (pre-driver tails epm, epl, eptm, eptl; the
*                  follower sinks ef*r, the largest of the eight as hv_efr_v): drain to gate and source
*   rail_x_v       the pre-driver rail's drop below vcc; header_drop_v the rail header's (vcc - rsv)
*   ivcc_ma        the current drawn from vcc
*   hbt_vce_max_v  the largest VCE of any HBT of tx_drv; hbt_vbe_rev_max_v its largest reverse VBE
*                  (emitter above base; 0 or less when no junction is reversed)
*   out_vce_on_min_v (awake only) the smallest VCE of the conducting side of each output pair (the
*                  device with the larger VBE)
* The ceiling's runs (suffix _c52, _c56, _c60, _c63): awake at level 3 (both main pairs into pad_n:
*   its largest drop), mc = lc = code (ibm = ibl = code x 3.125 uA), tap 0 (ibt = 0: the tap pairs
*   carry nothing and are judged by their stress alone), z = 4 (the lowest termination code that any
*   corner trains, which leaves the least VCE); out_vce_on_min_v_cN is the figure of the ceiling.
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
vss vss 0 0
* ---- bias currents into tx_drv's diodes (bench sources, 1 Mohm across each)
iibm vdd ibm dc 100u
ribm vdd ibm 1meg
iibl vdd ibl dc 100u
ribl vdd ibl 1meg
iibt vdd ibt dc 46.875u
ribt vdd ibt 1meg
iibd vdd ibd dc 150u
ribd vdd ibd 1meg
* ---- sleep and the termination code (z = 16) through 100 ohm
vsleep sleeps 0 dc 0
rsleep sleeps sleep 100
vz0 z0s 0 dc 0
vz1 z1s 0 dc 0
vz2 z2s 0 dc 0
vz3 z3s 0 dc 0
vz4 z4s 0 dc {vdd}
rz0 z0s z0 100
rz1 z1s z1 100
rz2 z2s z2 100
rz3 z3s z3 100
rz4 z4s z4 100
* ---- data inputs: D levels referred to vcc through 150 ohm (0 = vcc, -0.3 = vcc - 0.3 V)
vmp m_ps vcc dc 0
vmn m_ns vcc dc -0.3
vlp l_ps vcc dc 0
vln l_ns vcc dc -0.3
vtmp tm_ps vcc dc 0
vtmn tm_ns vcc dc -0.3
vtlp tl_ps vcc dc 0
vtln tl_ns vcc dc -0.3
rmp m_ps m_p 150
rmn m_ns m_n 150
rlp l_ps l_p 150
rln l_ns l_n 150
rtmp tm_ps tm_p 150
rtmn tm_ns tm_n 150
rtlp tl_ps tl_p 150
rtln tl_ns tl_n 150
* ---- the stage, its ESD and the far-end termination
xdrv pad_p pad_n m_p m_n l_p l_n tm_p tm_n tl_p tl_n ibm ibl ibt ibd z0 z1 z2 z3 z4 sleep vcc vdd vss tx_drv
xesdp padb_p pad_p vcc vss tx_esd
xesdn padb_n pad_n vcc vss tx_esd
rload padb_p padb_n 100
.options sparse
.control
set sp = p
set sn = n
set us = _
set v = v
set l3 = l3
set l1 = l1
* the sleep pin's high level is vdd at this corner
op
let vhc = v(vdd)
set vhs = "$&vhc"
destroy all
* runs: 0 asleep, 1 awake at level 3, 2 awake at level 1; 3 .. 6 the ceiling's runs (level 3,
* z = 4, tap 0, mc = lc = 52, 56, 60, 63)
let run = 0
while run < 7
  if run = 0
    set tag = sleep
    alter vsleep dc = $vhs
    foreach s iibm iibl iibt iibd
      alter $s dc = 0
    end
    foreach s vmp vmn vlp vln vtmp vtmn vtlp vtln
      alter $s dc = 0
    end
  end
  if run = 1
    set tag = awake$us$l3
    alter vsleep dc = 0
    alter iibm dc = 100u
    alter iibl dc = 100u
    alter iibt dc = 46.875u
    alter iibd dc = 150u
    foreach s vmp vlp vtmp vtlp
      alter $s dc = 0
    end
    foreach s vmn vln vtmn vtln
      alter $s dc = -0.3
    end
  end
  if run = 2
    set tag = awake$us$l1
    foreach s vmp vtmp vln vtln
      alter $s dc = -0.3
    end
    foreach s vmn vtmn vlp vtlp
      alter $s dc = 0
    end
  end
  if run = 3
    foreach s vmp vlp vtmp vtlp
      alter $s dc = 0
    end
    foreach s vmn vln vtmn vtln
      alter $s dc = -0.3
    end
    alter iibt dc = 0
    alter vz4 dc = 0
    alter vz2 dc = $vhs
  end
  if run > 2
    let cd = 52 + 4*(run - 3)
    if run = 6
      let cd = 63
    end
    let icd = cd*3.125e-6
    alter iibm dc = $&icd
    alter iibl dc = $&icd
    set tag = c$&cd
  end
  op
* sg13_lv NMOS with source and bulk on vss: the largest of |vd|, |vg|, |vd - vg| (drain-source,
* gate-source, drain-gate; drain and gate to bulk are the first two). Tails and sinks by gate net.
  let lvmax = 0
  set lvw = none
  let efr = 0
  let gi = 0
  foreach gate ibd ibm ibl ibt
    let gi = gi + 1
    if gi = 1
      set drains = ( tdm tdl fd )
    end
    if gi = 2
      set drains = ( tdm )
    end
    if gi = 3
      set drains = ( tdl )
    end
    if gi = 4
      set drains = ( tdtm tdtl )
    end
    foreach d $drains
      let vd = v(xdrv.$d)
      let vg = v($gate)
      let w = max(max(abs(vd), abs(vg)), abs(vd - vg))
      if w > lvmax
        let lvmax = w
        set lvw = "$d (gate $gate)"
      end
      let lv_$d = w
    end
  end
* sg13_hv NMOS on the hv line ibh (pre-driver tails, follower sinks): drain to gate and source
  let hvmax = 0
  foreach d epm epl eptm eptl efmpr efmnr eflpr eflnr eftmpr eftmnr eftlpr eftlnr
    let vd = v(xdrv.$d)
    let vg = v(xdrv.ibh)
    let hv_$d = max(max(abs(vd), abs(vg)), abs(vd - vg))
  end
  foreach d efmpr efmnr eflpr eflnr eftmpr eftmnr eftlpr eftlnr
    let efr = max(efr, hv_$d)
  end
* the diodes (drain = gate) and their sleep switches (gate = sleep)
  foreach d ibm ibl ibt ibd
    let vd = v($d)
    let vg = v(sleep)
    let w = max(max(abs(vd), abs(vg)), abs(vd - vg))
    if w > lvmax
      let lvmax = w
      set lvw = "$d (diode and sleep switch)"
    end
  end
* the code inverters (lv NMOS on vss, lv PMOS on vdd)
  foreach k 0 1 2 3 4
    let vz = v(z$k)
    let vzb = v(xdrv.zb$k)
    let wn = max(max(abs(vzb), abs(vz)), abs(vzb - vz))
    let wp = max(max(abs(v(vdd) - vzb), abs(v(vdd) - vz)), abs(vzb - vz))
    let w = max(wn, wp)
    if w > lvmax
      let lvmax = w
      set lvw = "zb$k (code inverter)"
    end
  end
* HBTs: followers (collector vcc, base the input, emitter ef<g><s>), pre-drivers (base ef<g>p:
* collector yn<g>; base ef<g>n: yp<g>; emitter ep<g>), output pairs (MSB and LSB: base yp<g> on
* pad_n, yn<g> on pad_p; taps crossed; emitter eo<g>)
  let vcemax = -10
  let vberev = -10
  let ocon = 10
  set hw = none
  let gi = 0
  foreach g m l tm tl
    let gi = gi + 1
    foreach s p n
      let vce = v(vcc) - v(xdrv.ef$g$s)
      let vbe = v($g$us$s) - v(xdrv.ef$g$s)
      if vce > vcemax
        let vcemax = vce
        set hw = "follower ef$g$s"
      end
      let vberev = max(vberev, -vbe)
    end
    let vep = v(xdrv.ep$g)
    let vb1 = v(xdrv.ef$g$sp) - vep
    let vb2 = v(xdrv.ef$g$sn) - vep
    let vc1 = v(xdrv.yn$g) - vep
    let vc2 = v(xdrv.yp$g) - vep
    if max(vc1, vc2) > vcemax
      let vcemax = max(vc1, vc2)
      set hw = "pre-driver ep$g"
    end
    let vberev = max(vberev, max(-vb1, -vb2))
    let veo = v(xdrv.eo$g)
    let ob1 = v(xdrv.yp$g) - veo
    let ob2 = v(xdrv.yn$g) - veo
    if gi < 3
      let oc1 = v(pad_n) - veo
      let oc2 = v(pad_p) - veo
    else
      let oc1 = v(pad_p) - veo
      let oc2 = v(pad_n) - veo
    end
    if max(oc1, oc2) > vcemax
      let vcemax = max(oc1, oc2)
      set hw = "output eo$g"
    end
    let vberev = max(vberev, max(-ob1, -ob2))
* the conducting side's VCE (in the ceiling's runs the tap pairs carry nothing: not judged here)
    let judge = 1
    if run > 2
      if gi > 2
        let judge = 0
      end
    end
    if judge = 1
      if ob1 > ob2
        let ocon = min(ocon, oc1)
      else
        let ocon = min(ocon, oc2)
      end
    end
  end
  echo lv_max_v_$tag = $&lvmax
  echo "* run $&run ($tag): lv_max at $lvw; hbt_vce_max at $hw"
  foreach d tdm tdl tdtm tdtl fd
    let wd = lv_$d
    echo lv_$d$us$v$us$tag = $&wd
  end
  foreach d epm epl eptm eptl
    let wd = hv_$d
    echo hv_$d$us$v$us$tag = $&wd
  end
  echo hv_efr_v_$tag = $&efr
  echo hbt_vce_max_v_$tag = $&vcemax
  echo hbt_vbe_rev_max_v_$tag = $&vberev
  if run > 0
    echo out_vce_on_min_v_$tag = $&ocon
  end
  let rx = v(vcc) - v(xdrv.rail)
  echo rail_x_v_$tag = $&rx
  let hdr = v(vcc) - v(xdrv.rsv)
  echo header_drop_v_$tag = $&hdr
  let ivcc = -i(vcc)*1e3
  echo ivcc_ma_$tag = $&ivcc
  let run = run + 1
end
quit
.endc
.end
