* sense: tx_sense's differential read: gain of each select, offset, loading, comparator common mode (operating points), and the settling of select and swap changes
*
* Sources and loads (the blocks around tx_sense in the slice)
*   t0..t3    a tx_ladder from vcc to vss
*   rep, ext  a tx_zrep at code z = 16 (z4 high through 100 ohm), ib 50 uA (1 Mohm in parallel; a bench
*             source: no tx_bias in this deck, whose ib_zr feeds it in the slice), the
*             precision resistor 2.000 kohm from ext to vcc
*   pad_p, pad_n  tx_drv's pads on the coils' stage side: DC sources at the stage side's common mode
*             (vcc - 0.18 vcc, R_t S / 2 below vcc with the trimmed S) plus and minus half the pads'
*             differential x = pad_p - pad_n, each through 37.5 ohm (a pad's Thevenin resistance with
*             both terminations and the far end), 200 fF (pad and ESD) on each pad. At sel 2 + L, x is
*             set around level L's target x_L = -0.18, -0.06, +0.06, +0.18 vcc (L = 0..3; the
*             ladder's (t_L - t_(3-L)) / 3 unloaded)
*   in_p, in_n  tx_cmp, its clock held low (reset) through 200 ohm: the load is its input hold caps and gates
*   sel0..2, swap  logic outputs at 0 / vdd, 100 ps edges, through 100 ohm; each source's dc value is used
*             by the operating points, its PWL by the transient
* Figures (operating points; L = 0..3 for sel 2 + L, s0 / s1 the swap)
*   sense_gain_pad_l<L>_s<s>  d(in_p - in_n) / d(pad_p - pad_n), both at the pins, from x = x_L +- 20 mV
*                       (ideal +0.3 swap 0, -0.3 swap 1)
*   sense_gain_tap_l<L>_s<s>  the taps' gain: ((in_p - in_n) - gain_pad x) / (t_(3-L) - t_L) at x = x_L + 5 mV,
*                       pins (ideal +0.1 swap 0, -0.1 swap 1)
*   sense_offset_l<L>_s<s>_mv  the flip point's error referred to the pads' differential, at the pins:
*                       (in_p - in_n) / gain_pad - (x - (t_L - t_(3-L)) / 3), x = x_L + 5 mV (0 for an
*                       exact 3 : 1 of the gains and no offset)
*   sense_gain_z_s0, sense_gain_z_s1, sense_offset_z_mv  sel 1 (rep against ext): d(in_p - in_n) / d(rep - ext)
*                       with the precision resistor at 2.000 +- 0.010 kohm (ideal +0.4, -0.4); the offset
*                       referred to rep - ext at 2.000 kohm, swap 0
*   sense_shift_t<k>_l<L>_mv  how far a tap falls when sel 2 + L reads it (idle minus read, swap 0), L = 0
*                       and 1 (the trimmed levels)
*   sense_shift_padp_l<L>_mv, sense_shift_padn_l<L>_mv  the same for the pads: the drop across the pad's
*                       37.5 ohm (its source's value minus the pin) while read
*   sense_shift_rep_mv, sense_shift_ext_mv  the same for rep and ext at sel 1
*   sense_cm_l<L>_v, sense_cm_z_v  (in_p + in_n) / 2 at sel 2 + L (swap 0, x = x_L + 5 mV) and at sel 1
* Figures (transient, clock held low; pads at x_1 + 5 mV until 3020 ns, then at x_0 + 5 mV): the time
*   from an edge (vdd/2) until in_p - in_n stays within 0.3 mV (1 mV of the pads' differential at the
*   gain 0.3; 0.75 mV of rep - ext at sel 1) of its value 990 ns later:
*   sense_settle_sel_ns   idle -> sel 3 at 20 ns
*   sense_settle_swap_ns  swap 0 -> 1 at 1020 ns (sel 3)
*   sense_settle_lvl_ns   sel 3 -> sel 2 at 2020 ns with the pads stepped to level 0's (swap 1; the step of
*                         the pads is 1 ns, the stage's own settle is not in it)
*   sense_settle_swap0_ns swap 1 -> 0 at 3020 ns (sel 2)
*   sense_settle_z_ns     sel 2 -> sel 1 at 4020 ns
*   sense_settle_ns       the longest of the five
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
vss vss 0 0
* ---- the nodes read
xlad vcc vss t0 t1 t2 t3 tx_ladder
iib 0 ibb 50u
rib ibb 0 1meg
ribw ibb ib 1
vzh zhs 0 {vdd}
rzh zhs zh 100
rzl zl 0 100
xzr rep ext zl zl zl zl zh ib vcc vdd vss tx_zrep
rext vcc ext 2000
* pads: common mode vcc - 0.18 vcc, differential x (dc for the operating points; the transient's
* PWL: x_1 + 5 mV, then x_0 + 5 mV from 2020 ns, 1 ns edges)
vpadp padps vcc dc {-0.18*vcc+(-0.06*vcc+0.005)/2} pwl(0 {-0.18*vcc+(-0.06*vcc+0.005)/2}
+ 2020n {-0.18*vcc+(-0.06*vcc+0.005)/2} 2021n {-0.18*vcc+(-0.18*vcc+0.005)/2})
vpadn padns vcc dc {-0.18*vcc-(-0.06*vcc+0.005)/2} pwl(0 {-0.18*vcc-(-0.06*vcc+0.005)/2}
+ 2020n {-0.18*vcc-(-0.06*vcc+0.005)/2} 2021n {-0.18*vcc-(-0.18*vcc+0.005)/2})
rpadp padps pad_p 37.5
rpadn padns pad_n 37.5
cpadp pad_p 0 200f
cpadn pad_n 0 200f
* ---- logic: sel 0 until 20 ns, sel 3 from 20 ns, swap from 1020 ns, sel 2 from 2020 ns, swap 0
* from 3020 ns, sel 1 from 4020 ns
vsel0 sel0s 0 dc 0 pwl(0 0 20n 0 20.1n {vdd} 2020n {vdd} 2020.1n 0 4020n 0 4020.1n {vdd})
vsel1 sel1s 0 dc 0 pwl(0 0 20n 0 20.1n {vdd} 4020n {vdd} 4020.1n 0)
vsel2 sel2s 0 dc 0
vswap swaps 0 dc 0 pwl(0 0 1020n 0 1020.1n {vdd} 3020n {vdd} 3020.1n 0)
rsel0 sel0s sel0 100
rsel1 sel1s sel1 100
rsel2 sel2s sel2 100
rswap swaps swap 100
xdut pad_p pad_n rep ext t0 t1 t2 t3 sel0 sel1 sel2 swap in_p in_n vcc vdd vss tx_sense
* ---- the comparator as load, clock low
vclk clks 0 0
rclk clks clk 200
xcmp in_p in_n clk out_p out_n dec vdd vss tx_cmp
cop out_p 0 5f
con out_n 0 5f
cdec dec 0 5f
.control
set noaskquit
set umv = _mv
set uv = _v
* ---- idle reference
op
let vtmp = v(vdd)
let vctmp = v(vcc)
let ti0 = v(t0)
let ti1 = v(t1)
let ti2 = v(t2)
let ti3 = v(t3)
let ppi = v(pad_p)
let pni = v(pad_n)
let repi = v(rep)
let exti = v(ext)
let cmi = (v(in_p) + v(in_n))/2
setplot const
let vh = op.vtmp
let vc = op.vctmp
let tidle0 = op.ti0
let tidle1 = op.ti1
let tidle2 = op.ti2
let tidle3 = op.ti3
let ppidle = op.ppi
let pnidle = op.pni
let repidle = op.repi
let extidle = op.exti
let cmidle = op.cmi
echo "sense_cm_idle_v = $&cmidle"
* ---- sel 2 + L: the pads against (t_L - t_(3-L)) / 3, swap 0 and 1
foreach lv 0 1 2 3
  let lnum = $lv
  let mnum = 3 - lnum
  set ms = "$&mnum"
  let xl = (lnum - 1.5)*0.12
  let s0v = vh*(lnum - 2*floor(lnum/2))
  let s1v = vh*(lnum lt 2)
  let s2v = vh*(lnum ge 2)
  alter vsel0 dc = $&s0v
  alter vsel1 dc = $&s1v
  alter vsel2 dc = $&s2v
  foreach sw 0 1
    let vs = $sw*vh
    alter vswap dc = $&vs
    let xp = xl*vc + 0.005 + 0.020
    let vpp = -0.18*vc + xp/2
    let vpn = -0.18*vc - xp/2
    alter vpadp dc = $&vpp
    alter vpadn dc = $&vpn
    op
    let tmpd = v(in_p) - v(in_n)
    let tmpx = v(pad_p) - v(pad_n)
    setplot const
    let d1 = op.tmpd
    let x1 = op.tmpx
    let xp = xl*vc + 0.005 - 0.020
    let vpp = -0.18*vc + xp/2
    let vpn = -0.18*vc - xp/2
    alter vpadp dc = $&vpp
    alter vpadn dc = $&vpn
    op
    let tmpd = v(in_p) - v(in_n)
    let tmpx = v(pad_p) - v(pad_n)
    setplot const
    let d2 = op.tmpd
    let x2 = op.tmpx
    let xp = xl*vc + 0.005
    let vpp = -0.18*vc + xp/2
    let vpn = -0.18*vc - xp/2
    alter vpadp dc = $&vpp
    alter vpadn dc = $&vpn
    op
    let tmpd = v(in_p) - v(in_n)
    let tmpx = v(pad_p) - v(pad_n)
    let tmpl = v(t$lv)
    let tmpm = v(t$ms)
    let tmpp = v(pad_p)
    let tmpn = v(pad_n)
    let tmpc = (v(in_p) + v(in_n))/2
    setplot const
    let gain = (d1 - d2)/(x1 - x2)
    let gtap = (op.tmpd - gain*op.tmpx)/(op.tmpm - op.tmpl)
    let offmv = (op.tmpd/gain - (op.tmpx - (op.tmpl - op.tmpm)/3))*1000
    echo "sense_gain_pad_l{$lv}_s$sw = $&gain"
    echo "sense_gain_tap_l{$lv}_s$sw = $&gtap"
    echo "sense_offset_l{$lv}_s$sw$umv = $&offmv"
    if $sw eq 0
      let cml = op.tmpc
      echo "sense_cm_l$lv$uv = $&cml"
      if lnum lt 2
        let shl = (tidle$lv - op.tmpl)*1000
        let shm = (tidle$ms - op.tmpm)*1000
        let shp = (vc + vpp - op.tmpp)*1000
        let shn = (vc + vpn - op.tmpn)*1000
        echo "sense_shift_t{$lv}_l$lv$umv = $&shl"
        echo "sense_shift_t{$ms}_l$lv$umv = $&shm"
        echo "sense_shift_padp_l$lv$umv = $&shp"
        echo "sense_shift_padn_l$lv$umv = $&shn"
      end
    end
  end
end
* ---- sel 1 (rep against ext), swap 0 and 1
alter vsel0 dc = $&vh
alter vsel1 dc = 0
alter vsel2 dc = 0
let xp = -0.06*vc + 0.005
let vpp = -0.18*vc + xp/2
let vpn = -0.18*vc - xp/2
alter vpadp dc = $&vpp
alter vpadn dc = $&vpn
foreach sw 0 1
  let vs = $sw*vh
  alter vswap dc = $&vs
  alter rext = 2010
  op
  let tmpd = v(in_p) - v(in_n)
  let tmpx = v(rep) - v(ext)
  setplot const
  let d1 = op.tmpd
  let x1 = op.tmpx
  alter rext = 1990
  op
  let tmpd = v(in_p) - v(in_n)
  let tmpx = v(rep) - v(ext)
  setplot const
  let d2 = op.tmpd
  let x2 = op.tmpx
  alter rext = 2000
  op
  let tmpd = v(in_p) - v(in_n)
  let tmpx = v(rep) - v(ext)
  let tmpr = v(rep)
  let tmpe = v(ext)
  let tmpc = (v(in_p) + v(in_n))/2
  setplot const
  let gain = (d1 - d2)/(x1 - x2)
  echo "sense_gain_z_s$sw = $&gain"
  if $sw eq 0
    let offmv = (op.tmpd/gain - op.tmpx)*1000
    let rshift = (repidle - op.tmpr)*1000
    let eshift = (extidle - op.tmpe)*1000
    let cmz = op.tmpc
    echo "sense_offset_z_mv = $&offmv"
    echo "sense_shift_rep_mv = $&rshift"
    echo "sense_shift_ext_mv = $&eshift"
    echo "sense_cm_z_v = $&cmz"
  end
end
* ---- transient: back to the dc values of the run (sel 0, swap 0); the pads follow their PWL
alter vsel0 dc = 0
alter vsel1 dc = 0
alter vswap dc = 0
tran 0.5n 5020n
let vd = v(in_p) - v(in_n)
meas tran f1 find vd at=1010n
meas tran f2 find vd at=2010n
meas tran f3 find vd at=3010n
meas tran f4 find vd at=4010n
meas tran f5 find vd at=5010n
let e1 = abs(vd - f1)
let e2 = abs(vd - f2)
let e3 = abs(vd - f3)
let e4 = abs(vd - f4)
let e5 = abs(vd - f5)
meas tran ts1 when e1=0.0003 cross=last from=20n to=1010n
meas tran ts2 when e2=0.0003 cross=last from=1020n to=2010n
meas tran ts3 when e3=0.0003 cross=last from=2020n to=3010n
meas tran ts4 when e4=0.0003 cross=last from=3020n to=4010n
meas tran ts5 when e5=0.0003 cross=last from=4020n to=5010n
let s1 = (ts1 - 20.05n)*1e9
let s2 = (ts2 - 1020.05n)*1e9
let s3 = (ts3 - 2020.05n)*1e9
let s4 = (ts4 - 3020.05n)*1e9
let s5 = (ts5 - 4020.05n)*1e9
let sm = s1
if s2 gt sm
  let sm = s2
end
if s3 gt sm
  let sm = s3
end
if s4 gt sm
  let sm = s4
end
if s5 gt sm
  let sm = s5
end
echo "sense_settle_sel_ns = $&s1"
echo "sense_settle_swap_ns = $&s2"
echo "sense_settle_lvl_ns = $&s3"
echo "sense_settle_swap0_ns = $&s4"
echo "sense_settle_z_ns = $&s5"
echo "sense_settle_ns = $&sm"
quit
.endc
.end
