* tx_mux4 bench, its data sources and expected bits generated: retiming and 4:1 selection at 10.24 GBd
* `.venv/bin/python benches/blocks/make_mux4_pwl.py benches/blocks/mux4.sp` writes them (between the
* 'begin generated' and 'end generated' lines, and the two 'compose expv' lines); edit the
* generator, not them. Main and tap mux (rotated clocks).
*
* Pattern: a PRBS7 (x^7 + x^6 + 1, register seeded all ones, output = bit 6) of 160 bits,
* written by benches/blocks/make_mux4_pwl.py into the data PWL sources and, once more, into the
* expected bits of the .control block; stream j carries bits 4n + j, n = 0 .. 39, so the
* full-rate output must be the PRBS7 itself.
* Time reference: UI 0 (ci_p rising at the tx_mux4 clock pins) is t0 = 0.515 ns: the I clock
* crosses at the tx_ckbuf input at tI = 0.5 ns, plus an estimated 15 ps of buffer delay (the
* bench prints the measured one, mux4_ckbuf_delay_ps: 10 ps at tt; the data keep about 1 UI
* of margin either way, and the sampling phase is swept).
* Sources (each through a real impedance, with a real edge):
*   I, Q clocks   C-level (vcc-0.9 / vcc-0.6), 2.56 GHz, 25 ps linear edges (0-100 %), 50 ohm
*                 per side, into one tx_ckbuf each; Q crosses one UI after I
*   d0 .. d3      D-level (vcc-0.3 / vcc), 30 ps linear edges (0-100 %), 50 ohm per side;
*                 stream j bit n is held over [4n - 1.5, 4n + 2.5) UI: changes at 2.5 UI mod 4
*   ib            450 uA into each tx_mux4, 50 uA into each tx_ckbuf, 1 Mohm beside each
* Loads:
*   outputs       30 fF per side (tx_drv input estimate) + 10 fF of route (the slice's estimate)
*   data nets     15 fF per side (the slice's estimate of the converter-to-mux route)
*   clocks        the two tx_mux4 here, plus 135 fF per side: the slice's 40 fF spine and the
*                 clock pairs and inner wire of the main and the tap tx_mux4 that the bench
*                 leaves out (ckbuf bench, tt: 6.5 fF a latch, 14.3 fF a sel4 select input;
*                 6 x 6.5 + 14.3 + 2 x 6.5 + 14.3 + 2 x 10 fF of wire = 95 fF per side)
* Devices: xmain is a main mux (ci <- I, cq <- Q); xtap is a tap mux (ci <- Q, cq <- I inverted),
* which must send in UI k what the main one sent in UI k - 1.
* Check: the differential outputs are sampled once per UI at a phase swept over the UI in
* 2.5 ps steps; at the best phase of the main mux, UI k must carry PRBS bit k (main: bit 4n + j is
* held at the inputs over [4n - 1.5, 4n + 2.5) UI and sent in UI 4n + j, 1.5 to 4.5 UI after it
* arrives) and the tap UI k + 1 the same bit, for k = 8 .. 159 (152 bits each, every bit after
* the first two words).
.include blocks/tx_mux4.spice
.param tui = 97.65625p
.param ti = 0.5n
.param ch = {vcc-0.6}
.param cl = {vcc-0.9}

vcc vcc 0 {vcc}
vccm vccm 0 {vcc}
vcct vcct 0 {vcc}
vcki vcki 0 {vcc}
vckq vckq 0 {vcc}
ibm 0 ibm 450u
ribm ibm 0 1meg
ibt 0 ibt 450u
ribt ibt 0 1meg
ibi 0 ibi 50u
ribi ibi 0 1meg
ibq 0 ibq 50u
ribq ibq 0 1meg
* operating-point start for the bias nodes: the leaves' sg13_hv_nmos diodes sit near 1 V;
* without it the operating point failed at tt (gmin and source stepping both gave up)
.nodeset v(ibm)=1.0 v(ibt)=1.0 v(ibi)=1.1 v(ibq)=1.1

* quarter-rate clocks at the buffer inputs
vip ips 0 pulse({cl} {ch} {ti-12.5p} 25p 25p {2*tui-25p} {4*tui})
vin ins 0 pulse({ch} {cl} {ti-12.5p} 25p 25p {2*tui-25p} {4*tui})
vqp qps 0 pulse({cl} {ch} {ti+tui-12.5p} 25p 25p {2*tui-25p} {4*tui})
vqn qns 0 pulse({ch} {cl} {ti+tui-12.5p} 25p 25p {2*tui-25p} {4*tui})
rip ips cki_p 50
rin ins cki_n 50
rqp qps ckq_p 50
rqn qns ckq_n 50
xcki cki_p cki_n ci_p ci_n ibi vcki 0 tx_ckbuf
xckq ckq_p ckq_n cq_p cq_n ibq vckq 0 tx_ckbuf
cwcip ci_p 0 135f
cwcin ci_n 0 135f
cwcqp cq_p 0 135f
cwcqn cq_n 0 135f

* 2.56 Gb/s streams
* begin generated: the four data streams, by benches/blocks/make_mux4_pwl.py; do not edit
vd0p d0ps 0 pwl(
+ 0 {vcc} 1134.7656p {vcc} 1164.7656p {vcc-0.3} 2306.6406p {vcc-0.3} 2336.6406p {vcc}
+ 2697.2656p {vcc} 2727.2656p {vcc-0.3} 3478.5156p {vcc-0.3} 3508.5156p {vcc} 3869.1406p {vcc}
+ 3899.1406p {vcc-0.3} 4650.3906p {vcc-0.3} 4680.3906p {vcc} 5431.6406p {vcc}
+ 5461.6406p {vcc-0.3} 5822.2656p {vcc-0.3} 5852.2656p {vcc} 6603.5156p {vcc}
+ 6633.5156p {vcc-0.3} 6994.1406p {vcc-0.3} 7024.1406p {vcc} 7384.7656p {vcc}
+ 7414.7656p {vcc-0.3} 7775.3906p {vcc-0.3} 7805.3906p {vcc} 8556.6406p {vcc}
+ 8586.6406p {vcc-0.3} 8947.2656p {vcc-0.3} 8977.2656p {vcc} 10509.7656p {vcc}
+ 10539.7656p {vcc-0.3} 10900.3906p {vcc-0.3} 10930.3906p {vcc} 11681.6406p {vcc}
+ 11711.6406p {vcc-0.3} 12853.5156p {vcc-0.3} 12883.5156p {vcc} 13634.7656p {vcc}
+ 13664.7656p {vcc-0.3} 14025.3906p {vcc-0.3} 14055.3906p {vcc} 14416.0156p {vcc}
+ 14446.0156p {vcc-0.3} 15197.2656p {vcc-0.3} 15227.2656p {vcc} 15587.8906p {vcc}
+ 15617.8906p {vcc-0.3} )
rd0p d0ps d0_p 50
vd0n d0ns 0 pwl(
+ 0 {vcc-0.3} 1134.7656p {vcc-0.3} 1164.7656p {vcc} 2306.6406p {vcc} 2336.6406p {vcc-0.3}
+ 2697.2656p {vcc-0.3} 2727.2656p {vcc} 3478.5156p {vcc} 3508.5156p {vcc-0.3}
+ 3869.1406p {vcc-0.3} 3899.1406p {vcc} 4650.3906p {vcc} 4680.3906p {vcc-0.3}
+ 5431.6406p {vcc-0.3} 5461.6406p {vcc} 5822.2656p {vcc} 5852.2656p {vcc-0.3}
+ 6603.5156p {vcc-0.3} 6633.5156p {vcc} 6994.1406p {vcc} 7024.1406p {vcc-0.3}
+ 7384.7656p {vcc-0.3} 7414.7656p {vcc} 7775.3906p {vcc} 7805.3906p {vcc-0.3}
+ 8556.6406p {vcc-0.3} 8586.6406p {vcc} 8947.2656p {vcc} 8977.2656p {vcc-0.3}
+ 10509.7656p {vcc-0.3} 10539.7656p {vcc} 10900.3906p {vcc} 10930.3906p {vcc-0.3}
+ 11681.6406p {vcc-0.3} 11711.6406p {vcc} 12853.5156p {vcc} 12883.5156p {vcc-0.3}
+ 13634.7656p {vcc-0.3} 13664.7656p {vcc} 14025.3906p {vcc} 14055.3906p {vcc-0.3}
+ 14416.0156p {vcc-0.3} 14446.0156p {vcc} 15197.2656p {vcc} 15227.2656p {vcc-0.3}
+ 15587.8906p {vcc-0.3} 15617.8906p {vcc} )
rd0n d0ns d0_n 50
vd1p d1ps 0 pwl(
+ 0 {vcc} 1134.7656p {vcc} 1164.7656p {vcc-0.3} 1525.3906p {vcc-0.3} 1555.3906p {vcc}
+ 1916.0156p {vcc} 1946.0156p {vcc-0.3} 2697.2656p {vcc-0.3} 2727.2656p {vcc} 3087.8906p {vcc}
+ 3117.8906p {vcc-0.3} 3478.5156p {vcc-0.3} 3508.5156p {vcc} 4650.3906p {vcc}
+ 4680.3906p {vcc-0.3} 5041.0156p {vcc-0.3} 5071.0156p {vcc} 6212.8906p {vcc}
+ 6242.8906p {vcc-0.3} 6994.1406p {vcc-0.3} 7024.1406p {vcc} 7775.3906p {vcc}
+ 7805.3906p {vcc-0.3} 8556.6406p {vcc-0.3} 8586.6406p {vcc} 8947.2656p {vcc}
+ 8977.2656p {vcc-0.3} 9337.8906p {vcc-0.3} 9367.8906p {vcc} 9728.5156p {vcc}
+ 9758.5156p {vcc-0.3} 10119.1406p {vcc-0.3} 10149.1406p {vcc} 10509.7656p {vcc}
+ 10539.7656p {vcc-0.3} 10900.3906p {vcc-0.3} 10930.3906p {vcc} 13634.7656p {vcc}
+ 13664.7656p {vcc-0.3} )
rd1p d1ps d1_p 50
vd1n d1ns 0 pwl(
+ 0 {vcc-0.3} 1134.7656p {vcc-0.3} 1164.7656p {vcc} 1525.3906p {vcc} 1555.3906p {vcc-0.3}
+ 1916.0156p {vcc-0.3} 1946.0156p {vcc} 2697.2656p {vcc} 2727.2656p {vcc-0.3}
+ 3087.8906p {vcc-0.3} 3117.8906p {vcc} 3478.5156p {vcc} 3508.5156p {vcc-0.3}
+ 4650.3906p {vcc-0.3} 4680.3906p {vcc} 5041.0156p {vcc} 5071.0156p {vcc-0.3}
+ 6212.8906p {vcc-0.3} 6242.8906p {vcc} 6994.1406p {vcc} 7024.1406p {vcc-0.3}
+ 7775.3906p {vcc-0.3} 7805.3906p {vcc} 8556.6406p {vcc} 8586.6406p {vcc-0.3}
+ 8947.2656p {vcc-0.3} 8977.2656p {vcc} 9337.8906p {vcc} 9367.8906p {vcc-0.3}
+ 9728.5156p {vcc-0.3} 9758.5156p {vcc} 10119.1406p {vcc} 10149.1406p {vcc-0.3}
+ 10509.7656p {vcc-0.3} 10539.7656p {vcc} 10900.3906p {vcc} 10930.3906p {vcc-0.3}
+ 13634.7656p {vcc-0.3} 13664.7656p {vcc} )
rd1n d1ns d1_n 50
vd2p d2ps 0 pwl(
+ 0 {vcc} 1134.7656p {vcc} 1164.7656p {vcc-0.3} 3478.5156p {vcc-0.3} 3508.5156p {vcc}
+ 3869.1406p {vcc} 3899.1406p {vcc-0.3} 5822.2656p {vcc-0.3} 5852.2656p {vcc} 6603.5156p {vcc}
+ 6633.5156p {vcc-0.3} 8166.0156p {vcc-0.3} 8196.0156p {vcc} 8556.6406p {vcc}
+ 8586.6406p {vcc-0.3} 8947.2656p {vcc-0.3} 8977.2656p {vcc} 9337.8906p {vcc}
+ 9367.8906p {vcc-0.3} 10509.7656p {vcc-0.3} 10539.7656p {vcc} 12072.2656p {vcc}
+ 12102.2656p {vcc-0.3} 12853.5156p {vcc-0.3} 12883.5156p {vcc} 13244.1406p {vcc}
+ 13274.1406p {vcc-0.3} 14416.0156p {vcc-0.3} 14446.0156p {vcc} 14806.6406p {vcc}
+ 14836.6406p {vcc-0.3} 15197.2656p {vcc-0.3} 15227.2656p {vcc} )
rd2p d2ps d2_p 50
vd2n d2ns 0 pwl(
+ 0 {vcc-0.3} 1134.7656p {vcc-0.3} 1164.7656p {vcc} 3478.5156p {vcc} 3508.5156p {vcc-0.3}
+ 3869.1406p {vcc-0.3} 3899.1406p {vcc} 5822.2656p {vcc} 5852.2656p {vcc-0.3}
+ 6603.5156p {vcc-0.3} 6633.5156p {vcc} 8166.0156p {vcc} 8196.0156p {vcc-0.3}
+ 8556.6406p {vcc-0.3} 8586.6406p {vcc} 8947.2656p {vcc} 8977.2656p {vcc-0.3}
+ 9337.8906p {vcc-0.3} 9367.8906p {vcc} 10509.7656p {vcc} 10539.7656p {vcc-0.3}
+ 12072.2656p {vcc-0.3} 12102.2656p {vcc} 12853.5156p {vcc} 12883.5156p {vcc-0.3}
+ 13244.1406p {vcc-0.3} 13274.1406p {vcc} 14416.0156p {vcc} 14446.0156p {vcc-0.3}
+ 14806.6406p {vcc-0.3} 14836.6406p {vcc} 15197.2656p {vcc} 15227.2656p {vcc-0.3} )
rd2n d2ns d2_n 50
vd3p d3ps 0 pwl(
+ 0 {vcc} 744.1406p {vcc} 774.1406p {vcc-0.3} 1916.0156p {vcc-0.3} 1946.0156p {vcc}
+ 2306.6406p {vcc} 2336.6406p {vcc-0.3} 2697.2656p {vcc-0.3} 2727.2656p {vcc} 3478.5156p {vcc}
+ 3508.5156p {vcc-0.3} 4259.7656p {vcc-0.3} 4289.7656p {vcc} 5431.6406p {vcc}
+ 5461.6406p {vcc-0.3} 5822.2656p {vcc-0.3} 5852.2656p {vcc} 6212.8906p {vcc}
+ 6242.8906p {vcc-0.3} 6603.5156p {vcc-0.3} 6633.5156p {vcc} 6994.1406p {vcc}
+ 7024.1406p {vcc-0.3} 7775.3906p {vcc-0.3} 7805.3906p {vcc} 9728.5156p {vcc}
+ 9758.5156p {vcc-0.3} 10119.1406p {vcc-0.3} 10149.1406p {vcc} 10509.7656p {vcc}
+ 10539.7656p {vcc-0.3} 12072.2656p {vcc-0.3} 12102.2656p {vcc} 13244.1406p {vcc}
+ 13274.1406p {vcc-0.3} 14416.0156p {vcc-0.3} 14446.0156p {vcc} 14806.6406p {vcc}
+ 14836.6406p {vcc-0.3} 15587.8906p {vcc-0.3} 15617.8906p {vcc} )
rd3p d3ps d3_p 50
vd3n d3ns 0 pwl(
+ 0 {vcc-0.3} 744.1406p {vcc-0.3} 774.1406p {vcc} 1916.0156p {vcc} 1946.0156p {vcc-0.3}
+ 2306.6406p {vcc-0.3} 2336.6406p {vcc} 2697.2656p {vcc} 2727.2656p {vcc-0.3}
+ 3478.5156p {vcc-0.3} 3508.5156p {vcc} 4259.7656p {vcc} 4289.7656p {vcc-0.3}
+ 5431.6406p {vcc-0.3} 5461.6406p {vcc} 5822.2656p {vcc} 5852.2656p {vcc-0.3}
+ 6212.8906p {vcc-0.3} 6242.8906p {vcc} 6603.5156p {vcc} 6633.5156p {vcc-0.3}
+ 6994.1406p {vcc-0.3} 7024.1406p {vcc} 7775.3906p {vcc} 7805.3906p {vcc-0.3}
+ 9728.5156p {vcc-0.3} 9758.5156p {vcc} 10119.1406p {vcc} 10149.1406p {vcc-0.3}
+ 10509.7656p {vcc-0.3} 10539.7656p {vcc} 12072.2656p {vcc} 12102.2656p {vcc-0.3}
+ 13244.1406p {vcc-0.3} 13274.1406p {vcc} 14416.0156p {vcc} 14446.0156p {vcc-0.3}
+ 14806.6406p {vcc-0.3} 14836.6406p {vcc} 15587.8906p {vcc} 15617.8906p {vcc-0.3} )
rd3n d3ns d3_n 50
* end generated
cwd0p d0_p 0 15f
cwd0n d0_n 0 15f
cwd1p d1_p 0 15f
cwd1n d1_n 0 15f
cwd2p d2_p 0 15f
cwd2n d2_n 0 15f
cwd3p d3_p 0 15f
cwd3n d3_n 0 15f

xmain d0_p d0_n d1_p d1_n d2_p d2_n d3_p d3_n ci_p ci_n cq_p cq_n ym_p ym_n ibm vccm 0 tx_mux4
xtap d0_p d0_n d1_p d1_n d2_p d2_n d3_p d3_n cq_p cq_n ci_n ci_p yt_p yt_n ibt vcct 0 tx_mux4
cymp ym_p 0 40f
cymn ym_n 0 40f
cytp yt_p 0 40f
cytn yt_n 0 40f

.control
set num_threads=1
tran 1p 16.6n 0 2.5p                    $ print step 1 ps (the eye is read on this grid), largest step 2.5 ps (1/39 UI)
rusage trantime tranpoints traniter
* headroom: least VCE of probed HBTs while they conduct (VBE above 0.75 V; an off device's
* floating emitter is not held to the range), and the largest VBE
* (collector base emitter): P0 data, hold and clock pairs; sel4 stage A data and select,
* stage Y data and select, stage C (the ci buffer); the I buffer's pair
let vcemin = 9
let vbemax = 0
let vce_ = v(xmain.p0_n) - v(xmain.xp0.ed)
let vbe_ = v(d0_p) - v(xmain.xp0.ed)
let vcec = vce_ + 9*(vbe_ lt 0.75)
let m = vecmin(vcec)
let vcemin = vcemin*(vcemin le m) + m*(vcemin gt m)
let m = vecmax(vbe_)
let vbemax = vbemax*(vbemax ge m) + m*(vbemax lt m)
let m2 = vecmin(vcec)
echo probe c xmain.p0_n b d0_p e xmain.xp0.ed vce_on_min $&m2 vbe_max $&m
let vce_ = v(xmain.p0_p) - v(xmain.xp0.ed)
let vbe_ = v(d0_n) - v(xmain.xp0.ed)
let vcec = vce_ + 9*(vbe_ lt 0.75)
let m = vecmin(vcec)
let vcemin = vcemin*(vcemin le m) + m*(vcemin gt m)
let m = vecmax(vbe_)
let vbemax = vbemax*(vbemax ge m) + m*(vbemax lt m)
let m2 = vecmin(vcec)
echo probe c xmain.p0_p b d0_n e xmain.xp0.ed vce_on_min $&m2 vbe_max $&m
let vce_ = v(xmain.p0_n) - v(xmain.xp0.eh)
let vbe_ = v(xmain.p0_p) - v(xmain.xp0.eh)
let vcec = vce_ + 9*(vbe_ lt 0.75)
let m = vecmin(vcec)
let vcemin = vcemin*(vcemin le m) + m*(vcemin gt m)
let m = vecmax(vbe_)
let vbemax = vbemax*(vbemax ge m) + m*(vbemax lt m)
let m2 = vecmin(vcec)
echo probe c xmain.p0_n b xmain.p0_p e xmain.xp0.eh vce_on_min $&m2 vbe_max $&m
let vce_ = v(xmain.p0_p) - v(xmain.xp0.eh)
let vbe_ = v(xmain.p0_n) - v(xmain.xp0.eh)
let vcec = vce_ + 9*(vbe_ lt 0.75)
let m = vecmin(vcec)
let vcemin = vcemin*(vcemin le m) + m*(vcemin gt m)
let m = vecmax(vbe_)
let vbemax = vbemax*(vbemax ge m) + m*(vbemax lt m)
let m2 = vecmin(vcec)
echo probe c xmain.p0_p b xmain.p0_n e xmain.xp0.eh vce_on_min $&m2 vbe_max $&m
let vce_ = v(xmain.xp0.ed) - v(xmain.xp0.tl)
let vbe_ = v(ci_n) - v(xmain.xp0.tl)
let vcec = vce_ + 9*(vbe_ lt 0.75)
let m = vecmin(vcec)
let vcemin = vcemin*(vcemin le m) + m*(vcemin gt m)
let m = vecmax(vbe_)
let vbemax = vbemax*(vbemax ge m) + m*(vbemax lt m)
let m2 = vecmin(vcec)
echo probe c xmain.xp0.ed b ci_n e xmain.xp0.tl vce_on_min $&m2 vbe_max $&m
let vce_ = v(xmain.xp0.eh) - v(xmain.xp0.tl)
let vbe_ = v(ci_p) - v(xmain.xp0.tl)
let vcec = vce_ + 9*(vbe_ lt 0.75)
let m = vecmin(vcec)
let vcemin = vcemin*(vcemin le m) + m*(vcemin gt m)
let m = vecmax(vbe_)
let vbemax = vbemax*(vbemax ge m) + m*(vbemax lt m)
let m2 = vecmin(vcec)
echo probe c xmain.xp0.eh b ci_p e xmain.xp0.tl vce_on_min $&m2 vbe_max $&m
let vce_ = v(xmain.xsel.a_n) - v(xmain.xsel.ea0)
let vbe_ = v(xmain.p0_p) - v(xmain.xsel.ea0)
let vcec = vce_ + 9*(vbe_ lt 0.75)
let m = vecmin(vcec)
let vcemin = vcemin*(vcemin le m) + m*(vcemin gt m)
let m = vecmax(vbe_)
let vbemax = vbemax*(vbemax ge m) + m*(vbemax lt m)
let m2 = vecmin(vcec)
echo probe c xmain.xsel.a_n b xmain.p0_p e xmain.xsel.ea0 vce_on_min $&m2 vbe_max $&m
let vce_ = v(xmain.xsel.a_p) - v(xmain.xsel.ea0)
let vbe_ = v(xmain.p0_n) - v(xmain.xsel.ea0)
let vcec = vce_ + 9*(vbe_ lt 0.75)
let m = vecmin(vcec)
let vcemin = vcemin*(vcemin le m) + m*(vcemin gt m)
let m = vecmax(vbe_)
let vbemax = vbemax*(vbemax ge m) + m*(vbemax lt m)
let m2 = vecmin(vcec)
echo probe c xmain.xsel.a_p b xmain.p0_n e xmain.xsel.ea0 vce_on_min $&m2 vbe_max $&m
let vce_ = v(xmain.xsel.ea0) - v(xmain.xsel.ta)
let vbe_ = v(cq_n) - v(xmain.xsel.ta)
let vcec = vce_ + 9*(vbe_ lt 0.75)
let m = vecmin(vcec)
let vcemin = vcemin*(vcemin le m) + m*(vcemin gt m)
let m = vecmax(vbe_)
let vbemax = vbemax*(vbemax ge m) + m*(vbemax lt m)
let m2 = vecmin(vcec)
echo probe c xmain.xsel.ea0 b cq_n e xmain.xsel.ta vce_on_min $&m2 vbe_max $&m
let vce_ = v(ym_n) - v(xmain.xsel.eya)
let vbe_ = v(xmain.xsel.a_p) - v(xmain.xsel.eya)
let vcec = vce_ + 9*(vbe_ lt 0.75)
let m = vecmin(vcec)
let vcemin = vcemin*(vcemin le m) + m*(vcemin gt m)
let m = vecmax(vbe_)
let vbemax = vbemax*(vbemax ge m) + m*(vbemax lt m)
let m2 = vecmin(vcec)
echo probe c ym_n b xmain.xsel.a_p e xmain.xsel.eya vce_on_min $&m2 vbe_max $&m
let vce_ = v(ym_p) - v(xmain.xsel.eya)
let vbe_ = v(xmain.xsel.a_n) - v(xmain.xsel.eya)
let vcec = vce_ + 9*(vbe_ lt 0.75)
let m = vecmin(vcec)
let vcemin = vcemin*(vcemin le m) + m*(vcemin gt m)
let m = vecmax(vbe_)
let vbemax = vbemax*(vbemax ge m) + m*(vbemax lt m)
let m2 = vecmin(vcec)
echo probe c ym_p b xmain.xsel.a_n e xmain.xsel.eya vce_on_min $&m2 vbe_max $&m
let vce_ = v(xmain.xsel.eya) - v(xmain.xsel.ty)
let vbe_ = v(xmain.xsel.cd_p) - v(xmain.xsel.ty)
let vcec = vce_ + 9*(vbe_ lt 0.75)
let m = vecmin(vcec)
let vcemin = vcemin*(vcemin le m) + m*(vcemin gt m)
let m = vecmax(vbe_)
let vbemax = vbemax*(vbemax ge m) + m*(vbemax lt m)
let m2 = vecmin(vcec)
echo probe c xmain.xsel.eya b xmain.xsel.cd_p e xmain.xsel.ty vce_on_min $&m2 vbe_max $&m
let vce_ = v(xmain.xsel.cd_n) - v(xmain.xsel.tc)
let vbe_ = v(ci_p) - v(xmain.xsel.tc)
let vcec = vce_ + 9*(vbe_ lt 0.75)
let m = vecmin(vcec)
let vcemin = vcemin*(vcemin le m) + m*(vcemin gt m)
let m = vecmax(vbe_)
let vbemax = vbemax*(vbemax ge m) + m*(vbemax lt m)
let m2 = vecmin(vcec)
echo probe c xmain.xsel.cd_n b ci_p e xmain.xsel.tc vce_on_min $&m2 vbe_max $&m
let vce_ = v(ci_n) - v(xcki.tl)
let vbe_ = v(cki_p) - v(xcki.tl)
let vcec = vce_ + 9*(vbe_ lt 0.75)
let m = vecmin(vcec)
let vcemin = vcemin*(vcemin le m) + m*(vcemin gt m)
let m = vecmax(vbe_)
let vbemax = vbemax*(vbemax ge m) + m*(vbemax lt m)
let m2 = vecmin(vcec)
echo probe c ci_n b cki_p e xcki.tl vce_on_min $&m2 vbe_max $&m
let vce_ = v(ci_p) - v(xcki.tl)
let vbe_ = v(cki_n) - v(xcki.tl)
let vcec = vce_ + 9*(vbe_ lt 0.75)
let m = vecmin(vcec)
let vcemin = vcemin*(vcemin le m) + m*(vcemin gt m)
let m = vecmax(vbe_)
let vbemax = vbemax*(vbemax ge m) + m*(vbemax lt m)
let m2 = vecmin(vcec)
echo probe c ci_p b cki_n e xcki.tl vce_on_min $&m2 vbe_max $&m
echo mux4_vce_min_on_v = $&vcemin
echo mux4_vbe_max_v = $&vbemax
meas tran ptail min v(xmain.xp0.tl) from=1n to=16.5n
echo mux4_latch_tail_min_v = $&ptail
* supply currents
meas tran im avg i(vccm) from=2n to=16.5n
meas tran ick avg i(vcki) from=2n to=16.5n
let imux = -im*1e3
let ickb = -ick*1e3
echo mux4_vcc_ma = $&imux
echo ckbuf_vcc_ma = $&ickb
* buffer delay: I crossing at the input (0.5 ns + 4 tck) to ci crossing
let vcki_d = v(cki_p) - v(cki_n)
let vci_d = v(ci_p) - v(ci_n)
meas tran tin when vcki_d=0 rise=5
meas tran tout when vci_d=0 rise=5
let dck = (tout - tin)*1e12
echo mux4_ckbuf_delay_ps = $&dck
* clock edge at the mux pins (20-80 % of the buffer's single-ended swing)
meas tran cih max v(ci_p) from=3n to=4n
meas tran cil min v(ci_p) from=3n to=4n
let c20 = cil + 0.2*(cih - cil)
let c80 = cil + 0.8*(cih - cil)
meas tran tc20 when v(ci_p)=$&c20 rise=6
meas tran tc80 when v(ci_p)=$&c80 rise=6
let ckedge = (tc80 - tc20)*1e12
echo mux4_clock_edge_ps = $&ckedge
* output: differential, sampled on a uniform 1 ps grid
let vym = v(ym_p) - v(ym_n)
let vyt = v(yt_p) - v(yt_n)
let vymp = v(ym_p) - v(vcc)
* output edges: 20-80 % of the differential swing, mean over the real transitions of UI 20 .. 59
meas tran ya max vym from=2n to=16n
meas tran yb min vym from=2n to=16n
let y20 = yb + 0.2*(ya - yb)
let y80 = yb + 0.8*(ya - yb)
compose expv values 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1
let t0 = 0.515e-9
let uis = 97.65625e-12
let trsum = 0
let tfsum = 0
let nr = 0
let nf = 0
let kk = 20
while kk lt 60
  let tb = t0 + kk*uis - 30e-12
  if expv[kk] gt expv[kk - 1]
    meas tran tr1 when vym=$&y20 rise=1 from=$&tb
    meas tran tr2 when vym=$&y80 rise=1 from=$&tb
    let trsum = trsum + tr2 - tr1
    let nr = nr + 1
  end
  if expv[kk] lt expv[kk - 1]
    meas tran tf1 when vym=$&y80 fall=1 from=$&tb
    meas tran tf2 when vym=$&y20 fall=1 from=$&tb
    let tfsum = tfsum + tf2 - tf1
    let nf = nf + 1
  end
  let kk = kk + 1
end
let trise = trsum/nr*1e12
let tfall = tfsum/nf*1e12
echo mux4_y_rise_ps = $&trise
echo mux4_y_fall_ps = $&tfall
* edge timing: zero crossings of every real transition of UI 9 .. 159, against the UI grid
* (t0 + k UI), split by the clock that makes them: in the main mux, boundaries 0 and 2 mod 4
* come from ci through stage Y's select (via stage C), 1 and 3 from cq through stage A or B;
* in the tap mux (bit k sent in UI k + 1, clocks rotated) the roles are swapped. The offset of
* the two means is the selector's imbalance in place; pp is the spread of all crossings.
let eymin = 1
let eymax = -1
let sy = 0
let ny = 0
let sab = 0
let nab = 0
let tymin = 1
let tymax = -1
let tsy = 0
let tny = 0
let tsab = 0
let tnab = 0
let kk = 9
while kk lt 159
  if expv[kk] ne expv[kk - 1]
    let tb = t0 + kk*uis - 10e-12
    meas tran tx when vym=0 cross=1 from=$&tb
    let e = tx - t0 - kk*uis
    let eymin = eymin*(eymin le e) + e*(eymin gt e)
    let eymax = eymax*(eymax ge e) + e*(eymax lt e)
    let j = kk - 4*floor(kk/4)
    if (j eq 0) or (j eq 2)
      let sy = sy + e
      let ny = ny + 1
    else
      let sab = sab + e
      let nab = nab + 1
    end
    let tb2 = tb + uis
    meas tran tx2 when vyt=0 cross=1 from=$&tb2
    let e2 = tx2 - t0 - (kk + 1)*uis
    let tymin = tymin*(tymin le e2) + e2*(tymin gt e2)
    let tymax = tymax*(tymax ge e2) + e2*(tymax lt e2)
    let j2 = kk + 1 - 4*floor((kk + 1)/4)
    if (j2 eq 1) or (j2 eq 3)
      let tsy = tsy + e2
      let tny = tny + 1
    else
      let tsab = tsab + e2
      let tnab = tnab + 1
    end
  end
  let kk = kk + 1
end
let ey_ = sy/ny*1e12
let eab_ = sab/nab*1e12
let epp_ = (eymax - eymin)*1e12
let tey_ = tsy/tny*1e12
let teab_ = tsab/tnab*1e12
let tepp_ = (tymax - tymin)*1e12
echo mux4_edge_ci_mean_ps = $&ey_
echo mux4_edge_cq_mean_ps = $&eab_
echo mux4_edge_pp_ps = $&epp_
echo mux4_tap_edge_stage_y_mean_ps = $&tey_
echo mux4_tap_edge_stage_ab_mean_ps = $&teab_
echo mux4_tap_edge_pp_ps = $&tepp_
* eye: sample once per UI on a 1 ps grid at 40 phases (2.5 ps apart) over the UI
linearize vym vyt vymp
compose expv values 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1
let t0 = 0.515e-9
let uis = 97.65625e-12
let dt = 1e-12
let best = -1
let bestph = 0
let nopen = 0
let nopen3 = 0
let besttap = -1
let ph = 0
while ph lt 40
  let kk = 8
  let e1 = 1e3
  let z1 = -1e3
  let e2 = 1e3
  let z2 = -1e3
  while kk lt 160
    let ts = t0 + kk*uis + ph*2.5e-12
    let ix = floor(ts/dt + 0.5)
    let ix2 = floor((ts + uis)/dt + 0.5)
    let s1 = vym[ix]
    let s2 = vyt[ix2]
    if expv[kk] gt 0.5
      let e1 = e1*(e1 le s1) + s1*(e1 gt s1)
      let e2 = e2*(e2 le s2) + s2*(e2 gt s2)
    else
      let z1 = z1*(z1 ge s1) + s1*(z1 lt s1)
      let z2 = z2*(z2 ge s2) + s2*(z2 lt s2)
    end
    let kk = kk + 1
  end
  let h1 = e1 - z1
  let h2 = e2 - z2
  if h1 gt 0
    let nopen = nopen + 1
  end
  if h1 gt 0.3
    let nopen3 = nopen3 + 1
  end
  if h1 gt best
    let best = h1
    let bestph = ph
    let besttap = h2
  end
  let ph = ph + 1
end
* errors at the main mux's best phase (the tap one UI later)
let err1 = 0
let err2 = 0
let sh = 0
let sl = 0
let nh = 0
let kk = 8
while kk lt 160
  let ts = t0 + kk*uis + bestph*2.5e-12
  let ix = floor(ts/dt + 0.5)
  let ix2 = floor((ts + uis)/dt + 0.5)
  let b1 = vym[ix] gt 0
  let b2 = vyt[ix2] gt 0
  let sh = sh + vymp[ix]*expv[kk]
  let sl = sl + vymp[ix]*(1 - expv[kk])
  let nh = nh + expv[kk]
  if b1 ne expv[kk]
    let err1 = err1 + 1
  end
  if b2 ne expv[kk]
    let err2 = err2 + 1
  end
  let kk = kk + 1
end
let nb = 152
let yh = -sh/nh*1e3
let yl = -sl/(nb - nh)*1e3
echo mux4_y_high_below_vcc_mv = $&yh
echo mux4_y_low_below_vcc_mv = $&yl
let phbest = bestph*2.5
let eyeh = best*1e3
let eyet = besttap*1e3
let eyew = nopen*2.5
let eyew3 = nopen3*2.5
echo mux4_bits = $&nb
echo mux4_errors = $&err1
echo mux4_tap_bits = $&nb
echo mux4_tap_errors = $&err2
echo mux4_sample_phase_ps = $&phbest
echo mux4_eye_height_mv = $&eyeh
echo mux4_tap_eye_height_mv = $&eyet
echo mux4_eye_width_ps = $&eyew
echo mux4_eye_width_300mv_ps = $&eyew3
quit
.endc
.end
