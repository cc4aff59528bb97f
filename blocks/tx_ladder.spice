* tx_ladder: rhigh reference ladder from vcc to vss; taps t0..t3 whose differences are the targets of the
* level trim's differential read (tx_sense, sel 2 + L: pad_p - pad_n against (t_L - t_(3-L)) / 3)
*
* Ports
*   top           in     supply   vcc, 2.375 .. 2.625 V   ladder top (tie to vcc, the pads' termination rail)
*   bot           in     supply   vss, 0 V                ladder bottom (tie to vss)
*   t0            out    analog   vcc - 0.63 vcc          with t3: level 0's target (t0 - t3) / 3 = -0.18 vcc
*   t1            out    analog   vcc - 0.45 vcc          with t2: level 1's target (t1 - t2) / 3 = -0.06 vcc
*   t2            out    analog   vcc - 0.27 vcc          with t1: level 2's check, +0.06 vcc
*   t3            out    analog   vcc - 0.09 vcc          with t0: level 3's check, +0.18 vcc
*                 (at vcc = 2.5 V: 0.925, 1.375, 1.825, 2.275 V; targets -450, -150, +150, +450 mV;
*                 source resistance 1.18, 1.25, 1.00, 0.41 kohm)
*
* Topology: 100 equal rhigh units in series, top to bot (their body terminal on bot); from the top 9 units to t3, then 18, 18,
*   18 units to t2, t1, t0, then 37 units to bot.
*
*   top --[9 U]-- t3 --[18 U]-- t2 --[18 U]-- t1 --[18 U]-- t0 --[37 U]-- bot
*
* Why these ratios. tx_sense reads the pads differentially (its header; failure note S24-RFAR): with
*   S = IM + IL and D = IM - IL, pad_p - pad_n = -k s_L at level L (s_L = S, D, -D, -S), k = R_t R' /
*   (2 R_t + R'), R_t the termination and R' the far end plus both coils. Equal levels need S = 3 D at
*   any k, i.e. level 0's and level 1's differential levels in the ratio 3 : 1. tx_sense's summing
*   divider balances at level L when pad_p - pad_n = (t_L - t_(3-L)) / 3, so the targets of the
*   differential read are a third of the tap pairs' differences: (t0 - t3) / 3 = -54 / 3 units and
*   (t1 - t2) / 3 = -18 / 3 units, -0.18 vcc and -0.06 vcc (3 : 1), and +0.06, +0.18 vcc for the checks
*   of levels 2 and 3. The pair t1, t2 and the pair t0, t3 are each centred on the ladder's 0.64 vcc
*   point and spaced 18 and 54 units apart; 9 units at the top keep t3 0.09 vcc below vcc (its switch's
*   headroom as before) and 37 at the bottom complete the 100. The trimmed levels are -+450 and -+150 mV
*   at 2.5 V, the lane's amplitude as before (MSB 12 mA, LSB 6 mA at a 100 ohm far end, k 25 ohm with
*   ideal terminations and no coils), and they hold at any far end: the currents follow 1 / k.
* Why vcc to vss (and not a bias current into rhigh). rhigh's sheet resistance spans 1020 .. 1700
*   ohm/sq over the resistor corners and falls 0.23 %/K: a current through rhigh would move the target
*   scale by +-25 % and -17 .. +11 % over temperature. Referred to vcc and vss, every tap is a ratio of
*   equal units, so the targets are 0.06 and 0.18 of vcc at every process and temperature corner: they
*   move with vcc only (+-5 %), and the trimmed amplitude scales with vcc. It needs no bias output.
* Sizes
*   unit U  rhigh w=4u l=4u, m = 28 in parallel: 1414 ohm / 28 = 50.5 ohm at res_typ (1360 ohm/sq, two
*           20 ohm heads), so the ladder is 5.05 kohm, 0.49 mA at vcc = 2.5 V (1.2 mW). The current is
*           set by the loading of tx_sense: its tap leg (R_b 750 kohm to a divider output near 0.77 V,
*           833.3 kohm to a third of its side's pad as seen from the tap; tx_sense's 25 kohm units) draws
*           about 0.2 uA (t0) .. 2.0 uA (t3) while read, two taps at once; at the taps' 0.41 .. 1.25 kohm
*           that shifts them by 0.6 .. 2.1 mV and the targets by at most 0.10 mV (ladder bench below, tt);
*           a ten times weaker ladder would shift them ten times as far.
*           Equal units (same w, l, m) keep the ratios exact over the resistor corners (heads included);
*           28 x 16 um^2 per unit is for matching: the kit's rhigh mismatch (5 % rsh for 1 um^2) is
*           about 0.24 % a unit, 0.06 % on an 18-unit step (0.26 mV of 450 mV at 2.5 V, 0.09 mV on
*           level 1's target; arithmetic).
*   wire loads  cparasitic 5 fF on each tap (about 50 um of wire to tx_sense).
*
* Figures (ladder bench: signoff sim signoff/trimlevel.toml blk_ladder --corner C; drops below vcc open /
*   while read through tx_sense's tap leg; targets (t_L - t_(3-L)) / 3 while read; IM, IL what the trim
*   gives at a 100 ohm far end with ideal 50 ohm terminations, k 25 ohm)
*   tt      (2.5 V, 27 C; working tree of 314f92a, the tap leg 833.3 kohm to a third of its side's pad,
*                             tx_sense's 25 kohm units): 1575.0 1125.0 675.0 225.0 mV / 1575.6 1127.1
*                             677.0 225.9 mV; targets -449.90, -150.02, +150.02, +449.90 mV (open -450,
*                             -150, +150, +450); ratio 2.9990, RLM 0.9995; IM 12.00 mA, IL 6.00 mA; 490 uA
*   ss_cold, ss and ff: the open drops (ladder.sp of commit 5be78aa, the circuit of f72f87e; they do not
*                             depend on the load) below; their figures while read are of the first cut's
*                             1.667 Mohm tap leg (50 kohm units), not re-run with the 833.3 kohm leg
*   ss_cold (2.375 V, -20 C): 1496.2 1068.8 641.3 213.8 mV open; targets open -427.5, -142.5 mV;
*                             (first cut, 1.667 Mohm: read 1496.6 1070.1 642.6 214.3 mV; targets
*                             -427.44, -142.51 mV; ratio 2.9993; IM 11.40 mA, IL 5.70 mA); 337 uA
*   ss      (2.375 V, 100 C): open as ss_cold; (first cut, 1.667 Mohm: read 1496.5 1069.8 642.3 214.2 mV;
*                             targets -427.45, -142.51 mV; ratio 2.9995); 444 uA
*   ff      (2.625 V, -20 C): 1653.8 1181.2 708.8 236.3 mV open; targets open -472.5, -157.5 mV;
*                             (first cut, 1.667 Mohm: read 1654.0 1182.2 709.6 236.6 mV; targets
*                             -472.46, -157.51 mV; ratio 2.9996; IM 12.60 mA, IL 6.30 mA); 611 uA
*   The open targets' ratio is 3 at every corner; the scale is 0.06 vcc for level 1 (150 mV at 2.5 V)
*   and follows vcc; at tt the read's loading moves a target by at most 0.10 mV (level 0), the ratio
*   to 2.9990.
.subckt tx_ladder top bot t0 t1 t2 t3
* top .. t3: 9 units
xr000 top n1 bot rhigh w=4u l=4u m=28
xr001 n1 n2 bot rhigh w=4u l=4u m=28
xr002 n2 n3 bot rhigh w=4u l=4u m=28
xr003 n3 n4 bot rhigh w=4u l=4u m=28
xr004 n4 n5 bot rhigh w=4u l=4u m=28
xr005 n5 n6 bot rhigh w=4u l=4u m=28
xr006 n6 n7 bot rhigh w=4u l=4u m=28
xr007 n7 n8 bot rhigh w=4u l=4u m=28
xr008 n8 t3 bot rhigh w=4u l=4u m=28
* t3 .. t2: 18 units
xr009 t3 n10 bot rhigh w=4u l=4u m=28
xr010 n10 n11 bot rhigh w=4u l=4u m=28
xr011 n11 n12 bot rhigh w=4u l=4u m=28
xr012 n12 n13 bot rhigh w=4u l=4u m=28
xr013 n13 n14 bot rhigh w=4u l=4u m=28
xr014 n14 n15 bot rhigh w=4u l=4u m=28
xr015 n15 n16 bot rhigh w=4u l=4u m=28
xr016 n16 n17 bot rhigh w=4u l=4u m=28
xr017 n17 n18 bot rhigh w=4u l=4u m=28
xr018 n18 n19 bot rhigh w=4u l=4u m=28
xr019 n19 n20 bot rhigh w=4u l=4u m=28
xr020 n20 n21 bot rhigh w=4u l=4u m=28
xr021 n21 n22 bot rhigh w=4u l=4u m=28
xr022 n22 n23 bot rhigh w=4u l=4u m=28
xr023 n23 n24 bot rhigh w=4u l=4u m=28
xr024 n24 n25 bot rhigh w=4u l=4u m=28
xr025 n25 n26 bot rhigh w=4u l=4u m=28
xr026 n26 t2 bot rhigh w=4u l=4u m=28
* t2 .. t1: 18 units
xr027 t2 n28 bot rhigh w=4u l=4u m=28
xr028 n28 n29 bot rhigh w=4u l=4u m=28
xr029 n29 n30 bot rhigh w=4u l=4u m=28
xr030 n30 n31 bot rhigh w=4u l=4u m=28
xr031 n31 n32 bot rhigh w=4u l=4u m=28
xr032 n32 n33 bot rhigh w=4u l=4u m=28
xr033 n33 n34 bot rhigh w=4u l=4u m=28
xr034 n34 n35 bot rhigh w=4u l=4u m=28
xr035 n35 n36 bot rhigh w=4u l=4u m=28
xr036 n36 n37 bot rhigh w=4u l=4u m=28
xr037 n37 n38 bot rhigh w=4u l=4u m=28
xr038 n38 n39 bot rhigh w=4u l=4u m=28
xr039 n39 n40 bot rhigh w=4u l=4u m=28
xr040 n40 n41 bot rhigh w=4u l=4u m=28
xr041 n41 n42 bot rhigh w=4u l=4u m=28
xr042 n42 n43 bot rhigh w=4u l=4u m=28
xr043 n43 n44 bot rhigh w=4u l=4u m=28
xr044 n44 t1 bot rhigh w=4u l=4u m=28
* t1 .. t0: 18 units
xr045 t1 n46 bot rhigh w=4u l=4u m=28
xr046 n46 n47 bot rhigh w=4u l=4u m=28
xr047 n47 n48 bot rhigh w=4u l=4u m=28
xr048 n48 n49 bot rhigh w=4u l=4u m=28
xr049 n49 n50 bot rhigh w=4u l=4u m=28
xr050 n50 n51 bot rhigh w=4u l=4u m=28
xr051 n51 n52 bot rhigh w=4u l=4u m=28
xr052 n52 n53 bot rhigh w=4u l=4u m=28
xr053 n53 n54 bot rhigh w=4u l=4u m=28
xr054 n54 n55 bot rhigh w=4u l=4u m=28
xr055 n55 n56 bot rhigh w=4u l=4u m=28
xr056 n56 n57 bot rhigh w=4u l=4u m=28
xr057 n57 n58 bot rhigh w=4u l=4u m=28
xr058 n58 n59 bot rhigh w=4u l=4u m=28
xr059 n59 n60 bot rhigh w=4u l=4u m=28
xr060 n60 n61 bot rhigh w=4u l=4u m=28
xr061 n61 n62 bot rhigh w=4u l=4u m=28
xr062 n62 t0 bot rhigh w=4u l=4u m=28
* t0 .. bot: 37 units
xr063 t0 n64 bot rhigh w=4u l=4u m=28
xr064 n64 n65 bot rhigh w=4u l=4u m=28
xr065 n65 n66 bot rhigh w=4u l=4u m=28
xr066 n66 n67 bot rhigh w=4u l=4u m=28
xr067 n67 n68 bot rhigh w=4u l=4u m=28
xr068 n68 n69 bot rhigh w=4u l=4u m=28
xr069 n69 n70 bot rhigh w=4u l=4u m=28
xr070 n70 n71 bot rhigh w=4u l=4u m=28
xr071 n71 n72 bot rhigh w=4u l=4u m=28
xr072 n72 n73 bot rhigh w=4u l=4u m=28
xr073 n73 n74 bot rhigh w=4u l=4u m=28
xr074 n74 n75 bot rhigh w=4u l=4u m=28
xr075 n75 n76 bot rhigh w=4u l=4u m=28
xr076 n76 n77 bot rhigh w=4u l=4u m=28
xr077 n77 n78 bot rhigh w=4u l=4u m=28
xr078 n78 n79 bot rhigh w=4u l=4u m=28
xr079 n79 n80 bot rhigh w=4u l=4u m=28
xr080 n80 n81 bot rhigh w=4u l=4u m=28
xr081 n81 n82 bot rhigh w=4u l=4u m=28
xr082 n82 n83 bot rhigh w=4u l=4u m=28
xr083 n83 n84 bot rhigh w=4u l=4u m=28
xr084 n84 n85 bot rhigh w=4u l=4u m=28
xr085 n85 n86 bot rhigh w=4u l=4u m=28
xr086 n86 n87 bot rhigh w=4u l=4u m=28
xr087 n87 n88 bot rhigh w=4u l=4u m=28
xr088 n88 n89 bot rhigh w=4u l=4u m=28
xr089 n89 n90 bot rhigh w=4u l=4u m=28
xr090 n90 n91 bot rhigh w=4u l=4u m=28
xr091 n91 n92 bot rhigh w=4u l=4u m=28
xr092 n92 n93 bot rhigh w=4u l=4u m=28
xr093 n93 n94 bot rhigh w=4u l=4u m=28
xr094 n94 n95 bot rhigh w=4u l=4u m=28
xr095 n95 n96 bot rhigh w=4u l=4u m=28
xr096 n96 n97 bot rhigh w=4u l=4u m=28
xr097 n97 n98 bot rhigh w=4u l=4u m=28
xr098 n98 n99 bot rhigh w=4u l=4u m=28
xr099 n99 bot bot rhigh w=4u l=4u m=28
* ---- estimated wire loads
xcw_t0 t0 bot cparasitic c=5f
xcw_t1 t1 bot cparasitic c=5f
xcw_t2 t2 bot cparasitic c=5f
xcw_t3 t3 bot cparasitic c=5f
.ends tx_ladder
