* ladder: tx_ladder tap voltages, open and loaded by the differential read, the targets they give and the levels they trim to
*
* Sources: top on vcc, bot on vss (the supplies, as in the slice).
* Load: the read of level L (sel 2 + L, swap 0) puts tx_sense's tap leg on two taps at once, t_(3-L) on
*   the p side (with pad_p) and t_L on the n side (with pad_n). Seen from its tap, a leg is R_b = 750 kohm
*   (30 of tx_sense's 25 kohm units) to the side's output, whose Thevenin source without R_b is
*   1 / (g_a + g_g) = R_a || R_g = 83.33 kohm at a third of that side's pad (g_a / (g_a + g_g) = 3 / 9):
*   833.3 kohm to v(pad) / 3. The pads sit at the stage
*   side's common mode 0.82 vcc plus and minus half level L's target x_L = -0.18, -0.06, +0.06, +0.18 vcc
*   (pad_p 0.82 vcc + x_L / 2, pad_n 0.82 vcc - x_L / 2); the tap switch's resistance (a few kohm) is
*   left out (under 1 % of the leg). Taps not read carry 1 Tohm.
* Figures
*   lad_tK_v          tap tK, unloaded (K = 0..3)
*   lad_dK_mv         drop of tap tK below vcc, unloaded
*   lad_dK_read_mv    the same while tK is read (by level K's read or, the same tap, by level 3 - K's: the
*                     one taken here is level min(K, 3 - K)'s, the trimmed levels 0 and 1)
*   lad_shift_tK_mv   read minus unloaded drop
*   lad_x_lL_mv       level L's target, (t_L - t_(3-L)) / 3 at the pins while level L is read (L = 0..3)
*   lad_x_open_lL_mv  the same unloaded
*   lad_r01           lad_x_l0 / lad_x_l1 (ideal 3: equally spaced levels)
*   lad_r32           lad_x_l3 / lad_x_l2 (ideal 3)
*   lad_rlm           level spacing ratio of the four targets read: the smallest of the three steps
*                     x_1 - x_0, x_2 - x_1, x_3 - x_2 over the largest
*   lad_im_ma, lad_il_ma  the MSB and LSB currents that the trim gives at a 100 ohm far end with ideal
*                     50 ohm terminations (k = 25 ohm, no coils): k S = -x_0, k D = -x_1 read, IM = (S + D) / 2,
*                     IL = (S - D) / 2
*   lad_i_ua          ladder current from vcc
vcc vcc 0 {vcc}
vss vss 0 0
xdut vcc vss t0 t1 t2 t3 tx_ladder
* the tap legs: 833.3 kohm to a source at a third of the pad on the leg's side (values set per read)
vl0 s0 0 0
vl1 s1 0 0
vl2 s2 0 0
vl3 s3 0 0
rl0 t0 s0 1e12
rl1 t1 s1 1e12
rl2 t2 s2 1e12
rl3 t3 s3 1e12
.control
set noaskquit
set umv = _mv
op
let vctmp = v(vcc)
let o0 = v(t0)
let o1 = v(t1)
let o2 = v(t2)
let o3 = v(t3)
let itmp = -i(vcc)*1e6
echo "lad_t0_v = $&o0"
echo "lad_t1_v = $&o1"
echo "lad_t2_v = $&o2"
echo "lad_t3_v = $&o3"
setplot const
let vc = op.vctmp
let iua = op.itmp
let to0 = op.o0
let to1 = op.o1
let to2 = op.o2
let to3 = op.o3
let d0 = (vc - to0)*1000
let d1 = (vc - to1)*1000
let d2 = (vc - to2)*1000
let d3 = (vc - to3)*1000
echo "lad_d0_mv = $&d0"
echo "lad_d1_mv = $&d1"
echo "lad_d2_mv = $&d2"
echo "lad_d3_mv = $&d3"
echo "lad_i_ua = $&iua"
* ---- each level's read: t_L (n side, with pad_n) and t_(3-L) (p side, with pad_p) loaded
foreach lv 0 1 2 3
  let lnum = $lv
  let mnum = 3 - lnum
  set ms = "$&mnum"
  let xl = (lnum - 1.5)*0.12*vc
  let vpn = (0.82*vc - xl/2)/3
  let vpp = (0.82*vc + xl/2)/3
  alter vl$lv dc = $&vpn
  alter vl$ms dc = $&vpp
  alter rl$lv = 833.33e3
  alter rl$ms = 833.33e3
  op
  let tmpl = v(t$lv)
  let tmpm = v(t$ms)
  setplot const
  let xr = (op.tmpl - op.tmpm)/3*1000
  let xo = (to$lv - to$ms)/3*1000
  echo "lad_x_l$lv$umv = $&xr"
  echo "lad_x_open_l$lv$umv = $&xo"
  let xr$lv = xr
  if lnum lt 2
    let dl = (vc - op.tmpl)*1000
    let dm = (vc - op.tmpm)*1000
    let sl = dl - d$lv
    let sm = dm - d$ms
    echo "lad_d{$lv}_read_mv = $&dl"
    echo "lad_d{$ms}_read_mv = $&dm"
    echo "lad_shift_t{$lv}_mv = $&sl"
    echo "lad_shift_t{$ms}_mv = $&sm"
  end
  alter rl$lv = 1e12
  alter rl$ms = 1e12
end
let r01 = xr0/xr1
let r32 = xr3/xr2
echo "lad_r01 = $&r01"
echo "lad_r32 = $&r32"
let st1 = xr1 - xr0
let st2 = xr2 - xr1
let st3 = xr3 - xr2
let smin = st1
let smax = st1
if st2 lt smin
  let smin = st2
end
if st3 lt smin
  let smin = st3
end
if st2 gt smax
  let smax = st2
end
if st3 gt smax
  let smax = st3
end
let rlm = smin/smax
echo "lad_rlm = $&rlm"
let sk = -xr0/25
let dk = -xr1/25
let im = (sk + dk)/2
let il = (sk - dk)/2
echo "lad_im_ma = $&im"
echo "lad_il_ma = $&il"
quit
.endc
.end
