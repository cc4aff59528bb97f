* sense_follow: how long tx_sense takes to follow a step of pad_p with the select held (a code change)
*
* The logic's waits after a change of mc or lc (wait_code) must cover the output stage's own settle
* (the characterisation's code_settle_ns, at pad_p) and the sense path following that step to the
* comparator's inputs, which this bench measures. The sources and loads are those of the sense bench:
*   t0..t3    a tx_ladder from vcc to vss
*   rep, ext  a tx_zrep at code z = 16 (z4 high through 100 ohm), ib 50 uA (1 Mohm in parallel; a bench
*             source: no tx_bias in this deck, whose ib_zr feeds it in the slice), the
*             precision resistor 2.000 kohm from ext to vcc
*   pad_p     the pad's static level, a source through 37.5 ohm (the pad's Thevenin resistance with
*             both terminations and the far end), 200 fF (pad and ESD) on the pad; it starts at level
*             1's target plus 5 mV and steps with 1 ns edges (faster than the output stage itself)
*   in_p, in_n  tx_cmp, its clock held low (reset) through 200 ohm
*   sel0..2, swap  sel 3 (pad_p against t1), swap 0, held: logic outputs at vdd / 0 through 100 ohm
* Steps of pad_p (the largest code steps a search makes with the select held: the second trial
* moves a code by 16): at 20 ns down by 146 mV, at 1020 ns back up, at 2020 ns down by 73 mV
*   (16 codes of an earlier estimate, 9.1 mV a code of mc and 4.6 mV of lc at pad_p). The
*   characterised plant files (tests/cases/plant_<corner>.json, written by the model bench on
*   870194e) step by less: at tt 3.89 mV a code of mc at pad_p (level 1) and 1.95 mV of lc (level 0)
*   at code 32, 3.85 and 1.92 near code 40, up to 6.4 and 3.2 mV at code 0; the second trial moves
*   pad_p by 61.5 .. 63.4 mV (mc, 32 to 48 or 16) and 30.7 .. 31.7 mV (lc) at tt, 59.1 .. 64.7 and
*   29.5 .. 32.3 mV over tt, ss, ff and ss_cold (read from those files). The steps here are kept,
*   2.3 times those: a linear path's time to an absolute band grows with the step, so the figures
*   below are on the long side for the logic's code wait.
* Figures (transient): sense_follow_ns, the longest time from a step's middle until in_p - in_n stays
* within 0.4 mV (1 mV at a - b) of its value 990 ns later, over the three steps; sense_follow_mc_dn_ns,
* sense_follow_mc_up_ns, sense_follow_lc_ns each step alone.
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
* pad_p - vcc: level 1's target plus 5 mV, then the three steps (1 ns edges)
vpad pads vcc pwl(0 {-0.21*vcc+0.005} 20n {-0.21*vcc+0.005} 21n {-0.21*vcc+0.005-0.146}
+ 1020n {-0.21*vcc+0.005-0.146} 1021n {-0.21*vcc+0.005} 2020n {-0.21*vcc+0.005}
+ 2021n {-0.21*vcc+0.005-0.073})
rpad pads pad_p 37.5
cpad pad_p 0 200f
* ---- logic: sel 3, swap 0, held
vsel0 sel0s 0 {vdd}
vsel1 sel1s 0 {vdd}
vsel2 sel2s 0 0
vswap swaps 0 0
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
tran 0.5n 3020n $ 0.5 ns: the settle times to 1 ns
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
