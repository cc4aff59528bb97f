* cmp: tx_cmp offset (bisection in one session), decision time and kickback at four input common modes
*
* Sources
*   in_p, in_n  DC at vcm +- vid/2, each through 240 kohm: the output resistance of tx_sense's divider
*               (1 Mohm split 0.6 : 0.4), so kickback and its recovery are those of the real path.
*   clk         80 MHz (160 MHz / 2), 0 .. vdd, 50 ps edges, through 200 ohm (a logic output); low
*               0 .. 5 ns (reset), then high for 6.2 ns of each 12.5 ns period.
* Load: out_p, out_n, dec 5 fF each (a flip-flop input of the logic).
* Method: for each vcm (0.60, 0.75, 0.85, 1.00 V) a bisection on vid over +-40 mV, 12 steps
*   (20 uV), each step an operating point and three clock periods (alterparam, reset, tran); the
*   decision read is out_p after the third decision (36 ns). Both ends of the range are run first
*   and must decide 0 at -40 mV and 1 at +40 mV (else the offset is out of the range and the run stops).
* Figures
*   cmp_offset_cmNNN_mv  in_p - in_n at which out_p flips (out_p = 1 above it), at vcm = NNN mV
*   cmp_offset_mv        the same at vcm = 0.85 V (the middle of the sense path's output range)
*   cmp_tdec_cmNNN_ns    clk rising (vdd/2) to the winning buffered latch node (dp or dn, vdd/2) in the
*                        third period, at 1 mV beyond the offset, the slower of the two signs
*   cmp_decision_ns      the largest cmp_tdec over the four common modes
*   cmp_kick_diff_mv     at vid = offset, vcm 0.85 V: the largest excursion of in_p - in_n from vid
*                        over the third period, at the comparator pins behind 240 kohm
*   cmp_kick_cm_mv       the same for (in_p + in_n) / 2 against vcm
*   cmp_ivdd_ua          mean vdd current over the third period at vid = offset, vcm 0.85 V
*   cmp_dec_delay_ns     clk rising (vdd/2) to dec rising (vdd/2) in the third period, at 1 mV beyond the
*                        offset, vcm 0.85 V, the slower of the two signs (the decided output, tx_cmp's dec)
*   cmp_dec_reset_v      dec at 29.9 ns (clk low: the latch in reset, before the third period), the
*                        larger of the two signs: must be near 0
*   cmp_dec_high_v       dec at 36.0 ns (clk high, decided), the smaller of the two signs: near vdd
*   cmp_dec_fall_ns      clk falling (vdd/2, end of the third period) to dec falling (vdd/2), the
*                        slower of the two signs: dec returns low in reset
.param vcm=0.85 vid=0
vdd vdd 0 {vdd}
vss vss 0 0
vip ips 0 {vcm+vid/2}
vin ins 0 {vcm-vid/2}
rip ips in_p 240k
rin ins in_n 240k
vclk clks 0 pulse(0 {vdd} 5n 50p 50p 6.2n 12.5n)
rclk clks clk 200
xdut in_p in_n clk out_p out_n dec vdd vss tx_cmp
cop out_p 0 5f
con out_n 0 5f
cdec dec 0 5f
.control
set noaskquit
op
let vtmp = v(vdd)
set vh = "$&vtmp"
let vh2 = vtmp/2
set vhalf = "$&vh2"
destroy all
set worst_td = 0
set umv = _mv
set uns = _ns
foreach tag 600 750 850 1000
  let cmvv = $tag/1000
  set cmv = "$&cmvv"
  alterparam vcm = $cmv
  * ends of the range: -40 mV must give 0, +40 mV must give 1
  alterparam vid = -0.04
  reset
  tran 20p 37n
  meas tran dlo find v(out_p) at=36n
  if dlo gt $vhalf
    echo "cmp bench: out_p = 1 at vid = -40 mV, vcm = $cmv: offset out of range"
    quit 1
  end
  destroy all
  alterparam vid = 0.04
  reset
  tran 20p 37n
  meas tran dhi find v(out_p) at=36n
  if dhi lt $vhalf
    echo "cmp bench: out_p = 0 at vid = +40 mV, vcm = $cmv: offset out of range"
    quit 1
  end
  destroy all
  set lo = -0.04
  set hi = 0.04
  repeat 12
    let mid = ($lo + $hi)/2
    set mids = "$&mid"
    alterparam vid = $mids
    reset
    tran 20p 37n
    meas tran dec find v(out_p) at=36n
    if dec gt $vhalf
      set hi = $mids
    else
      set lo = $mids
    end
    destroy all
  end
  let off = ($lo + $hi)/2
  let offmv = off*1000
  set offs = "$&off"
  echo cmp_offset_cm$tag$umv = $&offmv
  * decision time at 1 mV beyond the offset, both signs
  let vp = off + 0.001
  set vps = "$&vp"
  alterparam vid = $vps
  reset
  tran 5p 37n
  meas tran tdp trig v(clk) val=$vhalf rise=3 targ v(xdut.dp) val=$vhalf rise=3
  let tdpn = tdp*1e9
  set tdps = "$&tdpn"
  if $tag eq 850
    meas tran ddp trig v(clk) val=$vhalf rise=3 targ v(dec) val=$vhalf rise=3
    meas tran dfp trig v(clk) val=$vhalf fall=3 targ v(dec) val=$vhalf fall=3
    meas tran drp find v(dec) at=29.9n
    meas tran dhp find v(dec) at=36.0n
    let ddpn = ddp*1e9
    let dfpn = dfp*1e9
    set ddps = "$&ddpn"
    set dfps = "$&dfpn"
    set drps = "$&drp"
    set dhps = "$&dhp"
  end
  destroy all
  let vn = off - 0.001
  set vns = "$&vn"
  alterparam vid = $vns
  reset
  tran 5p 37n
  meas tran tdn trig v(clk) val=$vhalf rise=3 targ v(xdut.dn) val=$vhalf rise=3
  let tdnn = tdn*1e9
  if $tag eq 850
    meas tran ddn trig v(clk) val=$vhalf rise=3 targ v(dec) val=$vhalf rise=3
    meas tran dfn trig v(clk) val=$vhalf fall=3 targ v(dec) val=$vhalf fall=3
    meas tran drn find v(dec) at=29.9n
    meas tran dhn find v(dec) at=36.0n
    let ddw = ddn*1e9
    if $ddps gt ddw
      let ddw = $ddps
    end
    let dfw = dfn*1e9
    if $dfps gt dfw
      let dfw = $dfps
    end
    let drw = drn
    if $drps gt drw
      let drw = $drps
    end
    let dhw = dhn
    if $dhps lt dhw
      let dhw = $dhps
    end
    echo "cmp_dec_delay_ns = $&ddw"
    echo "cmp_dec_fall_ns = $&dfw"
    echo "cmp_dec_reset_v = $&drw"
    echo "cmp_dec_high_v = $&dhw"
  end
  let tdw = tdnn
  if $tdps gt tdnn
    let tdw = $tdps
  end
  echo cmp_tdec_cm$tag$uns = $&tdw
  if tdw gt $worst_td
    set worst_td = "$&tdw"
  end
  destroy all
  if $tag eq 850
    echo "cmp_offset_mv = $&offmv"
    alterparam vid = $offs
    reset
    tran 5p 42n
    let vd = v(in_p) - v(in_n) - $offs
    let vc = (v(in_p) + v(in_n))/2 - $cmv
    let ivdd = -i(vdd)
    meas tran kdmax max vd from=30n to=42n
    meas tran kdmin min vd from=30n to=42n
    meas tran kcmax max vc from=30n to=42n
    meas tran kcmin min vc from=30n to=42n
    meas tran iavg avg ivdd from=29.5n to=42n
    let kd = kdmax
    if abs(kdmin) gt kdmax
      let kd = abs(kdmin)
    end
    let kc = kcmax
    if abs(kcmin) gt kcmax
      let kc = abs(kcmin)
    end
    let kdmv = kd*1000
    let kcmv = kc*1000
    let iua = iavg*1e6
    echo "cmp_kick_diff_mv = $&kdmv"
    echo "cmp_kick_cm_mv = $&kcmv"
    echo "cmp_ivdd_ua = $&iua"
    destroy all
  end
end
echo "cmp_decision_ns = $worst_td"
quit
.endc
.end
