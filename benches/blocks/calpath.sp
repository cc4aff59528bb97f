* calpath: the whole read path (tx_sense into a clocked tx_cmp) deciding level 1's differential read,
* with swap 0 and 1: the flip point of each, referred to the pads' differential, and what their mean leaves
*
* Sources and loads: tx_ladder from vcc to vss; pad_p and pad_n (tx_drv's pads on the coils' stage
*   side) from DC sources at the stage side's common mode, vcc - 0.18 vcc (R_t S / 2 below vcc with the
*   trimmed S), plus and minus half the differential x_1 + x, x_1 = -0.06 vcc (level 1's target,
*   (t1 - t2) / 3 of the unloaded ladder), each through 37.5 ohm with 200 fF; rep and ext as bench
*   stand-ins (not read here); sel = 3 (level 1: pad_p, t2 on the p side, pad_n, t1 on the n side)
*   held; tx_cmp clocked at 80 MHz (0 .. vdd, 50 ps edges, through 200 ohm; first rise at 1 ns),
*   out_p loaded by 5 fF.
* Method: for swap 0 and 1 a bisection on x over +-64 mV, 11 steps (0.0625 mV; a result at an end of
*   the range stops the run), each an operating point and two clock periods (alterparam, reset, tran),
*   reading out_p after the second decision; the logic's decision is d = out_p xor swap ("a above b":
*   the pads' differential above its target).
* Figures
*   calpath_flip_s0_mv, calpath_flip_s1_mv  (pad_p - pad_n) - (t1 - t2) / 3, all measured at the pins
*                       while read, at which d flips, for swap 0 and 1: minus the path's offset,
*                       referred to the pads' differential (a - b of the level read)
*   calpath_offset_mv   half their difference (flip_s1 - flip_s0) / 2: the offset of sense path and
*                       comparator together, referred to the pads' differential
*   calpath_mean_mv     their mean: what the swapped pair of searches leaves (ideally 0)
.param x=0 swv=0
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
vss vss 0 0
xlad vcc vss t0 t1 t2 t3 tx_ladder
* rep and ext are not read at sel 3: their bench stand-ins (2 kohm to vcc, 200 uA sunk) only hold
* the off switches at their voltages
rrep vcc rep 2000
irep rep 0 200u
rext vcc ext 2000
iext ext 0 200u
vpadp padps vcc {-0.18*vcc+(-0.06*vcc+x)/2}
vpadn padns vcc {-0.18*vcc-(-0.06*vcc+x)/2}
rpadp padps pad_p 37.5
rpadn padns pad_n 37.5
cpadp pad_p 0 200f
cpadn pad_n 0 200f
vsel0 sel0s 0 {vdd}
vsel1 sel1s 0 {vdd}
vsel2 sel2s 0 0
vswap swaps 0 {swv*vdd}
rsel0 sel0s sel0 100
rsel1 sel1s sel1 100
rsel2 sel2s sel2 100
rswap swaps swap 100
xdut pad_p pad_n rep ext t0 t1 t2 t3 sel0 sel1 sel2 swap in_p in_n vcc vdd vss tx_sense
vclk clks 0 pulse(0 {vdd} 1n 50p 50p 6.2n 12.5n)
rclk clks clk 200
xcmp in_p in_n clk out_p out_n dec vdd vss tx_cmp
cop out_p 0 5f
con out_n 0 5f
cdec dec 0 5f
.control
set noaskquit
op
let vtmp = v(vdd)
let vh2 = vtmp/2
set vhalf = "$&vh2"
destroy all
set umv = _mv
foreach sw 0 1
  alterparam swv = $sw
  set lo = -0.064
  set hi = 0.064
  repeat 11
    let mid = ($lo + $hi)/2
    set mids = "$&mid"
    alterparam x = $mids
    reset
    tran 20p 20n
    meas tran dec find v(out_p) at=19.5n
    * d = out_p xor swap: a above b
    let d = 0
    if dec gt $vhalf
      let d = 1
    end
    if $sw eq 1
      let d = 1 - d
    end
    if d gt 0.5
      set hi = $mids
    else
      set lo = $mids
    end
    destroy all
  end
  * the pins at the flip point: one operating point at the final x
  let xf = ($lo + $hi)/2
  if abs(xf) gt 0.0637
    echo "calpath bench: the flip point is at the end of the +-64 mV range (swap $sw)"
    quit 1
  end
  set xfs = "$&xf"
  alterparam x = $xfs
  reset
  op
  let fl = (v(pad_p) - v(pad_n) - (v(t1) - v(t2))/3)*1000
  echo calpath_flip_s$sw$umv = $&fl
  set fl$sw = "$&fl"
  destroy all
end
let f0 = $fl0
let f1 = $fl1
let off = (f1 - f0)/2
let mn = (f0 + f1)/2
echo "calpath_offset_mv = $&off"
echo "calpath_mean_mv = $&mn"
quit
.endc
.end
