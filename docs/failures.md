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

## tx_drv: headroom moved with the level-trim code
- Cause: the followers, the pre-drivers and the pre-driver rail were biased from the trimmed DAC outputs, so the pre-driver swing, the rail drop and every current scaled with the code. The trim may drive the codes anywhere in 0 .. 63: with both DACs at 63 the pre-drivers' VCE fell to 0.459 V (ss) and the output pair's VBE reached 0.969 V (ss_cold); at code 24 the VCE reached 1.583 V (ss_cold).
- Fix: an untrimmed input ibd (tx_bias's new output ib_drv, 150 uA) biases the followers, the pre-drivers and the rail, and a fixed 70 % of each main tail; the DAC trims the other 30 % (code 32 is the nominal: 8.4 .. 12.0 .. 15.5 mA for the MSB pair). Output pairs sized for code 63 (14 and 7 emitters). The blk_drv bench now judges every HBT at codes 0, 32 and 63 at every corner.

## tx_drv: output VCE at code 63 (first cut of the fix)
- Cause: at code 63 the main and tap currents on one pad (27 mA) drop it by about 1 V; with the rail 0.54 V below vcc the output pair's VCE fell to 0.361 V at tt and 0.406 V at ss_cold (blk_drv bench, first cut).
- Fix: the rail 0.67 V below vcc (blk_drv bench, tt; 0.648 .. 0.696 V over the corners): output VCE at least 0.515 V (ss, code 63) and at most 1.462 V (ff, code 0) over tt, ss, ff and ss_cold (blk_drv bench, each corner).

## tx_drv: slower edges with the larger output pairs
- Cause: the 14- and 7-emitter output pairs (for code 63) put 40 % more base capacitance on the pre-driver loads: the 20-80 % rise at code 32 went from 16.9 ps to 20.0 ps at tt and 25.2 ps at ss (blk_drv bench, first cut).
- Fix: the main pre-drivers at twice the current and half the load (MSB 4 mA and 75 ohm, Nx 4; LSB 2 mA and 150 ohm), the swing kept at 0.3 V: 17.2 ps at ss in a one-code experiment deck (3 mA / 100 ohm gave 19.2 ps); about 7.5 mW more from vcc. Final rise at code 32 (blk_drv bench): 14.3 ps tt, 17.3 ps ss, 12.2 ps ff, 15.7 ps ss_cold.

## Lane after the output-stage change (codes 32 / 32, tap 10, z 16)
- Attempt 1, commit 7ba6ced, `signoff sim signoff/trimlevel.toml lane`: tt 0 errors in 520 symbols, sub-eyes 78.0, 72.0, 91.7 mVppd (71.1 before), smallest width 0.297 UI, 10.25 pJ/bit (9.95 before: the faster pre-drivers' 7.5 mW), 861 s of ngspice CPU. ss_cold 0 errors, sub-eyes 62.2, 55.8, 74.8 mVppd (58.4 smallest before, at 4a9f417), 0.266 UI, 8.87 pJ/bit, 983 s.
- Cause of the lower ss_cold figure, not yet checked: the fixed 70 % of each main tail now follows tx_bias's ib_drv, which is 5.9 % low at ss_cold against 4.8 % for the DAC references (blk_bias bench), so the untrimmed levels there sit about 1 % lower (level means -250.4, -79.4, 92.6, 265.1 mV); the lane runs fixed codes, where the level trim would take this up.
- The same commit at ss: 0 errors, sub-eyes 58.3, 52.3, 70.8 mVppd (59.5, 52.5, 70.3 at 4a9f417), 0.234 UI, 9.00 pJ/bit, 1126 s; at ff: 12 symbol errors (11 at 4a9f417), sub-eyes closed (-3.6, -55.2, -34.4 mVppd) with the level means in place (-271.6, -84.3, 98.8, 284.0 mV), 11.69 pJ/bit, 1091 s. The ff closure is the one already open (selector phases placed for tt), not moved by this change.
