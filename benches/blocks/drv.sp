* drv: tx_drv with its two tx_esd, three tx_idac tails, PAM4 staircase and a 10.24 GBd pattern
*
* Sources
*   m, l, tm, tl  PWL at D levels (vcc high, vcc - 0.3 V low), referred to vcc, 25 ps linear edges,
*                 each through 150 ohm (the CML selector's output resistance). First 16 steps of
*                 1.5 ns: every combination of (m, l, tm, tl), main (m, l) in the order
*                 00, 11, 10, 01 (L = 0, 3, 2, 1; L = 2 m + l) under each tap state; then 48 symbols at 10.24 GBd (UI 97.65625 ps)
*                 with tm, tl the previous symbol (the tap sends symbol n - 1 in UI n).
*   iref x3       50 uA bench references, each with 1 Mohm in parallel (the source impedance).
*   codes         MSB DAC 48, LSB DAC 48, tap DAC 15 (c0..c3 high, c4, c5 low), termination z = 16
*                 (z4 high), sleep low: DC sources at 0 or vdd through 100 ohm.
* Load: each drv pad through a tx_esd to a bench pad; the bench pads are joined by 100 ohm
*   (the far-end receiver's differential termination, no common-mode path: the drv's own
*   terminations set the common mode).
* Figures
*   lev0_mv .. lev3_mv   differential bench-pad level, steps with tm = m and tl = l (a long run of
*                        one symbol, the tap at code 15 subtracting), mean over the last 0.45 ns
*   lsb_msb_ratio        LSB step over MSB step, both averaged over the other bit, tap held
*   drv_rise_ps          20-80 % of the step L0 -> L3 with the tap held (the largest step)
*   zout_ohm             single-ended output impedance at pad_p (bench pad), far end opened,
*                        from an .ac current injection at 10 MHz
*   ivcc_ma, ivdd_ma     mean supply currents over the 10.24 GBd pattern
*   vce_min_v, vce_max_v, vbe_max_v   over the whole run, the output HBTs (MSB, LSB, both taps)
*   aux_vce_min_v, aux_vce_max_v, aux_vbe_max_v   the same for the pre-drivers and followers
*   tail_vds_min_v, tail_vds_max_v   the MSB tail NMOS
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
vss vss 0 0
* ---- DAC references and codes
iirm 0 irmb 50u
iirl 0 irlb 50u
iirt 0 irtb 50u
rirm irmb 0 1meg
rirl irlb 0 1meg
rirt irtb 0 1meg
rirmw irmb irm 1
rirlw irlb irl 1
rirtw irtb irt 1
vhi his 0 {vdd}
rhi his hi 100
rlo lo 0 100
xdacm lo lo lo lo hi hi irm ibm vdd vss tx_idac
xdacl lo lo lo lo hi hi irl ibl vdd vss tx_idac
xdact hi hi hi hi lo lo irt ibt vdd vss tx_idac
* ---- data sources (vcc-referred PWL) through 150 ohm
vmp m_ps vcc pwl(
+ 0.000p -0.3 1500.000p -0.3 1525.000p 0 4500.000p 0 4525.000p -0.3 7500.000p -0.3
+ 7525.000p 0 10500.000p 0 10525.000p -0.3 13500.000p -0.3 13525.000p 0 16500.000p 0
+ 16525.000p -0.3 19500.000p -0.3 19525.000p 0 22500.000p 0 22525.000p -0.3 24097.656p -0.3
+ 24122.656p 0 24195.312p 0 24220.312p -0.3 24292.969p -0.3 24317.969p 0 24488.281p 0
+ 24513.281p -0.3 24683.594p -0.3 24708.594p 0 24781.250p 0 24806.250p -0.3 24878.906p -0.3
+ 24903.906p 0 25171.875p 0 25196.875p -0.3 25367.188p -0.3 25392.188p 0 25464.844p 0
+ 25489.844p -0.3 25562.500p -0.3 25587.500p 0 25757.812p 0 25782.812p -0.3 26539.062p -0.3
+ 26564.062p 0 26636.719p 0 26661.719p -0.3 26734.375p -0.3 26759.375p 0 26832.031p 0
+ 26857.031p -0.3 27027.344p -0.3 27052.344p 0 27125.000p 0 27150.000p -0.3 27320.312p -0.3
+ 27345.312p 0 27613.281p 0 27638.281p -0.3 27710.938p -0.3 27735.938p 0 27906.250p 0
+ 27931.250p -0.3 28003.906p -0.3 28028.906p 0 28492.188p 0 28517.188p -0.3 28589.844p -0.3
+ 28614.844p 0
+ )
vmn m_ns vcc pwl(
+ 0.000p 0 1500.000p 0 1525.000p -0.3 4500.000p -0.3 4525.000p 0 7500.000p 0
+ 7525.000p -0.3 10500.000p -0.3 10525.000p 0 13500.000p 0 13525.000p -0.3 16500.000p -0.3
+ 16525.000p 0 19500.000p 0 19525.000p -0.3 22500.000p -0.3 22525.000p 0 24097.656p 0
+ 24122.656p -0.3 24195.312p -0.3 24220.312p 0 24292.969p 0 24317.969p -0.3 24488.281p -0.3
+ 24513.281p 0 24683.594p 0 24708.594p -0.3 24781.250p -0.3 24806.250p 0 24878.906p 0
+ 24903.906p -0.3 25171.875p -0.3 25196.875p 0 25367.188p 0 25392.188p -0.3 25464.844p -0.3
+ 25489.844p 0 25562.500p 0 25587.500p -0.3 25757.812p -0.3 25782.812p 0 26539.062p 0
+ 26564.062p -0.3 26636.719p -0.3 26661.719p 0 26734.375p 0 26759.375p -0.3 26832.031p -0.3
+ 26857.031p 0 27027.344p 0 27052.344p -0.3 27125.000p -0.3 27150.000p 0 27320.312p 0
+ 27345.312p -0.3 27613.281p -0.3 27638.281p 0 27710.938p 0 27735.938p -0.3 27906.250p -0.3
+ 27931.250p 0 28003.906p 0 28028.906p -0.3 28492.188p -0.3 28517.188p 0 28589.844p 0
+ 28614.844p -0.3
+ )
vlp l_ps vcc pwl(
+ 0.000p -0.3 1500.000p -0.3 1525.000p 0 3000.000p 0 3025.000p -0.3 4500.000p -0.3
+ 4525.000p 0 6000.000p 0 6025.000p -0.3 7500.000p -0.3 7525.000p 0 9000.000p 0
+ 9025.000p -0.3 10500.000p -0.3 10525.000p 0 12000.000p 0 12025.000p -0.3 13500.000p -0.3
+ 13525.000p 0 15000.000p 0 15025.000p -0.3 16500.000p -0.3 16525.000p 0 18000.000p 0
+ 18025.000p -0.3 19500.000p -0.3 19525.000p 0 21000.000p 0 21025.000p -0.3 22500.000p -0.3
+ 22525.000p 0 24000.000p 0 24025.000p -0.3 24097.656p -0.3 24122.656p 0 24195.312p 0
+ 24220.312p -0.3 24292.969p -0.3 24317.969p 0 24488.281p 0 24513.281p -0.3 24585.938p -0.3
+ 24610.938p 0 24683.594p 0 24708.594p -0.3 24781.250p -0.3 24806.250p 0 24878.906p 0
+ 24903.906p -0.3 24976.562p -0.3 25001.562p 0 25171.875p 0 25196.875p -0.3 25464.844p -0.3
+ 25489.844p 0 25562.500p 0 25587.500p -0.3 25757.812p -0.3 25782.812p 0 26343.750p 0
+ 26368.750p -0.3 26441.406p -0.3 26466.406p 0 26539.062p 0 26564.062p -0.3 26734.375p -0.3
+ 26759.375p 0 26929.688p 0 26954.688p -0.3 27125.000p -0.3 27150.000p 0 27222.656p 0
+ 27247.656p -0.3 27417.969p -0.3 27442.969p 0 27710.938p 0 27735.938p -0.3 27906.250p -0.3
+ 27931.250p 0 28199.219p 0 28224.219p -0.3 28296.875p -0.3 28321.875p 0 28394.531p 0
+ 28419.531p -0.3
+ )
vln l_ns vcc pwl(
+ 0.000p 0 1500.000p 0 1525.000p -0.3 3000.000p -0.3 3025.000p 0 4500.000p 0
+ 4525.000p -0.3 6000.000p -0.3 6025.000p 0 7500.000p 0 7525.000p -0.3 9000.000p -0.3
+ 9025.000p 0 10500.000p 0 10525.000p -0.3 12000.000p -0.3 12025.000p 0 13500.000p 0
+ 13525.000p -0.3 15000.000p -0.3 15025.000p 0 16500.000p 0 16525.000p -0.3 18000.000p -0.3
+ 18025.000p 0 19500.000p 0 19525.000p -0.3 21000.000p -0.3 21025.000p 0 22500.000p 0
+ 22525.000p -0.3 24000.000p -0.3 24025.000p 0 24097.656p 0 24122.656p -0.3 24195.312p -0.3
+ 24220.312p 0 24292.969p 0 24317.969p -0.3 24488.281p -0.3 24513.281p 0 24585.938p 0
+ 24610.938p -0.3 24683.594p -0.3 24708.594p 0 24781.250p 0 24806.250p -0.3 24878.906p -0.3
+ 24903.906p 0 24976.562p 0 25001.562p -0.3 25171.875p -0.3 25196.875p 0 25464.844p 0
+ 25489.844p -0.3 25562.500p -0.3 25587.500p 0 25757.812p 0 25782.812p -0.3 26343.750p -0.3
+ 26368.750p 0 26441.406p 0 26466.406p -0.3 26539.062p -0.3 26564.062p 0 26734.375p 0
+ 26759.375p -0.3 26929.688p -0.3 26954.688p 0 27125.000p 0 27150.000p -0.3 27222.656p -0.3
+ 27247.656p 0 27417.969p 0 27442.969p -0.3 27710.938p -0.3 27735.938p 0 27906.250p 0
+ 27931.250p -0.3 28199.219p -0.3 28224.219p 0 28296.875p 0 28321.875p -0.3 28394.531p -0.3
+ 28419.531p 0
+ )
vtmp tm_ps vcc pwl(
+ 0.000p -0.3 12000.000p -0.3 12025.000p 0 24000.000p 0 24025.000p -0.3 24195.312p -0.3
+ 24220.312p 0 24292.969p 0 24317.969p -0.3 24390.625p -0.3 24415.625p 0 24585.938p 0
+ 24610.938p -0.3 24781.250p -0.3 24806.250p 0 24878.906p 0 24903.906p -0.3 24976.562p -0.3
+ 25001.562p 0 25269.531p 0 25294.531p -0.3 25464.844p -0.3 25489.844p 0 25562.500p 0
+ 25587.500p -0.3 25660.156p -0.3 25685.156p 0 25855.469p 0 25880.469p -0.3 26636.719p -0.3
+ 26661.719p 0 26734.375p 0 26759.375p -0.3 26832.031p -0.3 26857.031p 0 26929.688p 0
+ 26954.688p -0.3 27125.000p -0.3 27150.000p 0 27222.656p 0 27247.656p -0.3 27417.969p -0.3
+ 27442.969p 0 27710.938p 0 27735.938p -0.3 27808.594p -0.3 27833.594p 0 28003.906p 0
+ 28028.906p -0.3 28101.562p -0.3 28126.562p 0 28589.844p 0 28614.844p -0.3
+ )
vtmn tm_ns vcc pwl(
+ 0.000p 0 12000.000p 0 12025.000p -0.3 24000.000p -0.3 24025.000p 0 24195.312p 0
+ 24220.312p -0.3 24292.969p -0.3 24317.969p 0 24390.625p 0 24415.625p -0.3 24585.938p -0.3
+ 24610.938p 0 24781.250p 0 24806.250p -0.3 24878.906p -0.3 24903.906p 0 24976.562p 0
+ 25001.562p -0.3 25269.531p -0.3 25294.531p 0 25464.844p 0 25489.844p -0.3 25562.500p -0.3
+ 25587.500p 0 25660.156p 0 25685.156p -0.3 25855.469p -0.3 25880.469p 0 26636.719p 0
+ 26661.719p -0.3 26734.375p -0.3 26759.375p 0 26832.031p 0 26857.031p -0.3 26929.688p -0.3
+ 26954.688p 0 27125.000p 0 27150.000p -0.3 27222.656p -0.3 27247.656p 0 27417.969p 0
+ 27442.969p -0.3 27710.938p -0.3 27735.938p 0 27808.594p 0 27833.594p -0.3 28003.906p -0.3
+ 28028.906p 0 28101.562p 0 28126.562p -0.3 28589.844p -0.3 28614.844p 0
+ )
vtlp tl_ps vcc pwl(
+ 0.000p -0.3 6000.000p -0.3 6025.000p 0 12000.000p 0 12025.000p -0.3 18000.000p -0.3
+ 18025.000p 0 24097.656p 0 24122.656p -0.3 24195.312p -0.3 24220.312p 0 24292.969p 0
+ 24317.969p -0.3 24390.625p -0.3 24415.625p 0 24585.938p 0 24610.938p -0.3 24683.594p -0.3
+ 24708.594p 0 24781.250p 0 24806.250p -0.3 24878.906p -0.3 24903.906p 0 24976.562p 0
+ 25001.562p -0.3 25074.219p -0.3 25099.219p 0 25269.531p 0 25294.531p -0.3 25562.500p -0.3
+ 25587.500p 0 25660.156p 0 25685.156p -0.3 25855.469p -0.3 25880.469p 0 26441.406p 0
+ 26466.406p -0.3 26539.062p -0.3 26564.062p 0 26636.719p 0 26661.719p -0.3 26832.031p -0.3
+ 26857.031p 0 27027.344p 0 27052.344p -0.3 27222.656p -0.3 27247.656p 0 27320.312p 0
+ 27345.312p -0.3 27515.625p -0.3 27540.625p 0 27808.594p 0 27833.594p -0.3 28003.906p -0.3
+ 28028.906p 0 28296.875p 0 28321.875p -0.3 28394.531p -0.3 28419.531p 0 28492.188p 0
+ 28517.188p -0.3
+ )
vtln tl_ns vcc pwl(
+ 0.000p 0 6000.000p 0 6025.000p -0.3 12000.000p -0.3 12025.000p 0 18000.000p 0
+ 18025.000p -0.3 24097.656p -0.3 24122.656p 0 24195.312p 0 24220.312p -0.3 24292.969p -0.3
+ 24317.969p 0 24390.625p 0 24415.625p -0.3 24585.938p -0.3 24610.938p 0 24683.594p 0
+ 24708.594p -0.3 24781.250p -0.3 24806.250p 0 24878.906p 0 24903.906p -0.3 24976.562p -0.3
+ 25001.562p 0 25074.219p 0 25099.219p -0.3 25269.531p -0.3 25294.531p 0 25562.500p 0
+ 25587.500p -0.3 25660.156p -0.3 25685.156p 0 25855.469p 0 25880.469p -0.3 26441.406p -0.3
+ 26466.406p 0 26539.062p 0 26564.062p -0.3 26636.719p -0.3 26661.719p 0 26832.031p 0
+ 26857.031p -0.3 27027.344p -0.3 27052.344p 0 27222.656p 0 27247.656p -0.3 27320.312p -0.3
+ 27345.312p 0 27515.625p 0 27540.625p -0.3 27808.594p -0.3 27833.594p 0 28003.906p 0
+ 28028.906p -0.3 28296.875p -0.3 28321.875p 0 28394.531p 0 28419.531p -0.3 28492.188p -0.3
+ 28517.188p 0
+ )
rmp m_ps m_p 150
rmn m_ns m_n 150
rlp l_ps l_p 150
rln l_ns l_n 150
rtmp tm_ps tm_p 150
rtmn tm_ns tm_n 150
rtlp tl_ps tl_p 150
rtln tl_ns tl_n 150
* ---- the stage, its ESD and the far-end termination
xdrv pad_p pad_n m_p m_n l_p l_n tm_p tm_n tl_p tl_n ibm ibl ibt lo lo lo lo hi lo vcc vdd vss tx_drv
xesdp padb_p pad_p vcc vss tx_esd
xesdn padb_n pad_n vcc vss tx_esd
rload padb_p padb_n 100
* zout test injection, zero except in the .ac run
iinj 0 padb_p dc 0 ac 1
.control
* 0.5 ps steps: 1/200 UI, 1/50 of an edge
tran 0.5p 28.7n
let vd = v(padb_p) - v(padb_n)
* levels of the four held symbols (tm = m, tl = l): steps 0 (L0), 7 (L1), 10 (L2), 13 (L3),
* each step 1.5 ns long, mean over its last 0.45 ns
meas tran lev0_v avg vd from=1.05n to=1.5n
meas tran lev1_v avg vd from=11.55n to=12.0n
meas tran lev2_v avg vd from=16.05n to=16.5n
meas tran lev3_v avg vd from=20.55n to=21.0n
* tap held at 00: (m, l) = 00 (step 0), 11 (1), 10 (2), 01 (3)
meas tran a00_v avg vd from=1.05n to=1.5n
meas tran a11_v avg vd from=2.55n to=3.0n
meas tran a10_v avg vd from=4.05n to=4.5n
meas tran a01_v avg vd from=5.55n to=6.0n
let lsb_step = ((a11_v - a10_v) + (a01_v - a00_v))/2
let msb_step = ((a10_v - a00_v) + (a11_v - a01_v))/2
let lsb_msb_ratio = lsb_step/msb_step
* rise of the L0 -> L3 step at 1.5 ns
let v20 = a00_v + 0.2*(a11_v - a00_v)
let v80 = a00_v + 0.8*(a11_v - a00_v)
meas tran t20_s when vd=$&v20 rise=1 from=1.4n
meas tran t80_s when vd=$&v80 rise=1 from=1.4n
let drv_rise_ps = (t80_s - t20_s)*1e12
* supply currents over the fast pattern
meas tran ivcc_a avg i(vcc) from=24n to=28.6n
meas tran ivdd_a avg i(vdd) from=24n to=28.6n
let ivcc_ma = -ivcc_a*1e3
let ivdd_ma = -ivdd_a*1e3
* headroom of the output HBTs over the run
let vce_mon = v(pad_p) - v(xdrv.eom)
let vce_mop = v(pad_n) - v(xdrv.eom)
let vce_lon = v(pad_p) - v(xdrv.eol)
let vce_lop = v(pad_n) - v(xdrv.eol)
let vce_tmp = v(pad_p) - v(xdrv.eotm)
let vce_tmn = v(pad_n) - v(xdrv.eotm)
let vce_tlp = v(pad_p) - v(xdrv.eotl)
let vce_tln = v(pad_n) - v(xdrv.eotl)
let vce_min_v = min(min(min(vecmin(vce_mon),vecmin(vce_mop)),min(vecmin(vce_lon),vecmin(vce_lop))),min(min(vecmin(vce_tmp),vecmin(vce_tmn)),min(vecmin(vce_tlp),vecmin(vce_tln))))
let vce_max_v = max(max(max(vecmax(vce_mon),vecmax(vce_mop)),max(vecmax(vce_lon),vecmax(vce_lop))),max(max(vecmax(vce_tmp),vecmax(vce_tmn)),max(vecmax(vce_tlp),vecmax(vce_tln))))
let vbe_mp = v(xdrv.ypm) - v(xdrv.eom)
let vbe_mn = v(xdrv.ynm) - v(xdrv.eom)
let vbe_lp = v(xdrv.ypl) - v(xdrv.eol)
let vbe_ln = v(xdrv.ynl) - v(xdrv.eol)
let vbe_tmp = v(xdrv.yptm) - v(xdrv.eotm)
let vbe_tmn = v(xdrv.yntm) - v(xdrv.eotm)
let vbe_tlp = v(xdrv.yptl) - v(xdrv.eotl)
let vbe_tln = v(xdrv.yntl) - v(xdrv.eotl)
let vbe_max_v = max(max(max(vecmax(vbe_mp),vecmax(vbe_mn)),max(vecmax(vbe_lp),vecmax(vbe_ln))),max(max(vecmax(vbe_tmp),vecmax(vbe_tmn)),max(vecmax(vbe_tlp),vecmax(vbe_tln))))
* headroom of the pre-drivers and emitter followers (all four inputs), and the MSB tail NMOS VDS
let auxmin = 10
let auxmax = 0
let auxvbe = 0
foreach g m l tm tl
  let vca = v(xdrv.yn$g) - v(xdrv.ep$g)
  let vcb = v(xdrv.yp$g) - v(xdrv.ep$g)
  let auxmin = min(auxmin, min(vecmin(vca), vecmin(vcb)))
  let auxmax = max(auxmax, max(vecmax(vca), vecmax(vcb)))
  foreach s p n
    let vce = v(vcc) - v(xdrv.ef$g$s)
    let vbe = v(xdrv.ef$g$s) - v(xdrv.ep$g)
    let auxmin = min(auxmin, vecmin(vce))
    let auxmax = max(auxmax, vecmax(vce))
    let auxvbe = max(auxvbe, vecmax(vbe))
  end
end
let aux_vce_min_v = auxmin
let aux_vce_max_v = auxmax
let aux_vbe_max_v = auxvbe
let tail_vds_max_v = vecmax(v(xdrv.tdm))
let tail_vds_min_v = vecmin(v(xdrv.tdm))
let lev0_mv = lev0_v*1e3
let lev1_mv = lev1_v*1e3
let lev2_mv = lev2_v*1e3
let lev3_mv = lev3_v*1e3
echo lev0_mv = $&lev0_mv
echo lev1_mv = $&lev1_mv
echo lev2_mv = $&lev2_mv
echo lev3_mv = $&lev3_mv
echo lsb_msb_ratio = $&lsb_msb_ratio
echo drv_rise_ps = $&drv_rise_ps
echo ivcc_ma = $&ivcc_ma
echo ivdd_ma = $&ivdd_ma
echo vce_min_v = $&vce_min_v
echo vce_max_v = $&vce_max_v
echo vbe_max_v = $&vbe_max_v
echo aux_vce_min_v = $&aux_vce_min_v
echo aux_vce_max_v = $&aux_vce_max_v
echo aux_vbe_max_v = $&aux_vbe_max_v
echo tail_vds_min_v = $&tail_vds_min_v
echo tail_vds_max_v = $&tail_vds_max_v
* output impedance: far end opened, 1 A ac injected at the bench pad, operating point at t = 0 (L0)
alter rload = 1e9
ac lin 1 10meg 10meg
let zout_ohm = abs(v(padb_p))
echo zout_ohm = $&zout_ohm
quit
.endc
.end
