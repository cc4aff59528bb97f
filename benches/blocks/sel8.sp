* sel8: tx_sel8 into tx_c2c; delay s_k -> y, pattern check
* Phases: PULSE 0..vdd, 30 ps edges (0-100 %), through 100 ohm; s_k starts rising at
*   1 ns + k x 390.625 ps, period 3.125 ns; high 340.625 ps flat, so the 50 % points of
*   s_(k-1) falling and s_k rising are 20 ps apart (non-overlapping).
* Data: PWL 0..vdd, 50 ps edges (0-100 %), through 200 ohm; edges centred 1.25 UI before the
*   50 % point of s0 rising (inside slot 7, as the logic's streams change); d0..d6 carry a
*   PRBS7 (x^7 + x^6 + 1, state 0x7f), 5 cycles after one held one; d7 toggles every cycle
*   (1, 0, 1, 0, 1), so that slot 7 sees its input change while its gate is open.
* Load: one tx_c2c (ib 50 uA from vdd with 200 kohm parallel), its outputs loaded by 15 fF each
*   (tx_latch data-pair stand-in: 10 fF base plus 5 fF wire).
* Figures: sel8_delay_ps = worst s_k 50 % rising -> y 50 % (rise, fall, least, mean too);
*   sel8_cn_delay_max_ps = worst s_k 50 % -> common node cn 50 %;
*   sel8_c2c_delay = y 50 % -> tx_c2c output crossing; sel8_chain_delay = s_k -> tx_c2c output
*   crossing; sel8_window_errors = slots whose tx_c2c output (y_p - y_n) is of the wrong sign
*   anywhere in [s_k + 230 ps + 1.5 UI - 10 ps, s_k + 230 ps + 2.5 UI + 10 ps]: the lane places
*   the stream 230 ps after s_k (SEL8_C2C_DELAY_S), and the main and tap muxes' P ranks close
*   1.5 and 2.5 UI after that; sel8_window_margin_mv = the least correct-sign output over those
*   windows; sel8_ivdd_ua = mean vdd current of selector and converter inverter.
vvdd vdd 0 {vdd}
vvcc vcc 0 {vcc}
vs0 sg0 0 PULSE(0 {vdd} 1000p 30p 30p 340.625p 3125p)
rs0 sg0 s0 100
vs1 sg1 0 PULSE(0 {vdd} 1390.62p 30p 30p 340.625p 3125p)
rs1 sg1 s1 100
vs2 sg2 0 PULSE(0 {vdd} 1781.25p 30p 30p 340.625p 3125p)
rs2 sg2 s2 100
vs3 sg3 0 PULSE(0 {vdd} 2171.88p 30p 30p 340.625p 3125p)
rs3 sg3 s3 100
vs4 sg4 0 PULSE(0 {vdd} 2562.5p 30p 30p 340.625p 3125p)
rs4 sg4 s4 100
vs5 sg5 0 PULSE(0 {vdd} 2953.12p 30p 30p 340.625p 3125p)
rs5 sg5 s5 100
vs6 sg6 0 PULSE(0 {vdd} 3343.75p 30p 30p 340.625p 3125p)
rs6 sg6 s6 100
vs7 sg7 0 PULSE(0 {vdd} 3734.38p 30p 30p 340.625p 3125p)
rs7 sg7 s7 100
vd0 dg0 0 PWL(0 {0} 7117.93p 0 7167.93p {vdd} 10242.9p {vdd} 10292.9p 0 13367.9p 0 13417.9p {vdd})
rd0 dg0 d0 200
vd1 dg1 0 PWL(0 {0} 7117.93p 0 7167.93p {vdd} 10242.9p {vdd} 10292.9p 0 13367.9p 0 13417.9p {vdd})
rd1 dg1 d1 200
vd2 dg2 0 PWL(0 {0} 3992.93p 0 4042.93p {vdd})
rd2 dg2 d2 200
vd3 dg3 0 PWL(0 {0} 7117.93p 0 7167.93p {vdd} 10242.9p {vdd} 10292.9p 0)
rd3 dg3 d3 200
vd4 dg4 0 PWL(0 {0} 867.93p 0 917.93p {vdd} 7117.93p {vdd} 7167.93p 0 10242.9p 0 10292.9p {vdd})
rd4 dg4 d4 200
vd5 dg5 0 PWL(0 {0} 867.93p 0 917.93p {vdd} 3992.93p {vdd} 4042.93p 0 10242.9p 0 10292.9p {vdd} 13367.9p {vdd} 13417.9p 0)
rd5 dg5 d5 200
vd6 dg6 0 PWL(0 {vdd} 867.93p {vdd} 917.93p 0 7117.93p 0 7167.93p {vdd} 10242.9p {vdd} 10292.9p 0 13367.9p 0 13417.9p {vdd})
rd6 dg6 d6 200
vd7 dg7 0 PWL(0 {vdd} 3992.93p {vdd} 4042.93p 0 7117.93p 0 7167.93p {vdd} 10242.9p {vdd} 10292.9p 0 13367.9p 0 13417.9p {vdd})
rd7 dg7 d7 200
xdut d0 d1 d2 d3 d4 d5 d6 d7 s0 s1 s2 s3 s4 s5 s6 s7 y vdd 0 tx_sel8
iib vdd ib 50u
rib vdd ib 200k
xc2c y y_p y_n ib vdd vcc 0 tx_c2c
cl_p y_p 0 15f
cl_n y_n 0 15f
.control
tran 0.5p 16.925n                    $ 0.5 ps step: 1/200 UI
let vd = v(y_p) - v(y_n)
let vm = 0.5*v(vdd)
meas tran vmid find vm at=0.5n
compose bits values 0 0 0 0 1 1 0 1 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 1 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 1   $ expected slot bits, slot order
compose prevb values 0 0 0 0 0 1 1 0 1 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 1 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1   $ node value before each slot opens
let nbits = 40
let t50 = 1.015e-09                    $ 50 % point of s0 rising, cycle 0
let tslot = 3.90625e-10
let ui = 9.765625e-11
let i = 0
let nerr = 0
let wmarg = 1
let tlane = 230e-12                     $ the lane's placement of the stream (SEL8_C2C_DELAY_S)
let nd = 0
let dsum = 0
let dmax = 0
let dmin = 1
let rmax = 0
let fmax = 0
let csum = 0
let cmax = 0
let cmin = 1
let tsum = 0
let tmax = 0
let tmin = 1
let nmax = 0
while i < nbits
  let ts = t50 + i*tslot
  let tw1 = ts + tlane + 1.5*ui - 10e-12
  let tw2 = ts + tlane + 2.5*ui + 10e-12
  meas tran wmin min vd from=$&tw1 to=$&tw2
  meas tran wmax max vd from=$&tw1 to=$&tw2
  let wm = wmin*(bits[i] eq 1) - wmax*(bits[i] eq 0)
  if wm le 0
    let nerr = nerr + 1
  end
  if wm lt wmarg
    let wmarg = wm
  end
  if bits[i] ne prevb[i]
    let ty = 0
    let tc = 0
    meas tran ty when v(y)=$&vmid td=$&ts cross=1
    meas tran tn when v(xdut.cn)=$&vmid td=$&ts cross=1
    let dn = tn - ts
    if dn gt nmax
      let nmax = dn
    end
    meas tran tc when vd=0 td=$&ts cross=1
    let dy = ty - ts
    let dc = tc - ty
    let dt = tc - ts
    let nd = nd + 1
    let dsum = dsum + dy
    let csum = csum + dc
    let tsum = tsum + dt
    if dy gt dmax
      let dmax = dy
    end
    if bits[i] eq 1
      if dy gt rmax
        let rmax = dy
      end
    else
      if dy gt fmax
        let fmax = dy
      end
    end
    if dy lt dmin
      let dmin = dy
    end
    if dc gt cmax
      let cmax = dc
    end
    if dc lt cmin
      let cmin = dc
    end
    if dt gt tmax
      let tmax = dt
    end
    if dt lt tmin
      let tmin = dt
    end
  end
  let i = i + 1
end
* slot 7 input path: d7 50 % -> h7 50 % (inside tx_sel8), d7's first fall (4.018 ns) and rise (7.143 ns)
meas tran th7f when v(xdut.h7)=$&vmid fall=1
meas tran th7r when v(xdut.h7)=$&vmid rise=1
let sel8_d7_delay_fall_ps = 1e12*(th7f - 4.01793e-9)
let sel8_d7_delay_rise_ps = 1e12*(th7r - 7.14293e-9)
echo sel8_d7_delay_fall_ps = $&sel8_d7_delay_fall_ps
echo sel8_d7_delay_rise_ps = $&sel8_d7_delay_rise_ps
meas tran ivdd avg i(vvdd) from=1n to=16.625n   $ whole cycles
let sel8_delay_ps = 1e12*dmax
let sel8_delay_min_ps = 1e12*dmin
let sel8_delay_rise_ps = 1e12*rmax
let sel8_delay_fall_ps = 1e12*fmax
let sel8_delay_mean_ps = 1e12*dsum/nd
let sel8_c2c_delay_max_ps = 1e12*cmax
let sel8_c2c_delay_min_ps = 1e12*cmin
let sel8_chain_delay_max_ps = 1e12*tmax
let sel8_chain_delay_min_ps = 1e12*tmin
let sel8_cn_delay_max_ps = 1e12*nmax
let sel8_edges = nd
let sel8_window_errors = nerr
let sel8_window_margin_mv = 1000*wmarg
let sel8_bits = nbits
let sel8_ivdd_ua = -1e6*ivdd
echo sel8_delay_ps = $&sel8_delay_ps
echo sel8_delay_min_ps = $&sel8_delay_min_ps
echo sel8_delay_rise_ps = $&sel8_delay_rise_ps
echo sel8_delay_fall_ps = $&sel8_delay_fall_ps
echo sel8_delay_mean_ps = $&sel8_delay_mean_ps
echo sel8_c2c_delay_max_ps = $&sel8_c2c_delay_max_ps
echo sel8_c2c_delay_min_ps = $&sel8_c2c_delay_min_ps
echo sel8_chain_delay_max_ps = $&sel8_chain_delay_max_ps
echo sel8_chain_delay_min_ps = $&sel8_chain_delay_min_ps
echo sel8_cn_delay_max_ps = $&sel8_cn_delay_max_ps
echo sel8_edges = $&sel8_edges
echo sel8_window_errors = $&sel8_window_errors
echo sel8_window_margin_mv = $&sel8_window_margin_mv
echo sel8_bits = $&sel8_bits
echo sel8_ivdd_ua = $&sel8_ivdd_ua
quit
.endc
.end
