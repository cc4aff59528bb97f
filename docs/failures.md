# Design failures

One short note per failure met while designing: what went wrong, why, and the fix. Newest last.

## Logic bench: asynchronous reset never fired
- Cause: the stream bench started with `rst_n = 0` at time 0, so no falling edge reached the asynchronous resets and the first word came out unknown (the bench's own unknown-bit check caught it).
- Fix: rst_n starts high, falls at 0.5 ns and is released at 10.3 ns. The later reset test of the logic must do the same.

## Channel: ladder impedance off by the delay split
- Cause: giving the loss ladder k L' and k C' (k = 0.1 of the delay) while its skin branches' internal inductance and the dielectric dispersion were not scaled by k moved its impedance by 1/k: 0.25 dB of error below 10 GHz and 1 to 2 dB at 20 GHz.
- Fix: the ladder's main L and C make up k L' and k C' at 5.12 GHz net of the branches, and the lossless T line takes the target's phase delay less the ladder's.

## Channel: skin and dielectric branch fits
- Cause: with branch corner frequencies only inside the fit band the skin fit was 20 % off at the band edges; scipy's nnls stopped at its iteration limit on the dielectric fit.
- Fix: corners reach a factor of 3 beyond each band edge (worst fit error 3.6 %), and a larger iteration limit.

## Behavioural lane: eye closed without the tap
- Cause: the first stand-in lane sent PAM4 with no post-cursor tap; the channel's first post-cursor is 17 % of its cursor (pulse response), and the middle sub-eye closed (-11 mV, 3 symbol errors of 520).
- Fix: the stand-in subtracts a post-cursor tap of 0.15 of the main weight, as the slice's tap does: 0 errors, smallest sub-eye 102 mV (bench lane, stage ideal, tt).

## Lane deck: supplies named like their parameters
- Cause: the lane deck's supply nodes were named `vdd` and `vcc`, as are the corner's parameters `.param vdd` and `.param vcc`. ngspice read the node in the slice's instance line as the parameter, made a node named `{vdd}`, and the bias block found no supply: the operating point had no vdd current and every output at 0 V.
- Fix: the IP's supply nodes in the lane deck are `vdd_ip` and `vcc_ip`.

## tx_sel8: twice its delay target
- Cause: a rising edge through a transmission gate's NMOS is a source follower and leans on the weaker PMOS, and the common node carries about 45 fF, mostly the gates' own junctions; about fifteen resizings moved the delay by under 10 % (157 ps from s_k to y at tt against an 80 ps aim; sel8 bench).
- Fix: none in the block yet. The lane places the selector phases by the measured delay of selector and converter (about 200 ps at tt), so that the streams still change at 2.5 UI mod 4 at the muxes; the spread over corners (151 to 288 ps) uses most of the muxes' 1 UI margin. A faster selector (two 4:1 gate groups merged by a NAND) is open.

## tx_c2c: tail node and cascode headroom
- Cause: with a 4 um NMOS pair the tail sat at 0.26 V at ss_cold; with the HBT cascode base 0.65 V below vcc the off side's VCE reached 1.52 V at ss_cold; a skewed drive of the pair collapsed the tail.
- Fix: an 8 um pair (tail 0.36 V), the cascode base 0.6 V below vcc (off-side VCE 1.47 V), and a plain inverter for the complement.

## tx_bias: output error tracks vdd
- Cause: the PMOS outputs' source-drain voltage differs from their diode's by -0.14 to +0.21 V over the corners, so the outputs err by -5 % to +5 % (bias bench); longer NMOS mirrors did not help.
- Fix: open; it needs a low-voltage cascode or a regulated mirror. The level-trim DACs take up what reaches the output stage.

## tx_drv: follower-only level shift over the VCE limit
- Cause: shifting the inputs down with emitter followers alone left the output pair's VCE at about two VBE, 1.87 V at ss and -20 C, with its pad at vcc.
- Fix: follower, then an inverting pre-driver whose loads hang from a rail dropped 0.54 V below vcc by a resistor, then the output pair.

## tx_drv: tap VBE over the limit
- Cause: tap output pairs at Nx 2 and 1 (1.33 mA an emitter) peaked at VBE 0.962 V on edges at ss_cold.
- Fix: Nx 3 and 2, with the pre-drivers likewise: 0.951 V.

## tx_drv bench: level mapping and a duplicate name
- Cause: the first bench mapped m and l through the Gray table instead of as the bits of the level index, and swapped two levels; a termination leg's instance name was used twice and ngspice stopped.
- Fix: m, l are the bits of L = 2 m + l; the fixed legs are named apart.

## tx_latch: held output dips at the clock crossing
- Cause: the tail node dips about 0.13 V at each clock crossing and its capacitance takes charge from the load current; with 4 um mirror units the held output fell to 53 % of its swing.
- Fix: 2 um units (63 %). The dip stays inside the crossing region (eye above 300 mV 80 ps wide, mux4 bench, tt).

## tx_ckbuf: level-shift resistor and VBE
- Cause: the shared level-shift resistor is in series for the common mode (a 90 ps time constant, 39 ps rising edges); with Nx 2 the VBE reached 0.971 V at tt.
- Fix: a 1 pF MIM bypass across it (28.6 ps edges at 5 mA) and Nx 6 (0.954 V at ss_cold).

## tx_sel4: stage A VCE
- Cause: stage A's inputs are latch outputs that overshoot vcc; its VCE reached 0.398 V at tt.
- Fix: the A and B stages swing 0.28 V instead of 0.3 V.

## tx_mux4 bench: latency and ngspice control syntax
- Cause: the first bench expected the output four UI after the P rank closed; and `<`, `>` inside a `.control` `let` are redirections in ngspice (one wrote a file named `0`).
- Fix: a bit held over [4n - 1.5, 4n + 2.5) UI is sent in UI 4n + j, as the timing contract says; `lt` and `gt` in control expressions.

## Lane, stage full: no operating point
- Cause: ngspice found no operating point of the whole slice at tt: the first Newton solve ran into NaN inside the VBIC self-heating of a converter cascode ("The temperature limiting function received NaN"), then dynamic gmin, true gmin and source stepping all failed after about 11 minutes. Each half converges alone: the slice less its output stage, DACs and ESD (true gmin stepping, about a minute) and the output side with the channel (dynamic gmin, seconds). Taking out only the selectors did not help, nor did a supply ramp in a transient operating point.
- Fix: the lane bench solves the two halves first, the core with the selectors' outputs held at what the open gate passes at t = 0 and the output side driven at the core's mux outputs, and hands their node voltages to the whole deck as `.nodeset`; ngspice then solves the whole slice from there (about a minute, true gmin stepping). The seed is a starting guess, not the answer, and the IP is unchanged.

## Lane, stage full: 35 minutes of CPU at tt
- Cause: the first whole transistor lane (0 errors in 520 symbols) took 2087 s of ngspice CPU, 1.70 s a bit: the 2 ps step ceiling held most steps between edges, and the latency search asked for 70 UI more than the 11 UI that the lane has.
- Fix: a 5 ps ceiling (the far end moved by 3.4 mV rms over the first 6 ns; 10 ps stopped ngspice with a time step too small 66 ps in, at a tap output transistor) and a 40 UI latency search, of which 20 UI are simulated. The whole tt lane then took 1134 s (1.00 s a bit, commit 893bc32), still 0 errors in 520 symbols, and the smallest sub-eye fell from 78.3 mV (2 ps) to 71.1 mV (5 ps), the middle one in both: the worst-sample figure is the one most moved by the step, and in this pair of runs the coarser step gave the lower figure. Both runs are recorded in the README.

## Lane bench at ss: a warning taken for a failure
- Cause: the bench stopped on any "singular matrix" line; at ss the seed deck's true gmin stepping printed that warning on its way (at a channel node) and then converged.
- Fix: the bench stops on an aborted analysis, a time step too small, an error line, or a missing or garbled record, not on a warning that the solver recovered from.

## Lane at ff: the tap muxes took the next cycle's slot 7
- Cause: the plane streams change 1.25 UI before s0 rises, 2.75 UI into slot 7, while tx_sel8's gate 7 is still open. The new d7 ran through the open gate (d -> y is faster than s -> y) and reached the converter output 143 to 150 ps after it changed at ff (194 ps at tt), until gate 0's bit arrived. The lane places the streams 200 ps after s_k, so the tap muxes' P ranks close on slot 7 at 2.75 UI + 54 ps after d7 moved: at ff they took the next cycle's bit for every slot 7 (4 streams of 32 symbols), which is the tap's wrong first post-cursor seen in the fit, and the sub-eyes closed (11 errors in 520). At tt the output was half-way there at the tap's closing edge. The sel8 bench missed it: its d7 was held at 0 and it looked at y 1.5 and 2.5 UI after s_k only. With d7 toggling and the output checked over both P ranks' closing edges (+-10 ps), the first-cut selector gives 4 window errors at ff (least margin -330 mV) and 2 at tt (-13 mV) (bench blk_sel8).
- First fix: a hold latch on d7 inside tx_sel8, transparent while s7 is low and holding while s7 is high (window errors 0 at tt, ff, ss_cold, bench blk_sel8). Lane at ff, commit 4cda02c: 0 errors in 520 symbols, sub-eyes 95.6, 88.6, 109.4 mVppd, width 0.344 UI, 11.41 pJ/bit, 1189 s CPU. But the lane at tt on commit 37c7f2e (the latch and the balanced tx_sel4) found no operating point from its seed (timestep too small at a converter cascode, NaN); the latch is bistable while s7 is high, as it is at t = 0, and the seed does not set its state.
- Second try: a four-inverter delay on d7 (d7 -> h7 229 to 568 ps over ff, tt, ss_cold; window errors 0, bench blk_sel8). The lane at tt on commit 152fed0 found no operating point either (dynamic gmin, true gmin and source stepping failed; stopped after 13 minutes). Operating-point decks of the whole slice from the lane's seed, at tt: the first-cut selectors with either tx_sel4 converged in 23 to 27 s; the four-inverter delay failed (no answer in minutes) with either tx_sel4, and so did a two-inverter one behind an RC; the same delay left hanging, with gate 7 fed from d7, converged (54 s). So an active stage in front of gate 7 is what the whole-slice operating point does not survive, not the balanced tx_sel4.
- Fix: a passive low-pass on d7, rppd 1.21 kohm and a 0.48 pF MIM (tau 0.58 ns): h7 moves about 15 % of the swing before gate 7 shuts, under the output inverter's switching point, and settles long before slot 7 opens again; at the opening the MIM's charge takes cn most of the way at once. d7 -> h7 366 to 561 ps over ff, tt, ss_cold; window errors 0, least margin 290 mV (ff) (bench blk_sel8). The whole-slice operating point converges at tt (26 s) and ff (24 s). The selector and converter delay spreads 143 to 291 ps over the corners (bench blk_sel8); with the stream placed 200 ps after s_k, the P ranks close 346 ps and 444 ps after s_k, so the slot's value must arrive before 346 ps less the latch setup and stay past 444 ps: about 50 ps of margin at ss_cold and 90 ps at ff.

## tx_sel4: ci- and cq-timed edges 5.8 ps apart
- Cause: the slot 1 and 3 edges come from cq through stage A or B and then stage Y's upper pairs, the slot 0 and 2 edges from ci through stage Y's select pair alone: 13.5 ps against 7.7 ps (bench blk_sel4, tt), so every other UI was 5.8 ps short, in the main and the tap muxes.
- Fix: stage C, one CML pair of the same HBTs that buffers ci to C-level (loads from a bypassed level-shift resistor) ahead of stage Y's select pair; its load resistor sets the match. Stage Y went to Nx 3, since the sharper select edges drove its VBE to 0.962 V at ss_cold at Nx 2 (bench blk_mux4). Costs 1.1 mA a selector. In place (bench blk_mux4) the ci- and cq-made output crossings now land within 0.15 ps of each other on average at tt, ff, ss and ss_cold, and all crossings within 1.9 ps. Left: the held-output dips at stage Y's select crossings (a held 1 falls to about 190 mV of 300 mV, bench blk_sel4), from the charge of its tail and emitter nodes; a bleed on the emitter nodes let the unselected slot through (+-7 mV) and was not kept.

## Lane runs of this work (stage full, 520 symbols compared)
| corner | commit | circuit | errors | sub-eyes (mVppd) | width (UI) | energy (pJ/bit) | CPU (s) |
|---|---|---|---|---|---|---|---|
| ff | 4cda02c | tx_sel8 hold latch | 0 | 95.6, 88.6, 109.4 | 0.344 | 11.41 | 1189 |
| tt | 37c7f2e | hold latch, balanced tx_sel4 | no operating point | | | | |
| ff | 37c7f2e | hold latch, balanced tx_sel4 | 0 | 108.6, 101.7, 114.8 | 0.375 | 12.06 | 1402 |
| tt | 152fed0 | inverter delay, balanced tx_sel4 | no operating point (stopped after 13 min) | | | | |
| ff | 152fed0 | inverter delay, balanced tx_sel4 | stopped by hand after its operating point, to free the core | | | | |
| tt | f620b0d | low-pass, balanced tx_sel4 | 0 | 91.7, 87.5, 99.4 | 0.359 | 10.51 | 964 |
| ff | f620b0d | low-pass, balanced tx_sel4 | 0 | 109.0, 102.1, 115.1 | 0.375 | 12.05 | 1125 |
| ss_cold | f620b0d | low-pass, balanced tx_sel4 | 0 | 79.4, 75.6, 90.1 | 0.344 | 9.08 | 877 |
| ss | 1a143cc (circuits of f620b0d; headers only since) | low-pass, balanced tx_sel4 | 0 | 74.8, 74.4, 89.4 | 0.344 | 9.18 | 1031 |

