* sense: tx_sense gain, offset and loading (operating points), and the settling of select and swap changes
*
* Sources and loads (the blocks around tx_sense in the slice)
*   t0..t3    a tx_ladder from vcc to vss
*   rep, ext  a tx_zrep at code z = 16 (z4 high through 100 ohm), ib 50 uA (1 Mohm in parallel; a bench
*             source: no tx_bias in this deck, whose ib_zr feeds it in the slice), the
*             precision resistor 2.000 kohm from ext to vcc
*   pad_p     the pad's static level: a DC source at vcc - 0.21 vcc + 5 mV (level 1's target plus 5 mV)
*             through 37.5 ohm (the pad's Thevenin resistance with both terminations and the far end),
*             200 fF (pad and ESD) on the pad
*   in_p, in_n  tx_cmp, its clock held low (reset) through 200 ohm: the load is its input hold caps and gates
*   sel0..2, swap  logic outputs at 0 / vdd, 100 ps edges, through 100 ohm; each source's dc value is used
*             by the operating points, its PWL by the transient
* Figures (operating points)
*   sense_gain_pad_s0, _s1  d(in_p - in_n) / d(pad_p - t1) at sel 3, swap 0 and 1 (ideal +0.4, -0.4),
*                       from pad_p at t1 +- 20 mV
*   sense_offset_pad_mv (_s1)  (in_p - in_n) / gain - (pad_p - t1), referred to a - b, at the pins,
*                       pad_p 5 mV above t1
*   sense_gain_z_s0, sense_offset_z_mv  the same for sel 1 (rep against ext), rep - ext moved by the
*                       precision resistor at 2.000 +- 0.010 kohm
*   sense_tap_shift_mv  how far t1 falls when sel 3 reads it (idle minus read)
*   sense_pad_shift_mv  the same for pad_p
*   sense_rep_shift_mv  the same for rep at sel 1
*   sense_cm_pad_v, sense_cm_z_v  (in_p + in_n) / 2 at sel 3 and sel 1
* Figures (transient, clock held low): sense_settle_ns, the longest time from a select or swap edge
*   (vdd/2) until in_p - in_n stays within 0.4 mV (1 mV at a - b) of its value 990 ns later, over
*   three changes: idle -> sel 3 at 20 ns, swap 0 -> 1 at 1020 ns, sel 3 -> sel 1 at 2020 ns;
*   sense_settle_sel_ns, sense_settle_swap_ns, sense_settle_z_ns each change alone.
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
vpad pads vcc dc {-0.21*vcc+0.005}
rpad pads pad_p 37.5
cpad pad_p 0 200f
* ---- logic: sel 0 until 20 ns, sel 3 from 20 ns, swap from 1020 ns, sel 1 from 2020 ns
vsel0 sel0s 0 dc 0 pwl(0 0 20n 0 20.1n {vdd})
vsel1 sel1s 0 dc 0 pwl(0 0 20n 0 20.1n {vdd} 2020n {vdd} 2020.1n 0)
vsel2 sel2s 0 dc 0
vswap swaps 0 dc 0 pwl(0 0 1020n 0 1020.1n {vdd})
rsel0 sel0s sel0 100
rsel1 sel1s sel1 100
rsel2 sel2s sel2 100
rswap swaps swap 100
xdut pad_p rep ext t0 t1 t2 t3 sel0 sel1 sel2 swap in_p in_n vcc vdd vss tx_sense
* ---- the comparator as load, clock low
vclk clks 0 0
rclk clks clk 200
xcmp in_p in_n clk out_p out_n dec vdd vss tx_cmp
cop out_p 0 5f
con out_n 0 5f
cdec dec 0 5f
.control
set noaskquit
* ---- idle reference
op
let vtmp = v(vdd)
let vctmp = v(vcc)
let t1i = v(t1)
let padi = v(pad_p)
let repi = v(rep)
setplot const
let vh = op.vtmp
let vc = op.vctmp
let t1idle = op.t1i
let padidle = op.padi
let repidle = op.repi
* ---- sel 3 (pad_p against t1), swap 0 and 1
alter vsel0 dc = $&vh
alter vsel1 dc = $&vh
let sw = 0
while sw lt 2
  let vs = sw*vh
  alter vswap dc = $&vs
  let vp1 = -0.21*vc + 0.025
  alter vpad dc = $&vp1
  op
  let tmpd = v(in_p) - v(in_n)
  let tmpx = v(pad_p) - v(t1)
  setplot const
  let d1 = op.tmpd
  let x1 = op.tmpx
  let vp2 = -0.21*vc - 0.015
  alter vpad dc = $&vp2
  op
  let tmpd = v(in_p) - v(in_n)
  let tmpx = v(pad_p) - v(t1)
  setplot const
  let d2 = op.tmpd
  let x2 = op.tmpx
  let vp3 = -0.21*vc + 0.005
  alter vpad dc = $&vp3
  op
  let tmpd = v(in_p) - v(in_n)
  let tmpx = v(pad_p) - v(t1)
  let tmpt = v(t1)
  let tmpp = v(pad_p)
  let tmpc = (v(in_p) + v(in_n))/2
  setplot const
  let gain = (d1 - d2)/(x1 - x2)
  let offmv = (op.tmpd/gain - op.tmpx)*1000
  if sw eq 0
    let tshift = (t1idle - op.tmpt)*1000
    let pshift = (padidle - op.tmpp)*1000
    let cmpad = op.tmpc
    echo "sense_gain_pad_s0 = $&gain"
    echo "sense_offset_pad_mv = $&offmv"
    echo "sense_tap_shift_mv = $&tshift"
    echo "sense_pad_shift_mv = $&pshift"
    echo "sense_cm_pad_v = $&cmpad"
  else
    echo "sense_gain_pad_s1 = $&gain"
    echo "sense_offset_pad_s1_mv = $&offmv"
  end
  let sw = sw + 1
end
* ---- sel 1 (rep against ext), swap 0
alter vswap dc = 0
alter vsel1 dc = 0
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
let tmpc = (v(in_p) + v(in_n))/2
setplot const
let gain = (d1 - d2)/(x1 - x2)
let offmv = (op.tmpd/gain - op.tmpx)*1000
let rshift = (repidle - op.tmpr)*1000
let cmz = op.tmpc
echo "sense_gain_z_s0 = $&gain"
echo "sense_offset_z_mv = $&offmv"
echo "sense_rep_shift_mv = $&rshift"
echo "sense_cm_z_v = $&cmz"
* ---- transient: back to the dc values of the run (sel 0, swap 0, pad at t1 + 5 mV)
alter vsel0 dc = 0
alter vsel1 dc = 0
tran 0.5n 3020n
let vd = v(in_p) - v(in_n)
meas tran f1 find vd at=1010n
meas tran f2 find vd at=2010n
meas tran f3 find vd at=3010n
let e1 = abs(vd - f1)
let e2 = abs(vd - f2)
let e3 = abs(vd - f3)
meas tran ts1 when e1=0.0004 cross=last from=20n to=1010n
meas tran ts2 when e2=0.0004 cross=last from=1020n to=2010n
meas tran ts3 when e3=0.0004 cross=last from=2020n to=3010n
let s1 = (ts1 - 20.05n)*1e9
let s2 = (ts2 - 1020.05n)*1e9
let s3 = (ts3 - 2020.05n)*1e9
let sm = s1
if s2 gt sm
  let sm = s2
end
if s3 gt sm
  let sm = s3
end
echo "sense_settle_sel_ns = $&s1"
echo "sense_settle_swap_ns = $&s2"
echo "sense_settle_z_ns = $&s3"
echo "sense_settle_ns = $&sm"
quit
.endc
.end
