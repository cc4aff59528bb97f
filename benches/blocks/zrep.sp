* zrep: tx_zrep replica resistance against the termination code, against the bench precision resistor
*
* Sources: ib 50 uA with 1 Mohm in parallel (a bench source: this bench has no tx_bias, so that the figures
*   are of tx_zrep alone at its nominal current; in the slice tx_bias's ib_zr feeds it); codes z0..z4
*   DC at 0 or vdd through 100 ohm (register outputs), changed between operating points.
* Loads: ext carries the precision resistor, 2.000 kohm to vcc (bench side, 0.1 %); rep and ext each carry
*   312.5 kohm to vss, tx_sense's divider load while sel 1 reads them (rep on the p side's pad and tap
*   legs in parallel, R_a || R_b = 187.5 kohm, then R_g 125 kohm to vss, tx_sense's 25 kohm units; ext
*   the same on the n side; the switches' few kohm are under 2 % of it).
* Figures
*   zrep_ext_mv       drop of ext below vcc (the current x 2 kohm, plus the divider's share)
*   zrep_rep_mv_zK    drop of rep below vcc at code K (K = 0..31)
*   zrep_req_ohm_zK   the equivalent single-ended termination, R_rep / 40, with R_rep = (vcc - rep) /
*                     I and I = (vcc - ext) / 2 kohm (both nodes carry the same current and load)
*   zrep_code50       the code, interpolated, at which rep crosses ext (R_rep = 2 kohm, 50 ohm equivalent)
*   zrep_dec_code     the first code at which rep is above ext (where zcal's decision turns to 1)
*   zrep_i_ua         the current in the precision resistor
*   zrep_ib_v         the ib port's voltage (code 0)
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
vss vss 0 0
iib 0 ibb 50u
rib ibb 0 1meg
ribw ibb ib 1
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
xdut rep ext z0 z1 z2 z3 z4 ib vcc vdd vss tx_zrep
rext vcc ext 2000
rlr rep 0 312.5k
rle ext 0 312.5k
.control
set noaskquit
op
let vtmp = v(vdd)
let vib = v(ib)
echo "zrep_ib_v = $&vib"
setplot const
let vh = op.vtmp
let drep = vector(32)
let dext = vector(32)
let k = 0
while k lt 32
  let j = 0
  while j lt 5
    let bj = floor(k/(2^j)) % 2
    let vj = bj*vh
    alter vz$&j dc = $&vj
    let j = j + 1
  end
  op
  let t1 = (v(vcc) - v(rep))*1000
  let t2 = (v(vcc) - v(ext))*1000
  setplot const
  let drep[k] = op.t1
  let dext[k] = op.t2
  let k = k + 1
end
let req = drep/dext*2000/40
let ext16 = dext[16]
let iua = ext16/2
echo "zrep_ext_mv = $&ext16"
echo "zrep_i_ua = $&iua"
let k = 0
let cross = -1
let first = -1
while k lt 32
  let dr = drep[k]
  let rq = req[k]
  echo zrep_rep_mv_z$&k = $&dr
  echo zrep_req_ohm_z$&k = $&rq
  if k gt 0
    if first lt 0
      if drep[k] lt dext[k]
        let first = k
        let a = drep[k-1] - dext[k-1]
        let b = drep[k] - dext[k]
        let cross = k - 1 + a/(a - b)
      end
    end
  end
  let k = k + 1
end
if first lt 0
  echo "zrep bench: rep never crosses ext over the 32 codes"
  quit 1
end
echo "zrep_code50 = $&cross"
echo "zrep_dec_code = $&first"
quit
.endc
.end
