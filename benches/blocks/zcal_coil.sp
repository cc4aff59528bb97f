* zcal_coil: the pad's impedance after termination calibration, over the coil's series resistance
*
* What it shows: zcal sets the termination code from tx_zrep's replica against the bench
* precision resistor; the replica holds no coil, so the code does not follow the coil, and the pad
* sees tx_drv's termination at that code plus the coil's series resistance. tx_zrep's header
* states the offset by which the code lands the pad at 50 ohm with the coil's 1.89 ohm; this bench
* shows where it lands with the coil's resistance over its spread.
*
* Parameter
*   rcoil    the coil's series resistance (ohm), one resistor a pad between tx_drv's pad and its
*            pad side (padc): 1.89 ohm (tx_coil's model at 27 C, layout/coil_model.py) by
*            default; the control loop sets it to 1.3, 1.89 and 2.9 ohm in turn, the coil's spread
*            over TopMetal2's 7.5 .. 14.5 mohm/sq and TopVia2's 0.5 .. 2.2 ohm a via (the SG13G2
*            process specification, sections 2.13 and 2.14). At dc the coil is its resistance,
*            so its model (inductance, substrate and skin branches) is not needed here.
* Sources
*   tx_zrep  ib 50 uA with 1 Mohm in parallel (a bench source, as the zrep bench); ext carries the
*            precision resistor, 2.000 kohm to vcc; rep and ext each 312.5 kohm to vss (tx_sense's
*            divider load while sel 1 reads them: R_a || R_b = 187.5 kohm, then R_g 125 kohm)
*   codes    z0..z4 DC at 0 or vdd through 100 ohm (register outputs), on tx_zrep and tx_drv alike
*            (the slice's wiring); MSB and LSB DACs at the design code 32, tap DAC at 0; sleep low
*   bias     tx_bias from a 100 uA bench reference (1 Mohm in parallel), its ib_dm, ib_dl, ib_dt
*            into the three DACs and ib_drv into ibd, as the drv bench
*   data     m, l, tm, tl DC at D levels (vcc high, vcc - 0.3 V low) through 150 ohm: level 0
*            (every input low on its p side) and level 3 (high), tm = m, tl = l
* Load: each pad side through tx_esd to a bench pad, the far end open (a dc current injection of
*   +-50 uA at each bench pad in turn, the other pad's source at 0)
* Search (zcal's, tl_zcal): five decisions from the MSB; a trial bit is kept unless rep is above
*   ext (d = 1: the replica's resistance below the target). The comparator is ideal here (the
*   swap pair that cancels its offset gives the same code twice). The bench stops (exit 1) unless
*   rep is not above ext at the code found and above it one code higher: a target beyond the
*   code range, or a replica that does not rise with the code.
* Figures
*   zcc_code                 the code the search ends on
*   zcc_rep_ohm              R_rep / 40 at that code, with R_rep = (vcc - rep) / I and
*                            I = (vcc - ext) / 2 kohm
*   zcc_zpad_ohm_S_lL_rR     dc impedance at bench pad S (p, n), level L (0, 3), rcoil R (r130,
*                            r189, r290: 1.3, 1.89, 2.9 ohm): (v(+50 uA) - v(-50 uA)) / 100 uA
*   zcc_zterm_ohm_S_lL       the same less rcoil, at 1.89 ohm: the termination with the
*                            collectors, the ESD and its 0.2 ohm strap at the code
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
vss vss 0 0
.param rcoil = 1.89
* ---- codes (shared by tx_zrep and tx_drv)
vz0 z0s 0 0
vz1 z1s 0 0
vz2 z2s 0 0
vz3 z3s 0 0
vz4 z4s 0 0
rz0 z0s z0 100
rz1 z1s z1 100
rz2 z2s z2 100
rz3 z3s z3 100
rz4 z4s z4 100
* ---- the replica and its precision resistor
iib 0 ibb 50u
rib ibb 0 1meg
ribw ibb ib 1
xzrep rep ext z0 z1 z2 z3 z4 ib vcc vdd vss tx_zrep
rext vcc ext 2000
rlr rep 0 312.5k
rle ext 0 312.5k
* ---- bias and DACs (MSB, LSB at 32: bit 5 high; tap at 0)
iref vdd irefb 100u
rref vdd irefb 1meg
rrefw irefb iref 1
xbias iref lo ib_c2c ib_ck ib_mux irm irl irt ibd ib_zr vcc vdd vss tx_bias
vhi his 0 {vdd}
rhi his hi 100
rlo lo 0 100
xdacm lo lo lo lo lo hi irm ibm vdd vss tx_idac
xdacl lo lo lo lo lo hi irl ibl vdd vss tx_idac
xdact lo lo lo lo lo lo irt ibt vdd vss tx_idac
* ---- data: vcc-referred DC sources through 150 ohm (0 high, -0.3 V low), set by the level loop
vmp m_ps vcc dc -0.3
vmn m_ns vcc dc 0
vlp l_ps vcc dc -0.3
vln l_ns vcc dc 0
vtmp tm_ps vcc dc -0.3
vtmn tm_ns vcc dc 0
vtlp tl_ps vcc dc -0.3
vtln tl_ns vcc dc 0
rmp m_ps m_p 150
rmn m_ns m_n 150
rlp l_ps l_p 150
rln l_ns l_n 150
rtmp tm_ps tm_p 150
rtmn tm_ns tm_n 150
rtlp tl_ps tl_p 150
rtln tl_ns tl_n 150
* ---- the stage, the coils' series resistance (rcoil), the ESD, the bench pads
xdrv pad_p pad_n m_p m_n l_p l_n tm_p tm_n tl_p tl_n ibm ibl ibt ibd z0 z1 z2 z3 z4 lo vcc vdd vss tx_drv
rcp pad_p padc_p {rcoil}
rcn pad_n padc_n {rcoil}
xesdp padb_p padc_p vcc vss tx_esd
xesdn padb_n padc_n vcc vss tx_esd
iinjp 0 padb_p dc 0
iinjn 0 padb_n dc 0
.control
set noaskquit
set ul = _l
set ur = _r
op
let vhc = v(vdd)
setplot const
let vh = op.vhc
* ---- zcal's search on the replica: from the MSB, keep a trial bit unless rep is above ext
let code = 0
let bit = 4
while bit ge 0
  let trial = code + 2^bit
  let j = 0
  while j lt 5
    let bj = floor(trial/(2^j)) % 2
    let vj = bj*vh
    alter vz$&j dc = $&vj
    let j = j + 1
  end
  op
  let dr = v(rep) - v(ext)
  setplot const
  if op.dr le 0
    let code = trial
  end
  let bit = bit - 1
end
* the target within reach: rep not above ext at the code found and above it one code higher
* (a code of 31, or a replica above ext at the code found, is a target beyond the code range)
if code ge 31
  echo "zcal_coil bench: the search ended at code 31, the target beyond reach"
  quit 1
end
let up = code + 1
let j = 0
while j lt 5
  let bj = floor(up/(2^j)) % 2
  let vj = bj*vh
  alter vz$&j dc = $&vj
  let j = j + 1
end
op
let dr = v(rep) - v(ext)
setplot const
if op.dr le 0
  echo "zcal_coil bench: rep not above ext one code over the code found, $&code"
  quit 1
end
* the code found, set on both blocks, and the replica there
let j = 0
while j lt 5
  let bj = floor(code/(2^j)) % 2
  let vj = bj*vh
  alter vz$&j dc = $&vj
  let j = j + 1
end
op
let dr = v(rep) - v(ext)
let ie = (v(vcc) - v(ext))/2000
let rq = (v(vcc) - v(rep))/ie/40
setplot const
if op.dr gt 0
  echo "zcal_coil bench: rep above ext at the code found, $&code: the target beyond reach"
  quit 1
end
let zcc_rep_ohm = op.rq
echo zcc_code = $&code
echo zcc_rep_ohm = $&zcc_rep_ohm
* ---- the pads' dc impedance at the code: levels 0 and 3, rcoil 1.3, 1.89, 2.9 ohm
let rvals = vector(3)
let rvals[0] = 1.3
let rvals[1] = 1.89
let rvals[2] = 2.9
let lv = 0
while lv le 3
* level 0: every p input low (vcc - 0.3 V), n high; level 3 the other way round
  let vp = -0.3 + 0.1*lv
  let vn = -0.3 - vp
  alter vmp dc = $&vp
  alter vlp dc = $&vp
  alter vtmp dc = $&vp
  alter vtlp dc = $&vp
  alter vmn dc = $&vn
  alter vln dc = $&vn
  alter vtmn dc = $&vn
  alter vtln dc = $&vn
  let k = 0
  while k lt 3
    let rc = rvals[k]
    alter rcp = $&rc
    alter rcn = $&rc
    let tag = floor(rc*100 + 0.5)
    foreach side p n
      alter iinj$side dc = 50u
      op
      let vt = v(padb_$side)
      setplot const
      let va = op.vt
      alter iinj$side dc = -50u
      op
      let vt = v(padb_$side)
      setplot const
      let vb = op.vt
      alter iinj$side dc = 0
      let zz = (va - vb)/100u
      echo zcc_zpad_ohm_$side$ul$&lv$ur$&tag = $&zz
      if k eq 1
        let zt = zz - rc
        echo zcc_zterm_ohm_$side$ul$&lv = $&zt
      end
    end
    let k = k + 1
  end
  let lv = lv + 3
end
quit
.endc
.end
