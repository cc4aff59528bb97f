* ladder: tx_ladder tap voltages, open and loaded by the sense path, their ratios and the levels they trim to
*
* Sources: top on vcc, bot on vss (the supplies, as in the slice).
* Load: each tap in turn carries 1 Mohm to vss, the DC load of tx_sense's divider while that tap is read
*   (its hv switch's resistance is under 1 % of it); the others carry none (rload = 1 Tohm).
* Figures
*   lad_tK_v        tap tK, unloaded (K = 0..3)
*   lad_dK_mv       drop of tap tK below vcc, unloaded
*   lad_dK_load_mv  the same while tK is read (1 Mohm on it)
*   lad_load_shift_tK_mv  loaded minus unloaded drop
*   lad_rK3         drop K over drop 3, loaded (ideal 3, 7/3, 5/3)
*   lad_r12         d1 / d2, loaded (ideal 1.4: equally spaced trimmed levels)
*   lad_im_ma, lad_il_ma  the MSB and LSB currents that the loop trims to, from the loaded d1 and d2 with
*                   ideal 50 ohm terminations and a 100 ohm far end: IM = (3 d1 - d2) / 100 ohm,
*                   IL = (3 d2 - d1) / 100 ohm
*   lad_outer_mv, lad_inner_mv  the trimmed differential levels (d1 + d2) / 2 and d1 - d2 (ideal 3 : 1)
*   lad_rlm         level spacing ratio: inner step 2 (d1 - d2) over outer step (d1 + d2)/2 - (d1 - d2),
*                   the smaller over the larger
*   lad_i_ua        ladder current from vcc
vcc vcc 0 {vcc}
vss vss 0 0
xdut vcc vss t0 t1 t2 t3 tx_ladder
rl0 t0 0 1e12
rl1 t1 0 1e12
rl2 t2 0 1e12
rl3 t3 0 1e12
.control
set noaskquit
* open taps first, then each tap loaded in turn; results kept in the const plot
setplot const
let dop = vector(4)
let dld = vector(4)
let iua = 0
op
let tmp0 = (v(vcc) - v(t0))*1000
let tmp1 = (v(vcc) - v(t1))*1000
let tmp2 = (v(vcc) - v(t2))*1000
let tmp3 = (v(vcc) - v(t3))*1000
let a0 = v(t0)
let a1 = v(t1)
let a2 = v(t2)
let a3 = v(t3)
echo "lad_t0_v = $&a0"
echo "lad_t1_v = $&a1"
echo "lad_t2_v = $&a2"
echo "lad_t3_v = $&a3"
let itmp = -i(vcc)*1e6
setplot const
let dop[0] = op.tmp0
let dop[1] = op.tmp1
let dop[2] = op.tmp2
let dop[3] = op.tmp3
let iua = op.itmp
let k = 0
while k lt 4
  alter rl$&k = 1e6
  op
  let tmp = (v(vcc) - v(t$&k))*1000
  setplot const
  let dld[k] = op.tmp
  alter rl$&k = 1e12
  let k = k + 1
end
let d0 = dop[0]
let d1 = dop[1]
let d2 = dop[2]
let d3 = dop[3]
let l0 = dld[0]
let l1 = dld[1]
let l2 = dld[2]
let l3 = dld[3]
let s0 = l0 - d0
let s1 = l1 - d1
let s2 = l2 - d2
let s3 = l3 - d3
echo "lad_d0_mv = $&d0"
echo "lad_d1_mv = $&d1"
echo "lad_d2_mv = $&d2"
echo "lad_d3_mv = $&d3"
echo "lad_d0_load_mv = $&l0"
echo "lad_d1_load_mv = $&l1"
echo "lad_d2_load_mv = $&l2"
echo "lad_d3_load_mv = $&l3"
echo "lad_load_shift_t0_mv = $&s0"
echo "lad_load_shift_t1_mv = $&s1"
echo "lad_load_shift_t2_mv = $&s2"
echo "lad_load_shift_t3_mv = $&s3"
echo "lad_i_ua = $&iua"
let r03 = l0/l3
let r13 = l1/l3
let r23 = l2/l3
let r12 = l1/l2
let im = (3*l1 - l2)/100
let il = (3*l2 - l1)/100
let outer = (l1 + l2)/2
let inner = l1 - l2
let stin = 2*inner
let stout = outer - inner
let rlm = stin/stout
if stout lt stin
  let rlm = stout/stin
end
echo "lad_r03 = $&r03"
echo "lad_r13 = $&r13"
echo "lad_r23 = $&r23"
echo "lad_r12 = $&r12"
echo "lad_im_ma = $&im"
echo "lad_il_ma = $&il"
echo "lad_outer_mv = $&outer"
echo "lad_inner_mv = $&inner"
echo "lad_rlm = $&rlm"
quit
.endc
.end
