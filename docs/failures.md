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

## tx_cmp: StrongARM offset from its cross-coupled NMOS
- Cause: the first comparator (a StrongARM alone, pair w=8u l=0.5u, latch w=2u l=0.26u) showed offsets of -16.8 .. +10.8 mV over six mismatch samples (cmp bench, tt). With the latch NMOS drawn without mismatch, the worst sample fell from -11 to -1 mV: their threshold mismatch dominates, and it barely shrank with area (4u/0.5u -12.4 mV, 8u/1u -11.2 mV in the same sample). Longer latch devices (NMOS 16u/2u, PMOS 8u/2u) slowed the regeneration so much that both latch nodes sat near 0.4 V for nanoseconds, both buffered outputs were high and the NOR latch read 0: a systematic +5 .. +21 mV with no mismatch at all.
- Fix: a static resistor-loaded preamplifier (pair w=16u l=1u, gain about 5) ahead of the StrongARM with its short latch; 37 fF on the preamplifier outputs keep the latch's kickback off the 240 kohm inputs.

## Block benches: ngspice control variables and plots
- Cause: `echo name_$tag_mv` reads a variable called `tag_mv` (ngspice has no `${tag}`); and a vector measured after one `tran` is not visible after the next `tran` (a new current plot), so a check placed after the second run failed with "vector not available".
- Fix: the unit suffix is a variable of its own (`$tag$umv`, `umv = _mv`); each check follows its own run; results kept across runs sit in the const plot or in variables.

## Logic: a flag read on the cycle after the stop read zero
- Cause: the sequencer's flag pulses are registered, and the sticky FLAGS bits take them one cycle later; a bus read of FLAGS on the first cycle that STATUS shows the safe state returned 0 (the logic bench's lsb_tail and zcal_timeout cases caught it: state safe, no flag).
- Fix: a read of FLAGS returns the sticky bits or the pulses of that cycle, so a flag reads as set from the cycle the state shows the stop.

## Characterisation: an operating point a code costs gmin stepping
- Cause: the static tables (640 points of pad_p against mc, lc and z) first ran as a loop of `alter` and `op`: every op started from nothing and went through gmin stepping, about 0.5 s each (6 minutes at tt). As one dc sweep of a point index (the code bits as bench pwl sources of it), each point starts from its neighbour's solution, yet a change of a DAC code still leaves Newton short in about half the points (37 of 64 mc codes at level 0, tt; Gray order 25 of 64 but no faster over the whole sweep; more iterations, itl2 = 400, were slower; a transient sweep cannot hold each code long enough, since the DAC's diode node settles slowly at low codes).
- Fix, in part: the point index steps by a quarter and only the DAC bits ramp between points (z's level shifters are latches and did not converge mid-ramp at ss_cold, so z and the data step). The static deck then took 89 to 111 s at tt, 155 s at ss, 154 s at ss_cold and 223 s at ff (180 s in whole steps there): the characterisation's 197 to 298 s of CPU a corner stay over the aim of well under 120 s. Open.

## Model: pulse window shorter than the channel's tail
- Cause: a 22 UI window of the pulse responses left 8 % of the MSB path's step (its DC level from the operating points) outside it, the skin-effect tail; put back as a level correction of the current symbol it moved the middle sub-eye by 13 mV.
- Fix: pulses 64 UI apart with a 60 UI window; what the window still misses (about 4 %) is spread evenly over as long again, so that a long run reaches its static level.

## Characterisation: .noise needs an AC input source
- Cause: `noise v(rx_p,rx_n) vd_m_p ...` on a DC source aborted ("no AC value") and left no onoise_total; the reader caught the missing record.
- Fix: the input source gets `AC 1` (its input-referred figure is not used).

## Model bench: training reached data with codes far from the plant's crossings
- Cause: with the plant file of the real calibration blocks (tt), the logic at its register defaults reached data in 8.97 us with z 16, mc 15, lc 15, where the plant's noiseless crossings are z 15, mc 47, lc 46. The sense path (tx_sense into tx_cmp) settles in about 282 ns after a change of sel or swap (char_sense.sp, tt: a time constant near 50 ns), and the logic's default wait after one is 16 cycles (100 ns), so the comparisons read the value from before the change. On the ff plant file, the same training with wait_sel written to 60 cycles (375 ns) found z 5, mc 45, lc 45, the crossings exactly, in 10.97 us.
- Fix: in the model bench, a training whose codes end more than 2 from the plant's crossings counts as not trained (train_us is the budget). The logic's waits were then set from the sense path's settling (merged from the logic's work); the model bench at tt then trained to z 15, mc 47, lc 46, the plant's crossings, in 15.77 us.

## Logic: comparison waits below the sense path's settling
- Cause: the logic's default waits (wait_code 20 cycles, 125 ns; wait_sel 16, 100 ns) were set against the synthetic plant files. With the calibration blocks, a sel or swap change takes 250 .. 306 ns to settle within 1 mV at a - b (the plant files' sense_settle_ns), and a code step of pad_p with the select held takes 204 .. 295 ns to reach the comparator (sense_follow bench, 146 mV, the ss_cold corner the slowest), far longer than the output stage's own code settle at pad_p (15 .. 24 ns, code_settle_ns). Waits of 1.5 times those figures, one wait for every comparison, made 46 comparisons of about 76 cycles: about 22 us, over the specification's 20 us.
- Fix: tl_cmpctl waits for each cause that changed (mc or lc, z, sel, swap, static level) with its own wait, and shortens a code's wait by 9 cycles per halving of the step (the sense path settles as a first-order step, 41 ns less for half the step at ss_cold); the third level-trim search is a 4-bit search in a 16-code window around the first mc result, with a full search when it ends at a window edge. Defaults at 1.5 times the slowest corner: cold training 2523 cycles, 15.8 us, 42 comparisons (logic bench on the tt plant file).
