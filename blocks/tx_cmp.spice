* tx_cmp: untrimmed StrongARM comparator of the calibration, with an SR latch that holds each decision
*
* Ports
*   in_p, in_n    in     analog   0.55 .. 1.0 V      from tx_sense's divider outputs (about 240 kohm
*                                                    source); out_p = 1 when in_p > in_n (plus offset)
*   clk           in     CMOS     0 / vdd            cmp_clk from the logic, 80 MHz (160 MHz / 2);
*                                                    low: reset, high: decide
*   out_p, out_n  out    CMOS     0 / vdd            decision of the last clk high phase, held by the
*                                                    SR latch through the next reset; out_p = 1: in_p won
*   vdd           supply          1.14 .. 1.26 V
*   vss           supply          0 V
*
* Topology
*
*   vdd --+-------+------------+-------+--        reset PMOS (clk low) on on, op, xp, xn
*         |       |            |       |
*        mp5     mp6  (cross-coupled PMOS)
*   on ---+---+   +---+--- op                     on falls first when in_p > in_n
*            mn3 (g op)   mn4 (g on)
*   xp ------+             +------ xn
*       mn1 (g in_p)   mn2 (g in_n)
*              \___ tail ___/
*                   mnt (g clk)
*   on -> inverter -> dp,  op -> inverter -> dn;  NOR SR latch: out_p = NOR(dn, out_n),
*   out_n = NOR(dp, out_p). During reset dp = dn = 0 and the latch holds.
*   in_p, in_n each carry a MIM hold capacitor to vss against the kickback of the input pair.
*
* Devices
*   xmn1, xmn2  input pair w=8u l=0.5u (ng 4): 4 um^2 each, so that the pair's threshold mismatch
*               stays near a millivolt (offset is the one figure of this block that the loops see;
*               the swapped twin of every search cancels it, but an offset of tens of mV would eat
*               codes at the ends of a search); l = 0.5 um also keeps the pair's gm/I high at the
*               low common mode (0.55 V at ss, vdd 1.14 V).
*   xmn3, xmn4, xmp5, xmp6  latch w=2u l=0.26u: twice minimum length, so that their mismatch,
*               divided by the input pair's gain in the first phase, adds little to the offset.
*   xmnt        tail w=4u l=0.13u (ng 2): a switch, as large as the pair needs at the lowest gate drive.
*   xmr1..4     reset PMOS w=1u l=0.13u: resets 10 fF nodes in well under a clock half period.
*   inverters   w 1u / 0.5u l=0.13u, NOR gates PMOS w=2u (two in series), NMOS w=0.5u: logic only.
*   xcip, xcin  cap_cmim 6 x 6 um (about 54 fF): with the source's 240 kohm (tx_sense) a 13 ns time
*               constant, and they divide the kickback charge of the pair's gate-drain capacitance.
*   wire loads  cparasitic 2 fF on on, op, xp, xn, tail; 3 fF on out_p, out_n; 5 fF on each input.
*
* Figures (cmp bench, 240 kohm sources, clk 80 MHz with 50 ps edges): see the cmp bench's print
*   lines; the values quoted in the report of this block's bench runs are in benches/blocks/cmp.sp.
.subckt tx_cmp in_p in_n clk out_p out_n vdd vss
* ---- input hold capacitors
xcip in_p vss cap_cmim w=6u l=6u
xcin in_n vss cap_cmim w=6u l=6u
* ---- StrongARM core
xmnt tail clk vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=0.68p ad=0.68p ps=5.36u pd=5.36u
xmn1 xp in_p tail vss sg13_lv_nmos w=8u l=0.5u ng=4 as=1.36p ad=1.36p ps=10.72u pd=10.72u
xmn2 xn in_n tail vss sg13_lv_nmos w=8u l=0.5u ng=4 as=1.36p ad=1.36p ps=10.72u pd=10.72u
xmn3 on op xp vss sg13_lv_nmos w=2u l=0.26u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn4 op on xn vss sg13_lv_nmos w=2u l=0.26u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp5 on op vdd vdd sg13_lv_pmos w=2u l=0.26u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp6 op on vdd vdd sg13_lv_pmos w=2u l=0.26u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmr1 on clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmr2 op clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmr3 xp clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmr4 xn clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* ---- buffers: dp rises when in_p wins
xmip dp on vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmin dp on vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmjp dn op vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmjn dn op vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* ---- NOR SR latch: out_p = NOR(dn, out_n), out_n = NOR(dp, out_p)
xmsp1 sp1 dn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmsp2 out_p out_n sp1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmsn1 out_p dn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmsn2 out_p out_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmsp3 sn1 dp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmsp4 out_n out_p sn1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmsn3 out_n dp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmsn4 out_n out_p vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* ---- estimated wire loads
xcw_inp in_p vss cparasitic c=5f
xcw_inn in_n vss cparasitic c=5f
xcw_on on vss cparasitic c=2f
xcw_op op vss cparasitic c=2f
xcw_xp xp vss cparasitic c=2f
xcw_xn xn vss cparasitic c=2f
xcw_tail tail vss cparasitic c=2f
xcw_outp out_p vss cparasitic c=3f
xcw_outn out_n vss cparasitic c=3f
.ends tx_cmp
