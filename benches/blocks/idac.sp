* idac: tx_idac transfer, codes 0..63 into a stand-in of tx_drv's tail diode
*
* Sources: iref is a 50 uA bench current with 1 Mohm in parallel (its source impedance); each code
* bit is a DC source at 0 or vdd through 100 ohm (a CMOS register output), changed between
* operating points, so no edge applies. Load: iout feeds an NMOS diode sized like tx_drv's tail
* diodes (w=1u l=0.5u m=4), through a 0 V ammeter.
* Figures: the LSB from an end-point fit (I(63) - I(0)) / 63, the full scale I(63), and the
* largest INL and DNL against that fit, in LSB.
vdd vdd 0 {vdd}
vss vss 0 0
iiref 0 irefb 50u
rirefs irefb 0 1meg
rirefw irefb iref 1
.param c0v=0 c1v=0 c2v=0 c3v=0 c4v=0 c5v=0
vc0 c0s 0 0
vc1 c1s 0 0
vc2 c2s 0 0
vc3 c3s 0 0
vc4 c4s 0 0
vc5 c5s 0 0
rc0 c0s c0 100
rc1 c1s c1 100
rc2 c2s c2 100
rc3 c3s c3 100
rc4 c4s c4 100
rc5 c5s c5 100
xdac c0 c1 c2 c3 c4 c5 iref iout vdd vss tx_idac
vam iout dl 0
xdl dl dl 0 0 sg13_lv_nmos w=1u l=0.5u ng=1 m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.control
* the bits' high level is the supply at this corner
op
let vtmp = v(vdd)
* results are kept in the const plot, since every op makes a new plot
setplot const
let vh = op.vtmp
let iv = vector(64)
let vport = vector(64)
let k = 0
while k < 64
* code k: bit j of k sets source vcj to vdd or 0
  let j = 0
  while j < 6
    let bj = floor(k/(2^j)) % 2
    let vj = bj*vh
    alter vc$&j dc = $&vj
    let j = j + 1
  end
  op
  let itmp = i(vam)
  let vtmp = v(dl)
  setplot const
  let iv[k] = op.itmp
  let vport[k] = op.vtmp
  let k = k + 1
end
* end-point fit
let lsb = (iv[63] - iv[0])/63
let inl = (iv - iv[0] - lsb*vector(64))/lsb
let dnl = vector(63)
let k = 1
while k < 64
  let dnl[k-1] = (iv[k] - iv[k-1])/lsb - 1
  let k = k + 1
end
let idac_lsb_ua = lsb*1e6
let idac_fullscale_ua = iv[63]*1e6
let idac_zero_ua = iv[0]*1e6
let idac_inl_lsb = vecmax(abs(inl))
let idac_dnl_lsb = vecmax(abs(dnl))
let port_max = vecmax(vport)
echo idac_lsb_ua = $&idac_lsb_ua
echo idac_fullscale_ua = $&idac_fullscale_ua
echo idac_zero_ua = $&idac_zero_ua
echo idac_inl_lsb = $&idac_inl_lsb
echo idac_dnl_lsb = $&idac_dnl_lsb
echo idac_port_max_v = $&port_max
let code32_ua = iv[32]*1e6
echo idac_code32_ua = $&code32_ua
quit
.endc
.end
