* tx_idac: 6-bit binary current-steering CMOS trim DAC, iout = code x iref / 16
*
* Ports
*   c0..c5  in     CMOS     0 / vdd       code bits, c0 the LSB (the tap DAC ties c4, c5 low)
*   iref    in     current  50 uA sunk    bench or tx_bias reference, into the diode mn0; node 0.5 .. 0.65 V
*   iout    out    current  0 .. 197 uA   sourced into a diode-connected NMOS in tx_drv; 0.4 .. 0.95 V
*   vdd     supply          1.14 .. 1.26 V
*   vss     supply          0 V
*
* Topology
*   iref -> mn0 (diode) => mn1 sinks 50 uA from mp0 (PMOS diode, 16 units)
*   vdd -- mpk (2^k units, gate on mp0) --+-- msk_o (gate ckb) --> iout      k = 0..5
*                                         +-- msk_d (gate ck)  --> vss (dump)
*   ckb = NOT ck (inverter at vdd); ck high steers bit k's current to iout.
*
* Devices
*   mn0, mn1  sg13_lv_nmos w=4u l=2u: 50 uA at W/L = 2 gives Vov of about 0.2 V (VGS about 0.6 V),
*             the iref port stays in 0.5 .. 0.7 V; long channel so that mn1 (VDS = vdd - VSG(mp0)
*             = 0.4 .. 0.5 V) copies 50 uA within about 1 % of mn0 (VDS = VGS).
*   unit PMOS sg13_lv_pmos w=4u l=2u: 3.125 uA per unit (the LSB = iref / 16); W/L = 2 gives Vov of
*             about 0.15 V, so the unit stays saturated down to VSD of about 0.2 V. iout at 0.95 V with
*             vdd = 1.14 V leaves 0.19 V, the top of the port range: there the DAC is at the edge of
*             saturation, which is why tx_drv's diode is sized for about 0.6 V. L = 2 um (long channel)
*             gives the output resistance instead of a cascode (no headroom for one at vdd = 1.14 V);
*             area 8 um2 per unit keeps the unit's current mismatch near 1 % (1 sigma).
*             mp0 = 16 units (50 uA); bit k = 2^k units (m = 1 .. 32), 63 units in all = 197 uA.
*   switches  sg13_lv_pmos w=1u l=0.13u, m = 2^k like the bit: about 0.5 kohm per unit switch at
*             VSG = 0.6 .. 1.1 V, so a bit's switch drops 1.6 mV at most; steering (not gating) keeps
*             every unit on, so the vdd current does not depend on the code.
*   inverters sg13_lv w=1u/0.5u (p/n) l=0.13u: static code decoding, no speed needed.
*   wire load cparasitic 2 fF on the shared gate line ng (about 60 um of metal over the unit array,
*             at about 0.03 fF/um) and 5 fF on iout (the route to tx_drv, about 150 um).
*
* Figures (blk_idac bench, 50 uA ideal reference, tx_drv's diode as load; tt / ss / ff / ss_cold):
*   LSB 3.111 / 3.008 / 3.223 / 3.011 uA; full scale 196.0 / 189.5 / 203.0 / 189.7 uA; code 32
*   99.96 / 97.02 / 103.41 / 96.81 uA; INL 0.14 / 0.25 / 0.09 / 0.16 LSB, DNL under 0.02 LSB;
*   port at code 63 0.686 / 0.763 / 0.624 / 0.728 V.
.subckt tx_idac c0 c1 c2 c3 c4 c5 iref iout vdd vss
* reference: NMOS diode and its copy, PMOS diode of 16 units
xmn0 iref iref vss vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmn1 ng iref vss vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmp0 ng ng vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=16 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* bit cells: unit source, steering pair, code inverter
xmp_0 s0 ng vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmo_0 iout cb0 s0 vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmd_0 vss c0 s0 vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xip_0 cb0 c0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xin_0 cb0 c0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp_1 s1 ng vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmo_1 iout cb1 s1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmd_1 vss c1 s1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xip_1 cb1 c1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xin_1 cb1 c1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp_2 s2 ng vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=4 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmo_2 iout cb2 s2 vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmd_2 vss c2 s2 vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xip_2 cb2 c2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xin_2 cb2 c2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp_3 s3 ng vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=8 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmo_3 iout cb3 s3 vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=8 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmd_3 vss c3 s3 vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=8 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xip_3 cb3 c3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xin_3 cb3 c3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp_4 s4 ng vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=16 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmo_4 iout cb4 s4 vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmd_4 vss c4 s4 vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xip_4 cb4 c4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xin_4 cb4 c4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp_5 s5 ng vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=32 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmo_5 iout cb5 s5 vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=32 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmd_5 vss c5 s5 vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=32 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xip_5 cb5 c5 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xin_5 cb5 c5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* estimated wire loads
xcw_ng ng vss cparasitic c=2f
xcw_io iout vss cparasitic c=5f
.ends tx_idac
