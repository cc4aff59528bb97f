* tx_ladder: rhigh reference ladder from vcc to vss; taps t0..t3 are the targets of static levels 0..3 on pad_p
*
* Ports
*   top           in     supply   vcc, 2.375 .. 2.625 V   ladder top (tie to vcc, the pads' termination rail)
*   bot           in     supply   vss, 0 V                ladder bottom (tie to vss)
*   t0            out    analog   vcc - 0.27 vcc          target of static level 0 (msb 0, lsb 0) on pad_p
*   t1            out    analog   vcc - 0.21 vcc          target of level 1 (msb 0, lsb 1): sets the MSB code
*   t2            out    analog   vcc - 0.15 vcc          target of level 2 (msb 1, lsb 0): sets the LSB code
*   t3            out    analog   vcc - 0.09 vcc          target of level 3 (msb 1, lsb 1)
*                 (at vcc = 2.5 V: drops of 675, 525, 375, 225 mV; source resistance 1.0, 0.84, 0.64, 0.41 kohm)
*
* Topology: 100 equal rhigh units in series, top to bot (their body terminal on bot); from the top 9 units to t3, then 6, 6, 6
*   units to t2, t1, t0, then 73 units to bot.
*
*   top --[9 U]-- t3 --[6 U]-- t2 --[6 U]-- t1 --[6 U]-- t0 --[73 U]-- bot
*
* Why these ratios. With tap code 0, termination 50 ohm to vcc at each pad and 100 ohm across the far
*   end, pad_p drops by 37.5 ohm x (its own current) + 12.5 ohm x (pad_n's current) below vcc. Level L
*   puts the MSB current IM on pad_p when msb = 0 and the LSB current IL when lsb = 0, so the drops are
*   d0 = 37.5 (IM + IL), d1 = 37.5 IM + 12.5 IL, d2 = 12.5 IM + 37.5 IL, d3 = 12.5 (IM + IL). The
*   trimmed differential levels are -+(d1 + d2)/2 and -+(d1 - d2); they are equally spaced when
*   d1 : d2 = 7 : 5, and then d0 : d1 : d2 : d3 = 9 : 7 : 5 : 3 (the drops of this ladder: 27, 21, 15,
*   9 units). The loop trims at t1 and t2 only; t0 and t3 are the checks of the other two levels.
*   The 7 : 5 holds for one far end only. Written with the pads' sum and difference: pad_p drops by
*   R_t S / 2 + k s_L / 2 (S = IM + IL, D = IM - IL, s_L = S, D, -D, -S at L = 0..3), where R_t is
*   the termination and k = R_t R' / (2 R_t + R'), R' the far end plus the series resistance of both
*   pad coils (tx_coil: 1.89 ohm each at dc): the pads' summed drop, R_t S, does not depend on the
*   load. t1 and t2 set d1 + d2 = R_t S = 0.36 vcc and d1 - d2 = k D = 0.06 vcc, so the trim gives
*   S / D = 6 k / R_t, the 3 of equal levels only at R' = 2 R_t. With R_t 50 ohm, R' is 93.8, 103.8
*   and 113.8 ohm at a 90, 100 and 110 ohm far end: S / D 2.904, 3.056, 3.193, RLM 0.967, 0.982,
*   0.940 by this arithmetic. Measured (mismatch bench, tt, 8 samples: signoff sim
*   signoff/trimlevel.toml mismatch --corner tt --at rfar=90, then rfar=110, commit e198fab):
*   rlm_trimmed_load 0.9705 .. 0.9809 at 90 ohm, 0.9300 .. 0.9543 at 110 ohm (samples 1 and 2, the
*   row's: 0.9731, 0.9809 and 0.9402, 0.9413, against 0.9833, 0.9745 at 100 ohm); ss_cold, samples 1
*   and 2 (--corner ss_cold --at rfar=90,110 --samples 2, the same bench): 0.9617, 0.9787 at 90 ohm,
*   0.9521, 0.9443 at 110 ohm. A far-end-independent trim needs the pads read differentially
*   (failure notes: S24-RFAR, the level trim over the far end's load).
* Why vcc to vss (and not a bias current into rhigh). rhigh's sheet resistance spans 1020 .. 1700
*   ohm/sq over the resistor corners and falls 0.23 %/K: a current through rhigh would move the target
*   scale by +-25 % and -17 .. +11 % over temperature. Referred to vcc and vss, every tap is a ratio of
*   equal units, so the scale is 0.09 .. 0.27 of vcc at every process and temperature corner: the
*   targets move with vcc only (+-5 %). The trimmed amplitude at vcc = 2.5 V is that of the present
*   lane's currents (MSB 12 mA, LSB 6 mA: d1 = 525 mV, d2 = 375 mV, levels -+450 and -+150 mV
*   differential with the tap at 0), and it scales with vcc. It needs no bias output.
* Sizes
*   unit U  rhigh w=4u l=4u, m = 28 in parallel: 1414 ohm / 28 = 50.5 ohm at res_typ (1360 ohm/sq, two
*           20 ohm heads), so the ladder is 5.05 kohm, 0.50 mA at vcc = 2.5 V (1.24 mW). The current is
*           set by the loading of tx_sense: its 1 Mohm divider draws about 2 uA from the tap being read,
*           which with t1's 0.84 kohm source resistance shifts t1 by 1.7 mV (t2: 1.3 mV); a ten times
*           weaker ladder would shift them by 17 mV, a tenth of a level step.
*           Equal units (same w, l, m) keep the ratios exact over the resistor corners (heads included);
*           28 x 16 um^2 per unit is for matching: the kit's rhigh mismatch (5 % rsh for 1 um^2) is
*           about 0.24 % a unit, 0.1 % on a six-unit step (0.1 mV).
*   wire loads  cparasitic 5 fF on each tap (about 50 um of wire to tx_sense).
*
* Figures (ladder bench; drops below vcc, open / while read through tx_sense's 1 Mohm; d1/d2 loaded;
*   IM, IL and the outer level are what the loop trims to with ideal 50 ohm terminations)
*   tt      (2.5 V, 27 C):     675.0 525.0 375.0 225.0 mV / 676.8 526.7 376.4 226.0 mV; d1/d2 1.3993;
*                             IM 12.04 mA, IL 6.02 mA, levels +-451.5, +-150.3 mV; 490 uA
*   ss_cold (2.375 V, -20 C):  641.3 498.8 356.3 213.8 mV / 643.7 500.9 358.1 215.0 mV; d1/d2 1.3990;
*                             IM 11.45 mA, IL 5.73 mA, levels +-429.5, +-142.9 mV; 337 uA
*   ss      (2.375 V, 100 C):  as ss_cold open / 643.1 500.4 357.6 214.7 mV; d1/d2 1.3993; 444 uA
*   ff      (2.625 V, -20 C):  708.8 551.3 393.8 236.3 mV / 710.4 552.7 395.0 237.1 mV; d1/d2 1.3994;
*                             IM 12.63 mA, IL 6.32 mA, levels +-473.9, +-157.8 mV; 611 uA
*   The ratio (9 : 7 : 5 : 3 of 0.03 vcc) holds to 0.1 % at every corner; the scale is 0.03 vcc a unit
*   step (75 mV at 2.5 V) and follows vcc; the loading by the read adds 0.8 .. 2.4 mV to a drop.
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
