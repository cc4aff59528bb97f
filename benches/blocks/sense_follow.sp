* sense_follow: how long tx_sense takes to follow a step of the pads' differential with the select held (a code change)
*
* The logic's waits after a change of mc or lc (wait_code) must cover the output stage's own settle
* (the characterisation's code_settle_ns, at the pads) and the sense path following that step to the
* comparator's inputs, which this bench measures. The sources and loads are those of the sense bench:
*   t0..t3    a tx_ladder from vcc to vss
*   rep, ext  a tx_zrep at code z = 16 (z4 high through 100 ohm), ib 50 uA (1 Mohm in parallel; a bench
*             source: no tx_bias in this deck, whose ib_zr feeds it in the slice), the
*             precision resistor 2.000 kohm from ext to vcc
*   pad_p, pad_n  tx_drv's pads on the coils' stage side, each a source through 37.5 ohm (a pad's
*             Thevenin resistance with both terminations and the far end) with 200 fF (pad and ESD) on
*             the pad; they start at level 1's read, the stage side's common mode vcc - 0.18 vcc and the
*             differential x_1 + 5 mV (x_1 = -0.06 vcc, level 1's target), and step with 1 ns edges
*             (faster than the output stage itself)
*   in_p, in_n  tx_cmp, its clock held low (reset) through 200 ohm
*   sel0..2, swap  sel 3 (level 1's read: pad_p, t2 on the p side, pad_n, t1 on the n side), swap 0,
*             held: logic outputs at vdd / 0 through 100 ohm
* Steps (an MSB current step dI drops pad_p by (R_t + k) dI / 2 and pad_n by (R_t - k) dI / 2, R_t the
*   50 ohm termination and k = 25 ohm at a 100 ohm far end: pad_p by 37.5 ohm x dI, pad_n by 12.5 ohm x
*   dI, the differential by 25 ohm x dI): the step of the old bench's pad_p, 146 mV (16 codes of mc,
*   dI 3.9 mA, about 2.3 times the characterised plant files' second trial), with pad_n's share:
*   at 20 ns pad_p down by 146 mV and pad_n by 48.7 mV (the differential by 97.3 mV), at 1020 ns
*   back up, at 2020 ns down by half of each (73 mV, 24.3 mV: the lc step of the same size). A
*   linear path's time to an absolute band grows with the step, so the figures below are on the
*   long side for the logic's code wait.
* Figures (transient): sense_follow_ns, the longest time from a step's middle until in_p - in_n stays
* within 0.3 mV (1 mV of the pads' differential at the gain 0.3) of its value 990 ns later, over the
* three steps; sense_follow_mc_dn_ns, sense_follow_mc_up_ns, sense_follow_lc_ns each step alone.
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
* pad_p - vcc and pad_n - vcc: level 1's read plus 5 mV, then the three steps (1 ns edges)
vpadp padps vcc pwl(0 {-0.18*vcc+(-0.06*vcc+0.005)/2} 20n {-0.18*vcc+(-0.06*vcc+0.005)/2} 21n {-0.18*vcc+(-0.06*vcc+0.005)/2-0.146}
+ 1020n {-0.18*vcc+(-0.06*vcc+0.005)/2-0.146} 1021n {-0.18*vcc+(-0.06*vcc+0.005)/2} 2020n {-0.18*vcc+(-0.06*vcc+0.005)/2}
+ 2021n {-0.18*vcc+(-0.06*vcc+0.005)/2-0.073})
vpadn padns vcc pwl(0 {-0.18*vcc-(-0.06*vcc+0.005)/2} 20n {-0.18*vcc-(-0.06*vcc+0.005)/2} 21n {-0.18*vcc-(-0.06*vcc+0.005)/2-0.0487}
+ 1020n {-0.18*vcc-(-0.06*vcc+0.005)/2-0.0487} 1021n {-0.18*vcc-(-0.06*vcc+0.005)/2} 2020n {-0.18*vcc-(-0.06*vcc+0.005)/2}
+ 2021n {-0.18*vcc-(-0.06*vcc+0.005)/2-0.0243})
rpadp padps pad_p 37.5
rpadn padns pad_n 37.5
cpadp pad_p 0 200f
cpadn pad_n 0 200f
* ---- logic: sel 3, swap 0, held
vsel0 sel0s 0 {vdd}
vsel1 sel1s 0 {vdd}
vsel2 sel2s 0 0
vswap swaps 0 0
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
tran 0.5n 3020n $ 0.5 ns: the settle times to 1 ns
let vd = v(in_p) - v(in_n)
meas tran f1 find vd at=1010n
meas tran f2 find vd at=2010n
meas tran f3 find vd at=3010n
let e1 = abs(vd - f1)
let e2 = abs(vd - f2)
let e3 = abs(vd - f3)
meas tran ts1 when e1=0.0003 cross=last from=20n to=1010n
meas tran ts2 when e2=0.0003 cross=last from=1020n to=2010n
meas tran ts3 when e3=0.0003 cross=last from=2020n to=3010n
let s1 = (ts1 - 20.5n)*1e9
let s2 = (ts2 - 1020.5n)*1e9
let s3 = (ts3 - 2020.5n)*1e9
let sm = s1
if s2 gt sm
  let sm = s2
end
if s3 gt sm
  let sm = s3
end
echo "sense_follow_mc_dn_ns = $&s1"
echo "sense_follow_mc_up_ns = $&s2"
echo "sense_follow_lc_ns = $&s3"
echo "sense_follow_ns = $&sm"
quit
.endc
.end
