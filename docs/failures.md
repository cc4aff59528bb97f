# Design failures

One short note per failure met while designing: what was seen (its figure and the run that showed
it), the cause, and the fix, or "open" with its row in signoff/pending. Oldest first; the working
detail of each (every attempt's deck and figures) is in the git history of this file.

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
- Fix: a 5 ps ceiling (the far end moved by 3.4 mV rms over the first 6 ns; 10 ps stopped ngspice with a time step too small 66 ps in, at a tap output transistor) and a 40 UI latency search, of which 20 UI are simulated. The whole tt lane then took 1134 s (1.00 s a bit, commit 893bc32), still 0 errors in 520 symbols, and the smallest sub-eye fell from 78.3 mV (2 ps) to 71.1 mV (5 ps), the middle one in both: the worst-sample figure is the one most moved by the step, and in this pair of runs the coarser step gave the lower figure. Both runs are recorded in the records of the runs (docs/records.md).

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

## Wake bench: the levels inverted while asleep
- Cause: the far-end load of the first wake deck sat behind the 1 H bench choke that the .ac decks use to open the far end; its L/R of about 5 ms held the load current through the sleep, so with every tail off the bench pads showed the awake levels with their sign turned (+450 mV at level 0).
- Fix: the choke is only in decks with .ac runs; the wake transient has the plain 100 ohm.

## Output-stage benches: operating points at 0.2 s of CPU each
- Cause: in a dc sweep of the output stage, about a third of the points (a code, a level, or even vcc moved by 5 mV) fail Newton from the previous point and need dynamic gmin stepping, some 300 iterations (ngspice reports the VBIC self-heating's temperature limiter receiving NaN); 640 points of pad_p curves took 145 s of CPU at tt. Raising itl2, gmin or rshunt did not help; a transient sweep of the code is faster but its settling has a tail of several ns (the HBTs' thermal time constant), so it would need long holds.
- Fix: the pad_p curves are made once, in the mismatch bench, which needs them; outstage takes only the replica and the comparator path from its sample. Each bench orders its decks' devices as the output stage first and the calibration path after, so a deck of the output stage alone (the final measurements) is the prefix of the characterisation deck and draws the same for it.

## outstage: comparator offset search
- Cause: `meas ... at=` at the transient's stop time fails (out of interval); and the bench offset source in series with the precision resistor was written with its nodes the other way round, so the search's ends decided the opposite of what it expected and it stopped. A search range centred on zero left one sample's a - b at one end of the range, since rep and ext differ by up to a code at z = 16.
- Fix: the transient runs 1 ns past the read; the source raises ext by its value; the range is centred where a - b = 0 at the operating point.
- Then: with the fault patch of tx_drv applied, at tt, one step of the search (a - b about 2.5 mV) stopped with "Timestep too small" at the comparator's second decision (ngspice named the code line sel2), with gear and with gear at maxord 2; trap and gear at reltol 1e-4 both ran it (6.8 s and 10.5 s of CPU). The characterisation deck of outstage integrates with trap.

## tx_drv: headroom moved with the level-trim code
- Cause: the followers, the pre-drivers and the pre-driver rail were biased from the trimmed DAC outputs, so the pre-driver swing, the rail drop and every current scaled with the code. The trim may drive the codes anywhere in 0 .. 63: with both DACs at 63 the pre-drivers' VCE fell to 0.459 V (ss) and the output pair's VBE reached 0.969 V (ss_cold); at code 24 the VCE reached 1.583 V (ss_cold).
- Fix: an untrimmed input ibd (tx_bias's new output ib_drv, 150 uA) biases the followers, the pre-drivers and the rail, and a fixed 70 % of each main tail; the DAC trims the other 30 % (code 32 is the nominal: 8.4 .. 12.0 .. 15.5 mA for the MSB pair). Output pairs sized for code 63 (14 and 7 emitters). The blk_drv bench now judges every HBT at codes 0, 32 and 63 at every corner.

## tx_drv: output VCE at code 63 (first cut of the fix)
- Cause: at code 63 the main and tap currents on one pad (27 mA) drop it by about 1 V; with the rail 0.54 V below vcc the output pair's VCE fell to 0.361 V at tt and 0.406 V at ss_cold (blk_drv bench, first cut).
- Fix: the rail 0.67 V below vcc (blk_drv bench, tt; 0.648 .. 0.696 V over the corners): output VCE at least 0.515 V (ss, code 63) and at most 1.462 V (ff, code 0) over tt, ss, ff and ss_cold (blk_drv bench, each corner).

## tx_drv: slower edges with the larger output pairs
- Cause: the 14- and 7-emitter output pairs (for code 63) put 40 % more base capacitance on the pre-driver loads: the 20-80 % rise at code 32 went from 16.9 ps to 20.0 ps at tt and 25.2 ps at ss (drv bench, first cut).
- Fix: the main pre-drivers at twice the current and half the load (MSB 4 mA and 75 ohm, Nx 4; LSB 2 mA and 150 ohm), the swing kept at 0.3 V: 17.2 ps at ss in a one-code experiment deck (3 mA / 100 ohm gave 19.2 ps); about 7.5 mW more from vcc. Final rise at code 32 (blk_drv bench): 14.3 ps tt, 17.3 ps ss, 12.2 ps ff, 15.7 ps ss_cold.

## Characterisation: an operating point a code costs gmin stepping
- Cause: the static tables (640 points of pad_p against mc, lc and z) first ran as a loop of `alter` and `op`: every op started from nothing and went through gmin stepping, about 0.5 s each (6 minutes at tt). As one dc sweep of a point index (the code bits as bench pwl sources of it), each point starts from its neighbour's solution, yet a change of a DAC code still leaves Newton short in about half the points (37 of 64 mc codes at level 0, tt; Gray order 25 of 64 but no faster over the whole sweep; more iterations, itl2 = 400, were slower; a transient sweep cannot hold each code long enough, since the DAC's diode node settles slowly at low codes).
- Fix, in part: the point index steps by a quarter and only the DAC bits ramp between points (z's level shifters are latches and did not converge mid-ramp at ss_cold, so z and the data step). The static deck then took 89 to 111 s at tt, 155 s at ss, 154 s at ss_cold and 223 s at ff (180 s in whole steps there): the characterisation's 197 to 298 s of CPU a corner stay over the aim of well under 120 s. Open (signoff/pending, model_characterise_cpu).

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

## mismatch: the DAC curves do not add bit by bit
- Cause: to save CPU the pad_p curves against mc and lc were built from code 0 and each bit alone; at tt the drop per code falls from 6.0 mV (code 0 to 1) to 4.2 mV (bit 5 alone, per code), so the sum of the bits missed code 63 by 27.6 and 30.5 mV (two samples) and the trimmed RLM fell to 0.97 and 0.99.
- Fix: back to a dc sweep of every code at each level; the mismatch bench costs the CPU that this takes.

## Lane at ff: the tap muxes took the next cycle's slot 7
- Seen: after the output-stage change (codes 32 / 32, tap 10, z 16; commit 7ba6ced, `signoff sim
  signoff/trimlevel.toml lane`) the lane at ff made 12 symbol errors (11 at 4a9f417), sub-eyes
  closed (-3.6, -55.2, -34.4 mVppd) with the level means in place; tt, ss and ss_cold 0 errors.
- Cause: the plane streams change 2.75 UI into slot 7 while tx_sel8's gate 7 is still open; the
  new d7 ran through the open gate and reached the converter output 143 to 150 ps after it changed
  at ff (194 ps at tt), and the tap muxes' P ranks close on slot 7 at 2.75 UI + 54 ps after d7
  moved, so at ff they took the next cycle's bit for every slot 7. The sel8 bench missed it (d7
  held at 0); with d7 toggling the first-cut selector gives 4 window errors at ff (least margin
  -330 mV) and 2 at tt (-13 mV) (bench blk_sel8).
- Attempts: a hold latch on d7 (bistable at t = 0; tt on 37c7f2e) and a four-inverter delay (tt,
  152fed0) left the lane without an operating point: an active stage in front of gate 7.
- Fix: a passive low-pass on d7, rppd 1.21 kohm and a 0.48 pF MIM (tau 0.58 ns): window errors 0,
  least margin 290 mV (ff) (bench blk_sel8); the lane on f620b0d: 0 errors at tt, ff and ss_cold.
- Also seen (7ba6ced, cause not checked): ss_cold's smallest sub-eye 55.8 mVppd (58.4 at 4a9f417).

## tx_sel4: ci- and cq-timed edges 5.8 ps apart
- Cause: the slot 1 and 3 edges come from cq through stage A or B and then stage Y's upper pairs, the slot 0 and 2 edges from ci through stage Y's select pair alone: 13.5 ps against 7.7 ps (bench blk_sel4, tt), so every other UI was 5.8 ps short, in the main and the tap muxes.
- Fix: stage C, one CML pair of the same HBTs that buffers ci to C-level (loads from a bypassed level-shift resistor) ahead of stage Y's select pair; its load resistor sets the match. Stage Y went to Nx 3, since the sharper select edges drove its VBE to 0.962 V at ss_cold at Nx 2 (bench blk_mux4). Costs 1.1 mA a selector. In place (bench blk_mux4) the ci- and cq-made output crossings now land within 0.15 ps of each other on average at tt, ff, ss and ss_cold, and all crossings within 1.9 ps. Left: the held-output dips at stage Y's select crossings (a held 1 falls to about 190 mV of 300 mV, bench blk_sel4), from the charge of its tail and emitter nodes; a bleed on the emitter nodes let the unselected slot through (+-7 mV) and was not kept.

## Output-stage benches: a synthetic plant in a sign-off bench
- Cause: the outstage and mismatch benches filled the plant fields they do not characterise from the synthetic parameter files of the first logic bench; once the logic bench moved to characterised files, the synthetic generator was deleted and both benches stopped with an import error.
- Fix: no synthetic figures in a bench. The comparator's spread, noise and decision time are the characterisation's stated assumptions (benches/ostage.py, CMP_ASSUMED, the same values and sources as tl/characterise.py); outstage runs zcal alone (CTRL written without ltrim_en), so the level fields it does not characterise are never read, and they only complete the file's format, from the committed characterised plant file of the corner.

## Sign-off run: mismatch samples at ss past their time limit
- Cause: a mismatch sample at ss takes 740 to 839 s of CPU (its pad_p sweeps converge slowly at 100 C), three to seven times the other corners; with the lanes and 32 samples sharing eight cores, three ss samples ran past the bench's 15 minutes and gave no value (signoff run, 23c12e7).
- Fix: the time limits (`minutes`) of the lane, mismatch, outstage, model and wake benches raised to 60, 60, 30, 30 and 20; the bench is unchanged. The slow sweep itself is open (signoff/pending, model_characterise_cpu names the same slow dc sweeps in the characterisation).

## The termination-leg fault: three runs with no operating point
- Cause: with the fault's patch (tx_drv's fixed leg on pad_p sized for the whole 50 ohm) the outstage bench read 42.8 to 44.6 ohm on 29 of 32 runs, under the zout limit, but at ss sample 8 and ff samples 3 and 8 one of its transients found no operating point ("timestep too small" at an emitter follower); a run that gives no value is no catch, so signoff did not count the fault as caught (signoff run, 23c12e7). The clean design gave a value on all 32 runs.
- Fix: none to the bench: the schematic patch was retired in d3d98fc, when the benches began to simulate the extracted tx_drv (a schematic patch no longer reaches what is simulated); the same slip is now the layout fault of signoff/tx_drv.toml (layout_term_leg), which LVS catches.

## Drawn output stage: return loss under 10 dB
- Seen: the first layout (commit 8bc4acf) put 92 fF on each pad, over the schematic's estimate of
  10 fF: return_loss_drawn 8.66 dB at tt (signoff sim signoff/tx_drv.toml return_loss --corner tt,
  against 10.38 dB on the schematic, whose pad held 428.7 fF at 5.12 GHz).
- Four attempts in the layout: narrower pad buses and stubs (8.92 dB, commit f867616); the
  schematic's legs drawn (9.61 dB at tt); output pairs one seventh smaller (9.93 dB at tt); the pad
  wiring's stacks and gaps, each pad 56.5 fF (commit 77d016d). There (signoff sim
  signoff/tx_drv.toml return_loss --corner C -j 1): tt 10.16, ff 10.05, ss 9.94, ss_cold 9.96 dB.
- Cause: each pad was one node of 404 to 438 fF at 5.12 GHz; 10 dB allows 414 fF at one node, and
  the output row's floorplan left no room.
- Fix: tx_coil, a drawn coil in series at each pad (the kit's inductor2 PCell; C - L - C), modelled
  by layout/coil_model.py. Drawn at d 74 um, two turns: 0.632 nH, 1.89 ohm at dc; coil_srf 34.16
  GHz at ss (34.16 to 34.25 over the corners; `signoff run signoff/tx_coil.toml`, commit 2091e69);
  d 86 um (0.752 nH) resonated at 29.6 GHz by the model, under 30 GHz, and was not drawn.
  return_loss_drawn (`signoff run signoff/tx_drv.toml`, the circuit of 442a0eb): tt 18.67, ss
  17.21, ff 18.17, ss_cold 17.07 dB; tx_drv's fixed leg re-centred for the coil, 59.5 -> 56.8 ohm.

## Drawn output stage: a floating dummy leg and no operating point at ss_cold
- Cause: the layout's dummy termination leg at each pad's outer end had its two ends joined and tied to nothing; its net had only capacitors, so the extracted netlist was singular there ("singular matrix: check node xtx.xdrv.net_n149_115_55"), and at ss_cold the lane's characterisation found no operating point (gmin and source stepping failed; signoff sim signoff/trimlevel.toml lane --corner ss,ff,ss_cold, commit f867616; ss and ff converged). Fix: the dummy legs' tops are wired to vcc (commit of this fix: "the dummy termination legs tied to vcc"); every net of the merged extraction now has a dc path to a port (a one-off check of the netlist's dc paths run in this work, not a committed test).

## Drawn output stage: the extracted netlist simulates slowly
- Cause: Magic writes one device per MOS finger, per fixed npn cell and per resistor: 544 device lines against the schematic's 130 or so, and the lane's transistor deck at tt went from 0.80 to 1.04 s of CPU a bit (1.77 at ss, 1.58 at ff), its characterisation and model from 134 to 526 s (signoff sim lane, tt, ss, ff, on commit f867616 and before); the return-loss bench took 745 s at ss. Fix: layout/merge_parallel.py merges each device's parallel copies (same model, nets and sizes) into one line of m copies (ad/as/pd/ps averaged), every capacitor kept; `make extracted` runs it on `signoff extract`'s netlist and both configurations give it to signoff as tx_drv's `extracted` netlist, which signoff matches against the schematic again. 544 device lines to 133; return_loss_drawn at tt 8.9225 dB both ways, 72 s of CPU against about 150 (commit f867616's layout).

## outstage at ff: the comparator search stopped on the extracted stage
- Cause: in the run "clean clone, 717f54b" (`.ci/run`), the outstage bench at ff without mismatch stopped in its comparator offset search: one of its transients (trap, the method chosen earlier because gear stopped there on the schematic) ended with "Timestep too small ... trouble with node xsense.dp7" at 17.8 ns, so the return_loss row had no value at ff and signoff's spec group ended in ERROR; the eight ff samples and every other corner ran. Fix: `.options rshunt=1e12` in that deck (1 pA a volt from every node to ground). The failing deck, copied from that run, ran through with it and with gear alike (ngspice alone, ff); the bench was then run again at every corner and sample (`signoff sim signoff/trimlevel.toml outstage -j 4`), see the records of the runs (docs/records.md) for its figures.

## IBIS bench: the ff transient from the low state into 50 ohm to 0 V
- Cause: the ibis bench's first form started each fixture's transient at static level 0; into 50 ohm to 0 V the output pair sits saturated there (pin about 0.9 V at ff, its base about 2.0 V: vcc less the rail drop X of 0.65 V, tx_drv header), and at ff the transient stopped at its first step ("Timestep too small; initial timepoint", an output HBT of the extracted tx_drv) after a converged operating point; gear, trap, `rshunt=1e12` and `itl4=100` stopped alike (copies of the deck run with ngspice alone, ff).
- Fix: every fixture's transient starts at static level 3 (the pin's pair off): the falling edge first, then the rising one; it runs through at tt, ss, ff and ss_cold (`make ibis`; `signoff sim ... ibis --corner ss_cold`).

## Logic through the stock OpenROAD flow: setup missed at the slow corner
- Seen: flow/run.sh (ihp-sg13g2, CORNERS slow fast, 5 % derate early and late) missed setup at the
  slow corner on clk160 paths into tl_cmpctl's need_code (about 30 cells from tl_ltrim's trial
  offset through the code step, its halvings and the wait arithmetic): -1.74 ns after the flow's
  repair at CTS (RTL of 8c4f519); then the checker's popcount of 128 error bits into
  chk_word_errors, -0.27 ns after global routing (3c4c792).
- Fix: tl_cmpctl computes the wait for each count of halvings (0 to 4) from the registers beside
  the code path, so that a code step only selects one of five (yosys equiv_induct proves the module
  equal to 8c4f519's); tl_prbs counts the error bits with a balanced tree of adders (b244217;
  200000 vectors in Icarus against the old function, no difference). Neither the clocks, the port
  budgets nor the derate were changed.
- After (RTL of b244217, flow files of 2d4532c; `make flow`): worst setup slack 0.107 ns (slow),
  worst hold slack 0.071 ns (fast), 0 routing and design-rule violations, 5 % derate.

## tx_drv with the level trim: output VCE under 0.4 V at DAC codes 63, tap 0
- Seen: at mc = lc = 63 with the tap code at 0 the output HBTs fell to VCE 0.381 .. 0.401 V at tt
  and 0.362 .. 0.380 V at ff over 8 samples (outstage bench, extracted tx_drv, commit 717f54b),
  under the kit's 0.4 V; the worst device an off tap pair (qotlp, qotln).
- Cause: the level trim could drive mc and lc anywhere in 0 .. 63, and VCE falls about 6 mV a code.
- Fix: a code ceiling, LEVEL_CODE_MAX = 52, in tl_ltrim and tl_top (the trim searches 0 .. 52 and
  flags a target not reached at 52; OVR_MC and OVR_LC clamped to it). At 52 the worst nominal VCE
  is 0.432 V (ff, z 4), 32 mV above the limit against the samples' spread of about 20 mV.

## The logic through the flow, after the code ceiling: setup missed by 0.031 ns, and an antenna diode over the fanout limit

- Cause: with the level-code ceiling merged into tl_ltrim and tl_top, the stock flow's slow
  corner missed setup by 0.031 ns on the PRBS checker's one-cycle word count (the seven-level
  adder tree from err_bits to chk_word_errors, about 6 ns at slow), and the final report listed
  one max-fanout violation: detailed routing had put an antenna diode (sg13g2_antennanp) on the
  reset synchroniser's output net, whose eight loads repair_design had already filled to the
  limit (`signoff sim signoff/trimlevel.toml flow` on 11b39e4).
- Fix: the word count in two stages (eight 16-bit counts registered, then their sum; the
  checker's outputs one cycle later). The next flow run met setup by 0.339 ns and hold by 0.058
  ns, with no routing or design-rule violation and no antenna diode on a full net (the same
  command on the working tree of the fix). Nothing guards the diode case but the flow's own
  report, which the flow bench reads as it is.

## The AMI against the transistor lane: 36.8 % at tt on its first analog channel

- Cause: the lane's AMI step first put the specification's 200 fF of pad and ESD at the
  transmitter's pads and computed the channel exactly; the transistor stage has 415.8 fF there
  (the IBIS file's C_comp: pad, ESD and the extracted stage), and the lane's own 5 ps step
  ceiling under gear damps the channel's response. ami_error_pct on the tt lane of the clean
  clone of 717f54b (`benches/lane.py --reuse`): 36.81 %, 18.50 % with the C_comp alone.
- Fix: the analog channel carries the IBIS file's C_comp of the column, and GetWave's output is
  run through the lane's own channel deck and solver in ngspice (ami_error_exact_pct, the exact
  channel, printed beside it). Clean clone of e652028: 10.28 / 7.40 / 16.59 / 4.30 % at tt / ss
  / ff / ss_cold (exact channel 16.33 / 5.84 / 23.22 / 11.28 %).

## The lane with the calibration blocks in tx_slice: no operating point at first

- Cause: the lane's seed decks passed none of the calibration blocks' nodes to the whole deck,
  and in seed_out tx_cmp's output latch settled at its balance point (about 0.65 V on both
  outputs); the full deck fell into gmin stepping, which failed (`signoff sim ... lane --corner
  tt`, branch slice).
- Fix: the calibration blocks' nodes seeded from seed_out and the latch seeded in one state
  (out_p low); the rerun found its operating point directly (0 errors in 520 at tt).

## The AMI library: a refused AMI_Init passed the stimulus through

- Cause: the .ami declared `msb_code` and `lsb_code` as Range 32 0 63, but the library refused
  every code off its tables' grid 16..48; pyibis-ami's AMIModel calls AMI_Init and drops its
  return value, and AMI_GetWave on the null handle returned 0 and left the wave as it came. So a
  host through pyibis-ami alone got its own stimulus back as the transmitter's output, with no
  error: at msb_code 0, 63 and 12 (pyibis-ami 10.1.0 on the library of f6ca1a2 with its
  ami/tl_tables.h, 16 UI of stimulus; msb_code 32 came out processed).
- Fix: the tables' code grids run 0..52 in steps of 4 (the logic's ceiling of the level codes)
  and the .ami says Range 32 0 52, the span the library accepts; a code outside the tables'
  grid is still refused with a message. tl.ami's host records AMI_Init's and AMI_GetWave's
  return values (pyibis-ami drops them) and raises on a 0, on a missing handle or on an error
  message; each GetWave reports a refusal in its status out-parameter too. Tests: the library
  refusing code 53 and 63 through pyibis-ami, and stand-in libraries that give each sign of a
  refusal alone.

## The AMI library: use after free on refused Inits and closed handles

- Seen (the single-file library of f6ca1a2): a refused AMI_Init returned a pointer into one global
  string, which the next refusal rewrote, and two instances refused at once raced on it;
  AMI_GetWave and AMI_Close took the memory handle as the model's address, so GetWave after Close
  and Close twice used freed memory (each a heap use after free under -fsanitize=address); the
  parameter reader recursed and overflowed its stack on a 300,000-deep nesting
  (tests/cases/ami_bad_inputs.cpp under -fsanitize=address,undefined).
- Fix: the entry points (ami/ami_entry.cpp) hand out tokens from a counter never reused, in a
  registry of live instances under a mutex (a null, closed or unknown handle is refused without a
  dereference); a refused Init's message goes into a table never freed (at most 256, each cut at
  1000 characters); the reader is iterative and refuses a tree deeper than 16 branches. The driver
  runs clean under both sanitizers (`make ami-asan`) and its four-thread case under
  -fsanitize=thread (`make ami-tsan`), where the library of f6ca1a2 shows a data race.

## The IBIS waveforms into 50 ohm to 0 V: the output pair saturated (the saturated V-t fixture)

- Seen: into 50 ohm to 0 V the low state pulls the pin to about 0.86 V, under the output pair's
  bases: the pair saturated (a state the stage never sees in use) and its waveform did not reach
  the pin's own I-V level in that fixture: at tt 0.8623 V against 0.8366 V, 25.7 mV off (`signoff
  sim signoff/trimlevel.toml ibis --corner tt` at f6ca1a2); the file of `make ibis` at 3a61166
  quoted 16.5 mV at ss and 37.0 mV at ff.
- Cause: the fixtures (50 ohm to 0 V and to vcc, pad_n's bench pad open) took the stage out of
  its operating region.
- Fix: the fixtures are 50 ohm to vcc and to vcc - 0.5 V with pad_n in the same fixture; the bench
  refuses a fixture with an output HBT under VCE 0.4 V and a table not settled within 0.1 % of its
  swing of the I-V's dc level over its last 0.5 ns. `make ibis` at 968367f: smallest VCE 0.781 V
  into vcc and 0.530 V into vcc - 0.5 V at tt; the last rows within 0.24 mV of the I-V's dc level
  at every corner and fixture.

## The damped far end: the lane's sub-eyes 6 to 9 % low

- Seen: the lane computed its far end in its own transient under gear at the 5 ps step ceiling;
  its smallest sub-eye at tt was 86.65 mVppd (`signoff sim signoff/trimlevel.toml lane --corner
  tt` on f6ca1a2).
- Cause: gear at a fixed step evaluates every lumped network at a warped frequency (about
  w (1 + (w h)^2 / 3) at step h, with some damping), and the channel model is a ladder of lumped
  sections, so the far end read low; the characterisation's pulse deck carried the same damping.
- Fix: the far end is the near end, v(pad_p) - v(pad_n), through the channel's exact transfer
  T(f) = V_rx / V_pad from one `.ac` of the channel and the bench receiver (benches/lib.py,
  exact_far_end), for the lane and the characterisation's pulse responses alike; the transform
  pads 3000 UI of zeros (the channel's skin branches settle slowly; tests/test_farend.py). On
  e10351d at tt: subeye_min_mv 94.48 against the transient's own 86.65 (subeye_min_solver_mv),
  model_error_pct 4.47; 6.5 s of CPU for the `.ac`.

## The kind window

- Seen: the lane compared 520 symbols sent from the PRBS13 generator's reset state, one kind window
  of the 8191-symbol period. At tt and the trained codes
  the link model gives 89.63 mV of smallest sub-eye on that window, 72.66 mV over the whole period,
  74.94 mV on its worst 520-symbol window (`signoff sim signoff/trimlevel.toml lane --corner tt` at
  0ea58f1); the design review's AMI figures over a whole period were 17 to 19 % below those on that
  window.
- Cause: the reset state's window is 23 % above the period's figure, so the margin to 60 mVppd
  stood on a window a board's PRBS13 would not keep to.
- Fix: tl_regs holds the generator's state at the start of data (SEED, 0x17, reset 0x1FFF; a zero
  is refused and sets FLAGS bit seed_zero); tl.model.period_subeyes gives the period's sub-eyes
  (row subeye_period) and the worst window that starts in mux slot 0, and the lane writes the state
  that sends it (tl.prbs.seed_for_window) into SEED and measures on it. On the same run: the
  transistors' smallest sub-eye 68.96 mV on the worst window, model_error_pct 10.77, ami_error_pct
  13.55, smallest width 0.3281 UI.

## The pad counted twice

- Seen: depending on which of the IBIS buffer (its V-t tables or [Ramp], and C_comp) and the AMI a
  simulator takes the edge from, the same package's sub-eyes moved by -27 % to +47 % against the
  transistors (a design review's checks on the clean clone of 8710bb6, run apart from the benches).
- Cause: the AMI's edge (one 20-80 % time, 15.2 ps at tt) was measured at the pads, so it already
  held the pad's pole (25 ohm x 416 fF = 10.4 ps), and the analog channel, the IBIS buffer with
  its C_comp, added that pole again.
- Fix: one part carries each: the IBIS file the analog edge (its V-t tables and [Ramp]) and the
  pad (C_comp), the AMI's GetWave the levels, the tap, the wake envelope and the rest of the
  stage's measured step response, a residual filter made against the IBIS buffer's own step into
  the same 100 ohm (ami/make_tables.py); the lane's AMI figure builds the analog channel from the
  IBIS file as a standard flow does (tl.ami). ami_error_pct 3.90 % at tt (`signoff sim
  signoff/trimlevel.toml lane --corner tt` on dfee936); the other corners were not run then.

## The edge's tail

- Seen: the AMI made each edge a straight ramp from one 20-80 % time, which drops the step's slow
  tail (at tt the transistor stage's step at the pads is at 97.5 % 50 ps after its 50 % point and
  at 98.7 % one UI after it: `signoff sim signoff/trimlevel.toml ami_tables --corner tt` on
  d5facd0); edges 1.5 times slower moved the sub-eyes 12 to 18 % (the same design review's checks).
- Fix: the ami_tables bench records the main and tap paths' whole step responses at the pads
  (1 ps grid, 0.3 ns before to 1.05 ns after the input edge), and the model applies the residual
  filters MAIN_STEP and TAP_STEP (0.512 ns long, the tail in them) in place of the ramps.

## The operating point's level held before the record

- Seen: on the CI run of a clean clone of 7a3b540 the lane's AMI figure was 23.51 % at ss (above
  20 %; 3.90 tt, 8.15 ff, 7.90 ss_cold).
- Cause: the exact far end held v0, the near end at the record's first sample, from long before
  the record, and the channel's slow tail (about 3000 UI) carried it across the window. The slice
  starts from whatever static level its operating point finds (v0 of -493 mV, level 0, at ss;
  +493 mV, level 3, at ss_cold; about 0 at tt; -390 mV at ff), a disparity no data stream has; the
  link model held level 0 before its record and the AMI its first sample.
- Fix: the lane holds the near end's mean over the data sent (`held_mean_v`), as if balanced data
  had run long before; the link model holds each path's bits and its nonlinear term at their
  means, and the AMI's far end its own stimulus's mean. The clean-clone CI run of 310e49d:
  ami_error_pct 4.22 / 5.07 / 5.14 / 16.61 %, model_error_pct 4.46 / 7.93 / 2.35 / 15.72 %, 0
  errors at every corner. The characterisation's pulse deck keeps its own static level.

## The stuck comparator: trained "successfully" to mid-scale codes

- Seen: the design review, with a bench written apart from the project, drove a comparator stuck
  at one output and got data with trained = 1 and FLAGS 0x0000 (z 16, mc 26, lc 26, about 2600
  cycles).
- Cause: each loop took the mean of its two swapped searches with no check of how far apart they
  ended; a stuck comparator ends them at opposite rails (z 31 and 0; mc and lc 0 and 52), whose
  mean is mid-scale, and the out-of-reach flag needed both at one rail. Nothing saw whether the
  comparator decided at all.
- Fix: a pair converges only when its results lie within a swap tolerance (SWAP_TOL, SWAP_TOL_LC:
  18 codes for z and mc, 36 for lc at reset) and not both at one end, else it runs again until the
  step's time-out, which sets to_zcal or to_ltrim and its causes (FLAGS bits 9 .. 12: swap_z,
  swap_mc, swap_lc, no_dec). tx_cmp has a decided output `dec` (dp xor dn; port cmp_dec of
  tx_slice), and tl_cmpctl reads out_p only with dec high. `signoff sim signoff/trimlevel.toml
  logic` (commit fe97ebc; 28 cases, 0 failed): stuck_0 and stuck_1 stop in safe at cycle 2117
  with to_zcal and swap_z, no_decision with to_zcal and no_dec.

## The time-outs that could not fire

- Seen: with the LSB tail beyond reach the sequencer stopped in SAFE at cycle 1817 with reach_lc
  only, TO_LTRIM never firing (the design review's figures).
- Cause: every step had a bounded length (zcal at most about 810 cycles against 2048, the level
  trim about 3600 against 8192, bias, tap and wake fixed), and an out-of-reach loop ended itself
  on its flag.
- Fix: a loop step ends only on a converged loop; one that has not converged runs its pair again,
  so a stuck step always reaches its time-out. The fixed-length steps (bias, tap, wake) are
  documented as such. The logic run of fe97ebc: lsb_tail stops at cycle 8850 with FLAGS to_ltrim
  and reach_lc, lc held at the ceiling 52; the reset test walks through all nine states in 4923
  cycles with no unknown output.
- Also met: the cocotb harness skipped a rising edge between two bus accesses back to back; each
  access now drives at once when it starts in the clock's low phase.

## The offset budget: the plant's 5 mV against the read path's 7.03 mV

- Seen: the plant files' `cmp_offset_sigma_v` was 5 mV at `a - b` (tx_cmp's own sigma through
  tx_sense's gain of 0.4), leaving out tx_sense's rhigh dividers: the sense bench's 4 samples at
  tt gave -13.06 .. +13.01 mV at `a - b`.
- Cause: an offset beyond the budget clips one search of a swapped pair where the trained code
  sits within a few codes of an end of its range, so the logic's offset cases must carry the
  whole read path's spread.
- Measured: `blk_calpath`, 16 mismatch samples at tt (`signoff sim signoff/trimlevel.toml
  blk_calpath --corner tt --samples 16`, working tree of 207e84c): -13.44 to +11.76 mV, sigma
  7.03 mV, 95 % interval 5.20 to 10.89 mV; what the swapped pair leaves, -0.26 to +0.19 mV. At
  ss_cold (working tree of 5334a28): -13.95 to +12.19 mV, sigma 6.93 mV.
- Fix: the plant's `cmp_offset_sigma_v` is the corner's sigma, 7.03 mV at tt and 6.93 mV at
  ss_cold, its run named in benches.characterise.CAL_PATH_OFFSET_RUNS; ss and ff take tt's.
- Open (signoff/pending, `plant_cmp_placeholders`): ss and ff not simulated.

## The level trim against the far end's resistance (the RLM load check): RLM 0.946 at 90 ohm

- Seen (mismatch bench, tt, seeds 1 and 2: `signoff sim signoff/trimlevel.toml mismatch --corner
  tt --samples 2 --at far_end_ohm=90,110`, working tree of 6088153; 100 ohm without --at, working
  tree of 5334a28): rlm_trimmed 0.9465 / 0.9454 at 90 ohm, 0.9513 / 0.9623 at 110 ohm, 0.9974 /
  0.9966 at 100 ohm (the row's load); below the row's 0.95 at 90 ohm.
- Cause: the ladder's 9 : 7 : 5 : 3 targets are pad_p drops that give equal differential levels
  only for a 100 ohm far end. A pad drops by a I_own + b I_other, a = R_t (R_t + R_f) / (2 R_t +
  R_f), b = R_t^2 / (2 R_t + R_f); the loop sets d1 : d2 = 7 : 5, so IM / IL = (7 a - 5 b) / (5 a -
  7 b): 2 at 100 ohm, 2.086 at 90 ohm, 1.933 at 110 ohm, and by this arithmetic (ideal
  terminations) RLM is 0.944 at 90 ohm and 0.954 at 110 ohm. What depends on the load is the
  targets' ratio, not the reading of one pad.
- Fix: not made then: trim the differential level (tx_sense reading pad_p - pad_n against tap
  differences in a ratio of 3 : 1, which gives equal levels at any far end); open,
  signoff/pending `rlm_far_end_load`. Built in session 25 (S24-RFAR, SENSEFAST): row
  rlm_trimmed_load met at 90 and 110 ohm.

## The lv tails across 2 V asleep

- Seen (blk_drv_sleep bench: extracted tx_drv with two tx_esd and a 100 ohm far end, sleep high,
  bias currents 0; commit 3e99389): output tails 2.02 V drain to gate and source at ff, 1.96 tt,
  1.91 ss, 1.83 ss_cold; follower sinks 2.03 V (ff); pre-driver tails up to 1.51 V (ss), against
  1.32 V (the lv device's 1.2 V plus 10 %).
- Cause: in sleep every tail of tx_drv turned off, so the pre-driver rail carried no current and
  rose to vcc, the output pairs' bases with it, and their emitters floated to about vcc - 0.6 V
  over the sg13_lv tails, whose gates sleep holds at 0.
- Attempts, none drawn: an sg13_hv cascode over each lv tail (by arithmetic, hundreds of um of hv
  width for 15.5 mA), every mirror hv (out of headroom), a rail header gated from an hv line.
- Fix: the rail's header (hv PMOS), opened in sleep, with its gate from the sleep pin inverted at
  vcc level (xswk, xrwk). On the extracted stage of b6c3f5f (blk_drv_sleep) asleep the largest lv
  voltage is the code inverters' vdd (1.26 V ff), the output tails 0.41 / 0.47 / 0.60 / 0.27 V (ff
  / tt / ss / ss_cold); awake X = 0.635 (ff) .. 0.718 V (ss) at code 32. Cost: 13 devices, the
  block 636.7 x 210.4 um (was 371.7 x 194.8). The gate's source was changed later (Fail-safe
  design: the sleep fix held only while sleep was high).

## tx_esd on iref: no operating point at ss (the characterisation's static deck, the lane's seed_core)

- Seen: with tx_esd on the slice's iref pin, the model bench at ss stopped in char_static.sp, no
  operating point under KLU ("Transient op failed, timestep too small", an HBT of the extracted
  tx_drv; `signoff sim signoff/trimlevel.toml model --corner ss`, commit 8e51335); then the lane
  bench at ss stopped at its seed_core operating point (Sparse 1.3: gmin stepping, source stepping
  and the transient op failed; commit 879691d).
- Cause (inferred from copies of the core seed deck, not traced through the iterations): at ss
  neither Newton nor dynamic gmin stepping solves that deck, and true gmin stepping adds gmin
  across every diode junction: the up diode (diodevdd_2kv) then ties iref, the gate of every
  tx_bias mirror, to vcc (2.375 V). With the strap alone in its place the deck solved (17.5 s of
  CPU), with the up diode to vdd (16.5 s).
- Fix: the characterisation runs a deck that fails under KLU once more under Sparse 1.3
  (benches/characterise.py, run_deck); iref was taken out of tx_slice for a while (96c3ef6); by
  design now, iref's tx_esd takes vdd on its supply port: iref is a vdd-domain pin, whose up diode
  to vdd clamps it at vdd + 0.7 V. After it, the lane's seed decks and the whole deck's t = 0
  operating point solved at every corner; the open item iref_esd left signoff/pending.

## Thin oxide asleep: the CML leaves' sg13_lv tails at about 2 V (stress bench)

- Seen: the stress bench (operating points of the whole slice) at ff, working tree of 207e84c,
  found 113 sg13_lv devices over 1.32 V in each of the four asleep data states, none awake: every
  tx_latch tail (32, 1.98 V drain to gate, source and bulk), tx_sel4's tails (16, 1.97 to 1.99 V),
  both tx_ckbuf tails (1.37 V), 40 of tx_c2c's (nbd at vcc: 2.63 V) and 23 of tx_drv's.
- Cause: asleep every CML output of the slice sits at vcc through its load, so the pairs' emitters
  and the tails' drains beneath them float to about vcc - 0.6 V, with the tails' gates at 0 V.
- Not taken: an sg13_hv_nmos cascode over each lv tail (the lv tail out of saturation, a vdd port
  on four blocks); pulling the bases down (the whole vcc across the HBT).
- Fix: in tx_latch, tx_sel4 and tx_ckbuf the tails and their ib diodes are sg13_hv_nmos (2u/0.45u
  x 13 for the latches and tx_sel4, 4u/1u x 106 for tx_ckbuf), ib_mux and ib_ck from vcc in
  tx_bias; tx_c2c has a sleep clamp pulling nbd to vss while ib is off, with r2 at 44 um (vb =
  0.656 vcc). The whole slice's operating
  point with these leaves took five attempts (the entries below); at the end `signoff sim
  signoff/trimlevel.toml stress` met lv_stress at every corner, none of 1829 kit devices over
  1.32 V (tt 1.202 V and ss 1.219 V on 4f5573b, ss_cold 1.140 V on da53fd7, ff 1.260 V on b121907).

## The slice's operating point with the hv tails: a holding latch's balanced solution (stress bench, lane seed)

- Seen: the stress bench at ff awake (808a571's cells, codes z 5 mc 26 lc 28 tc 10 given by hand)
  stopped in awake_00 at pads -0.1 mV, and in awake_10 the core's seed deck found no operating
  point (the transient op stopped by hand after 8 min).
- Cause: at t = 0 (ci and cq low) the retiming latches R2, R3a and R3 of every tx_mux4 hold; a
  holding CML latch is bistable with a third, balanced solution between its states, and Newton
  landed there (r2, r3a, r3 at 2.4733 V on both sides). Not a circuit fault: the bench's start
  must choose a state.
- Fix (benches/lane.py core_seed_lines, for the lane and the stress bench): the core's seed deck
  starts (.nodeset) every mux latch at the state of the stream that reaches it, ib_mux and ib_ck
  at 1.0 V; a .nodeset is Newton's first start only, so each latch's low side is also pulled down
  by 300 uA (lane.LATCH_SEED_A; 10 uA left a shifted balance) in the core seed alone. After
  (f53ff92): awake_00 pads -390.1 mV, awake_10 +126.2 mV. The stand-ins of ib_mux and ib_ck
  (BIAS_STAND_IN_OHM) went from 330 and 6000 ohm to 560 and 11000 ohm for the hv diodes.

## The hv CML leaves: taken out, back, and the whole slice's operating point at ss (five attempts)

- Seen: with the leaves and the seed's pull-downs (45cd4ff) the whole slice's deck at tt and ss fell
  to true gmin stepping (tt's awake_00 about 9 minutes); the leaves went out (09ee6f8) and came back
  with the complete seed (0e365dc), where the latch-holding sweep at ff ran past the bench's 30
  minutes and the clean-clone `.ci/run` of 68edfb3 stopped the lane at ss_cold in its core seed
  deck: out again.
- Causes: the seed's pull-downs leave the latch nodes some 150 mV from the answer; the dc sweep that
  releases them failed Newton at later points at ff; at 100 C the whole deck fails Newton from a
  complete seed (what holds it there was not found).
- Fix (fifth attempt, runs on 6f8e46c to b121907): the pull released in a short transient
  (si_pull 1 V to 0 from 20 to 60 ps), the held op by Newton and source stepping first, gmin
  stepping on a second run; above TNOM a dc sweep of temperature from 27 C to the corner's
  (benches/stress.py temp_sweep; on the ss deck 27 to 97 C took 68 s of CPU, every point by Newton).
  lv_stress met at every corner (the entry "Thin oxide asleep"). The lane's own t = 0 operating
  point at ss then took true gmin stepping (712 s); the lane now starts from t = 0 without one (The
  whole slice's start-up).

## The AMI model at ss_cold with the pad coils: 23.15 %, then met at 19.49 % under trap

- Seen: clean-clone CI run of 09ee6f8 (the coils): ami_error_pct 9.15 (tt), 8.22 (ss), 4.32 (ff),
  23.15 (ss_cold) against the row's 20 %; before the coils (310e49d) 16.61 at ss_cold.
- Cause, from the runs' files: (1) the transistor record starts from the operating point's static
  level (+492.8 mV, level 3, at ss_cold), and the slice's output relaxes from it slowly: a fit puts
  the start-up at -12.3 mV at the window's first symbol; without it the AMI's error would be 12.7 %
  (min column); (2) the AMI tables come from the stage with bench sources for its DAC references
  and ibd, the slice makes them in tx_bias: the tables' swing stands about 3 % high at ss and
  ss_cold. The edge and C_comp are not the miss.
- Fix (of the row, not of its causes): the clean-clone `.ci/run` of c035baf (the lane under trap,
  the complete seed): 3.75 (tt), 3.84 (ss), 2.10 (ff), 19.49 % (ss_cold): the row met by a small
  margin, its pending row gone. Causes (1) and (2) are not mended: the margin is the integration's,
  not a fix of them.

## The level trim under a 3-sigma offset on the plants of 09ee6f8

- Seen: on the model bench's plant files of the clean-clone CI run of 09ee6f8 the logic bench
  missed 3 of its 28 cases (RTL and cases of 4a995bf): offset_plus_3sigma_ff and
  offset_minus_3sigma_ff ended in data with z 6 (ideal 5), mc 33 (ideal 31) and lc 34 and 35
  (ideal 33); offset_minus_3sigma_ss ended on the ideal codes but after 50 comparisons against 42.
- Cause: at ff the expectation was wrong: the case took its ideal mc and lc at the ideal z 5, while
  z moves pad_p at every level, and the noiseless trim at z 6 ends on mc 33, lc 34. At ss the third
  search's window, 16 codes around the first mc pair's mean, spent about 6 of its 8 codes each side
  on the offset, its swap 0 search ended at the window's edge and it ran again as a full search.
- Fix: in tl_ltrim each swap of the third search has its own window, 16 codes from 8 below that
  swap's result in the first mc pair (tb/ltrim window_per_swap: passes on it, fails on 4a995bf's
  RTL); the cases' ideal mc and lc are the trim's at the z the logic found. `signoff sim
  signoff/trimlevel.toml logic` (working tree of 4a995bf): 28 of 28 cases, offset_minus_3sigma_ss
  42 comparisons. The flow on the merged tree (1ac4409): setup slack 0.3226 ns, hold 0.0712 ns.

## KLU at ss: no operating point of the output stage's static decks (mismatch bench)

- Seen (branch s14_cpu, the mismatch bench's decks with the extracted tx_drv of 09ee6f8, samples 1
  and 2 at ss, ngspice 45 under KLU): the sweeps of pad_p stopped ("Timestep too small ... trouble
  with xdrv.x118", an HBT of tx_drv's pre-driver) after dynamic gmin stepping, source stepping and
  the transient operating point; under Sparse 1.3 the same decks went through. The same sweeps
  under KLU at tt, ff and ss_cold gave Sparse 1.3's records within 5.2 nV at every whole code.
- Fix: at ss the mismatch bench's decks run under Sparse 1.3 alone (benches/mismatch.py,
  SPARSE_CORNERS), under KLU elsewhere with the Sparse 1.3 rerun on a failure (docs/cpu.md).

## The step ceiling with the pad coils: step_convergence 2.663 %, then met at 1.327 % under trap

- Seen: clean-clone CI run of 09ee6f8, convergence bench at tt: sub-eyes 96.12 / 93.09 / 107.92
  mV at the lane's 5 ps step ceiling against 97.75 / 95.64 / 109.69 mV at 1.25 ps, 2.663 %
  against the row's 2 %; 1.046 % before the coils (clean clone of 310e49d).
- Cause, shown by runs: gear's numerical damping of the output network's ring (the coils against
  the pad's capacitance, near 13 GHz), not the ceiling's resolution: gear's run at 5 ps holds some
  10 % less of the near end's amplitude from 16 to 25 GHz than the others.
- Fix: LANE_OPTIONS is `.options method=trap reltol=1e-3` (benches/lane.py); the ceiling stays
  5 ps. `signoff sim signoff/trimlevel.toml convergence --corner tt` on 395c62e:
  subeye_change_pct 1.327 (row met), cpu_s 736.6 (835.4 under gear in the CI run). The
  characterisation's pulse deck keeps gear, and its damping of the same ring.

## The whole slice's operating point: true gmin stepping from an incomplete seed

- Seen: in the clean-clone CI run of 09ee6f8 the lane deck at tt found its operating point only by
  true gmin stepping: that deck with `op` in place of `tran` took 372 to 398 s of CPU (2159
  iterations, the device loads, not the solver), with every holding latch on its balance.
- Cause 1, the seed's gaps: 301 of the whole deck's 3223 nodes had no .nodeset (the nets a seed
  deck cuts, the bench's nodes, tx_sel8's). Seeded (benches/lane.py whole_seed) the same deck
  converged by Newton in 13 iterations, 22.3 s of CPU.
- Cause 2, a .nodeset on the kit devices' own nodes (npn13G2's thermal node t and substrate node
  s1, the resistors' dt): with them Newton stalls, 100 iterations without a node moving (the core
  seed deck at tt: 101 iterations, 42.6 s, then gmin stepping; without them 12 iterations, 4.4 s).
  The seed leaves them out (kit_internal).
- Cause 3, the latches' state: at t = 0 three latches of each mux hold (two states and a balance);
  a pull of 100 uA released by a dc sweep (core_pull_lines) set them at tt, ss, ss_cold, not ff.
- Open then: at ss Newton still failed from the complete seed (the stall of cause 2, the cause not
  found); later mended by the temperature sweep (the hv CML leaves entry above).

## The coupled channel: NEXT at 5.12 GHz falls in a ripple null; FEXT 2.3 dB above the distributed line

- Seen 1 (tl.channel.coupled_figures, working tree of 69624b6; the `.ac` of
  channel/channel_xt.spice agrees within 0.001 dB): with Lm'/L' 0.08 and Cm'/C' 0.065, FEXT -29.27
  dB but NEXT -38.49 dB at 5.12 GHz. Cause: NEXT ripples with the round trip (0.75 GHz) by about
  +-3 dB and 5.12 GHz sits near a minimum. Fix: NEXT sized on its power averaged over one ripple
  period centred on 5.12 GHz, FEXT on its value at 5.12 GHz; both NEXT figures printed.
- Seen 2 (working tree of 97febe2, a distributed coupled pair as a check, now
  target_coupled_transfers): its FEXT at 5.12 GHz was -32.19 dB against the netlist's -29.94 dB
  (2.3 dB). Cause: the modal T lines' delays were the uncoupled line's scaled, and that delay holds
  a share of the internal inductance's, which does not couple. Fix: each modal T line's delay is
  the distributed mode's phase delay less its own ladder's; the netlist then follows the
  distributed pair within 0.03 dB at 5.12 GHz. Re-sized: Lm'/L' 0.0785, Cm'/C' 0.0616: FEXT -30.04
  dB, NEXT -35.00 dB (mean), -38.73 dB at 5.12 GHz.
- Also met: FEXT's phase against SDD21 is +90 degrees only above about 1 GHz; the test runs at 2 GHz.

## The model's crosstalk term: its CPU over one PRBS13 period

- Seen: the first period_xtalk (four slot alignments, each the victim alone and with the
  aggressor over 8191 symbols) took 25 s of process CPU, and the whole crosstalk term 57 s, on a
  made-up parameter file of the model's real size (64 points a UI, 62-UI pulses; load average
  10 on this machine): 9.4 s in tl.eye.find_latency and 10.4 s in 168 FFTs of 2^20 points.
- Cause: find_latency's matrix products ran on numpy's BLAS threads, which spin on the shared
  machine (one latency search over a period: 2.9 s of CPU on the default threads, 0.022 s on
  one); and _add_edges took the next power of two above a record of about 540 000 samples,
  2^20, whose FFT took 72 ms against 32 ms at the 5-smooth length just above the record.
- Fix: the model bench sets OPENBLAS_NUM_THREADS=1 before numpy is imported, and _add_edges
  takes scipy.fft.next_fast_len (no wrap onto the record, as before). The made-up file: 6.3 s
  for the whole term; the model bench at tt (working tree of fb45ed5): 8.8 s.
- Not done: the other benches that run tl.eye on long records (the lane's period sub-eyes) still
  run with numpy's default threads; the setting is the model bench's alone.

## The model's crosstalk term: a paper case the lane's window does not hold; the NEXT path

- Seen: a two-tap coupling 1 and 3 UI after the victim's cursor closes every sub-eye by 15 mV on
  paper only if a victim level and the aggressor's extreme pair meet in the lane's 520 compared
  symbols; with the aggressor half a period on they do not. Fix: taps 2 and 3 UI, the test checks
  first that they meet.
- Seen: the NEXT path written as thru x n_pad differed from x_loaded - x_held by 6e-4. Cause: only
  the victim's n trace couples, so its pads' common mode converts too. Fix: the NEXT path is
  x_loaded - x_held.
- Seen: the two-lane entry's test gave sub-eyes 88 / 92 / 96 mV against 88 mV on paper. Cause: the
  paper was wrong (a near-end pulse 2 UI through X lands on A[n+1], not A[n-1]). Fix: X delays
  4 UI, and the test checks first that the extremes meet.

## The two-lane deck under Sparse 1.3: far more than twice the lane's CPU (xtalk bench)

- Seen (benches/xtalk.py, tt, working tree of fb75d41, and the first `signoff sim ... xtalk
  --corner tt` on b2f3602): the two-lane deck's operating point took 5.1 min (check) and 5.4 min
  (signoff run) of wall time against the lane's own 43 s; the check's transient (85 UI) had not
  ended after 18 minutes, so the full run would have passed the bench's 120 minutes (stopped; then
  300 minutes, 333e911).
- Cause: a cost so far above twice the lane's points at Sparse 1.3's fill on the larger matrix,
  not at the devices; not measured further. KLU refused the deck's .nodeset (the next entries).
- Also met: the package model made the lane's transient slower, 2694 s of ngspice CPU at tt
  against 1877 s in the clean-clone CI run of c035baf (one run each, not separated from load); at
  ss the whole deck's operating point needed true gmin stepping with the package (1032 s) as
  before it.

## The two-lane deck under KLU: the .nodeset lines that KLU refuses, and the aggressor's seed deck at tt

- Seen (working tree of fbe1b29, tt): ngspice 45 under KLU refused the two-lane deck's seed ("The
  needed element doesn't exist in the matrix, but KLU mode cannot create a new element") and ran
  nothing, in 11 s. At tt the aggressor's core seed deck (the latch-holding seed on its own streams)
  found no operating point, neither by Newton and source stepping nor with gmin stepping first
  ("Transient op failed, timestep too small ... trouble with xtx.xc2cm0.xqn"), 9.5 min of CPU, while
  the victim's solved with gmin stepping first; so did a working run of the xtalk bench at tt on a
  clone of fbe1b29 (`signoff sim signoff/trimlevel.toml xtalk --corner tt`, exit 1 after 981 s).
- Cause: a .nodeset needs the node's diagonal element, which Sparse 1.3 creates and KLU cannot; no
  element stamps the diagonal of a node that only the kit resistors' r3_cmc terminals, voltage
  sources or inductors touch (tiny decks by hand: tests/cases/klu_seed.spice). The aggressor's seed
  deck: cause not found.
- Fix: a rule on the netlists themselves (benches/xtalk.py klu_refused) finds 659 of the deck's 2567
  .nodeset lines; the two-lane deck ran under KLU with its seed less those nodes (klu_seed), and a
  run that fails under KLU runs again under Sparse 1.3 (characterise.run_deck). The seeds went with
  the start-up from t = 0 (The whole slice's start-up).

## The aggressor one bit from the victim: a crosstalk that moved the sub-eyes by level

- Seen: the two-lane bench's first whole run at tt (working run, dc487c4 with the xtalk bench in
  the configuration): the victim's top sub-eye 108.9 mV with the aggressor against 92.6 mV
  alone, the bottom one 79.1 against 81.5; the model alike (penalty -3.97 mV: the aggressor
  "opened" the eye).
- Cause: the aggressor's PRBS13 ran 4095 symbols (8190 bits) from the victim's, one bit before
  the victim's own bits mod 8191, so its Gray MSB was the victim's LSB of the same UI: not the
  specification's uncorrelated neighbour (tl.prbs.level_dependence 1.0 at some lag in +-24 UI).
- Fix: 2048 symbols, 4096 bits, half the bit period (tl.model.AGGRESSOR_OFFSET_SYMBOLS, which
  the two-lane bench takes): every level pair within 0.2 % of independent at every lag of +-24
  UI; tests/test_prbs_lanes.py holds both offsets.

## The whole slice's start-up: from t = 0, no operating point

- Seen: the seed decks that held each CML latch found no operating point for some streams and
  corners (the aggressor's core seed deck at tt, "timestep too small" at tx_c2c's npn; ss only
  by minutes of true gmin stepping; the entries above).
- Cause: an operating point of a deck full of bistable latches, found by Newton from seeds.
- Fix: benches/startup.py: uic from t = 0, the supplies and sources ramped over 2.5 ns, 29 bias
  nodes and tx_cmp's output latch held by 0.1 S to targets from one operating point of the bias
  path alone (4.7 s of CPU at tt), the package's inductors damped, the channel started at the
  pads' voltage; every aid zero from 8.0 ns. Working decks on 908991c (tt, the header, cells and
  codes of that commit's `signoff sim ... lane --corner tt`): no Newton or gmin stepping, every
  mux latch definite before 6.2 ns, 20 ns in 497 s of CPU with the package. Against the seeded
  start the pads' eye centres differed by an offset fading from -10.7 mV at 6.2 ns to -6.0 mV at
  17.9 ns: the seeded record's memory of its static t = 0 pattern (the seeded start's drift, below).

## The package's ring at the start

- Seen (first working deck with the package, tt, aid 0.7 S released 5 to 6 ns, bias holds
  released 2.5 to 3.0 ns): the die's vcc overshot to 2.652 V at 3.25 ns and at 7 to 8 ns was
  still up to 10 mV under its 2.493 V.
- Cause: the package's inductors carry the decoupling's charging current (about 160 mA) and the
  slice's start current (190 mA at 1.5 ns); with 0.7 S across an inductor its excess current
  decays in L G, about 1 ns, and the release came before it had.
- Fix (paper runs of the package with the slice's currents as loads: ring after release 3.1 mV
  at 6 to 7 ns, 1.7 mV at 7 to 8 ns): 0.8 S across each inductor, five times that through the
  ramp (overshoot 147 to 25 mV), released 7.0 to 8.0 ns; the bias holds released at 6.0 to 6.5
  ns. The lane's deck then (20 ns, tt): the die's vcc within -0.8 .. +1.0 mV of its final value
  from 6 to 10 ns.

## The start's settling: how many symbols the whole-slice decks skip

- Seen (tt, the lane's deck with the start-up against the same deck sending the same symbols 64
  symbols later, the near end at its eye centre): without the package within 1 mV from symbol 67,
  0.5 mV from 97; with it 1.0 mV from 112, 0.5 mV from 180 (a 320 MHz supply ring of 1 to 2 mV,
  time constant about 57 ns). A skip of 100 (d59a8ea) put the compared symbols on other tx_sel8
  inputs than the skip of 16 (100 - 16 is no multiple of 32), and input 7 has its own path.
- Fix: lib.SLICE_SKIP_SYMBOLS = 112 = 16 + 3 x 32 (every compared symbol on its earlier input,
  the start's residue 1.0 mV behind the package), lib.SLICE_WORDS = 11; the model and the AMI
  predict on the same symbols.
- Not measured: the settling at ss, ff and ss_cold (make startup checks the latches there).

## The lane's supply record: wrdata of v(0) wrote nothing

- Seen: the lane's deck without the package wrote no supplies.dat, with no error in its log
  (working deck, 908991c). Cause: `v(vcc_ip)-v(0)` in wrdata; ngspice knows no vector v(0) and
  skipped the line silently. Fix: with ideal supplies the record names v(vcc_ip) alone; every
  record of the deck is a product that lib.run_ngspice requires (lane.LANE_RECORDS), so a
  missing one fails the run.

## The seeded start's drift: sub-eye 0 at tt 5 mV larger than the lane's own

- Seen (tt, no package, the same compared symbols: the seeded start of 908991c against the
  start-up on d59a8ea with LANE_PACKAGE False): sub-eyes 111.8 / 93.9 / 82.6 mV against
  106.8 / 93.3 / 82.1 mV; model error 1.14 % against 5.29 %, AMI error 4.30 % against 7.35 %.
- Cause: the seeded record's far end sits above the start-up's by an offset fading through the
  window (+10.5, +7.3, +2.7 mV over three thirds of it): the static pattern the seeded operating
  point held at t = 0, which the channel's skin inductors remember for tens of ns. It opened
  sub-eye 0 by 7.5 mV at its two limiting symbols (16 and 352).
- Not a fault of the start-up: its record sent 64 symbols later agrees within 0.5 mV from symbol
  97 on (the settling entry). Why the model sits 5 % above the transistors' sub-eye 0 without
  that drift is not looked into here.

## The lane at ss_cold behind the package: symbol errors, all in tx_sel8's slot 7 (and the two-lane bench at ss_cold)

- Seen (`signoff sim ... lane --corner ss_cold`, start-up, KLU, package): 7 symbol errors of 520
  on d59a8ea, 8 on c63d70b; without the package 0 errors (c63d70b). Every error a slot-7 symbol, a
  main mux P latch holding the wrong bit while the tap muxes, one UI later, held the right one; the
  die's vdd lowest (1.1306 .. 1.1354 V) over those cycles. The two-lane bench at ss_cold (`signoff
  sim ... xtalk --corner ss_cold`, 9849f01 and 923acc3) stopped at the latch check; through
  `--reuse` the victim had 34 and 119 symbol errors in 520, every wrong bit a slot-7 bit.
- Cause: the streams were placed at tt's selector delay (200 ps after s_k), 55 ps of setup from
  ss_cold's slowest edge (291 ps, bench blk_sel8); the package's few mV of vdd closed it. In the
  two-lane deck's probes (9849f01) 6.7 ps of setup, missed; with the aggressor slice left out
  11.8 ps, caught (the die's vdd 1.1397 V against 1.1343 V with both slices).
- Fix: the placement between the corners' slowest and earliest edges, 230 ps (benches/lane.py
  SEL8_C2C_DELAY_S, tx_sel8's header): 85 ps of setup at ss_cold, 59 ps of hold at ff (36.7 ps on
  the two-lane deck's symbol); the clean-clone CI run of 20e9489: every lane row met at the four
  corners. The latch check (eight periods in step) had taken one wrong slot-7 bit for a stuck
  latch; it now takes 16 periods, one wrong bit allowed (2338c47).

## The start-up at every corner (make startup)

- Run: `make startup` on 2338c47 (the lane's deck with the start-up and the package, KLU, each
  corner's trained codes, seeds 0x1fff, 0x0001, 0x0aaa, the victim's 0x0b9e and the aggressor's
  0x173d). All 20 converged under KLU (no Sparse 1.3 rerun) and every mux latch was definite;
  least mean |v(_p) - v(_n)| of a latch 297.2 mV (ss_cold) to 305.5 mV (ss); at ss_cold the
  victim's and the aggressor's streams had one latch each with one wrong bit in 16 periods
  (slot 7, the entry above). CPU a deck 281 to 399 s. On dc487c4 (the check's first rule, other
  seeds): all 20 converged, least 299.4 mV (ss_cold).
- Not run: the start-up of the two-lane deck alone at ss and ff (the two-lane bench runs at tt
  and ss_cold only, each with its own latch check).

## The stress bench on the start-up: the settle's end is not the DC point

- Seen (working runs of the stress bench on the start-up, dc487c4): asleep_00 at tt, settled
  from t = 0 with static sources, had tx_c2c's tails at 1.707 V at 40 ns (a bleed device over
  1.32 V) against 1.202 V at DC; the clock buffers' tails 23 mV from DC at 1 ms; at ss_cold the
  mux latches' tails 169 mV from DC at 100 ms.
- Cause: a node held only by off devices reaches its DC value by leakage alone.
- Fix: the figure is the DC operating point by Newton from the settle's end at 100 ms (op_deck).
  The channel's lossless lines held a settle's step at 1.2 ns, so its DC path stands for it,
  and the start-up's .ic on the channel and receiver goes (kept on the receiver it cut the first
  step below ngspice's least step at ss_cold).

## The stress bench on the start-up: Newton from the settle's end

- Seen (the same working runs): the op seeded with every node but the kit devices' own nodes met
  "The temperature limiting function received NaN" and fell to gmin stepping (asleep_00 at tt;
  at ss, 100 C, awake too); reltol 1e-4 or 1e-5 did not help.
- Fix: the kit devices' own nodes seeded as well (asleep_00 at tt then 14 iterations); above
  27 C a temperature sweep from 27 C, each point by Newton; any stepping stops the bench. In the
  runs of a9a7b35: 12 to 16 iterations at tt and ff, 56 to 82 asleep at ss_cold, 58 to 60 for
  the sweep at ss; asleep_00 at ss_cold took 97 on adca323, near ngspice's 100, so the op's
  limit is now 300 (OP_OPTIONS).

## The stress bench on the start-up: awake_01 stopped in the supplies' ramp

- Seen (`signoff sim ... stress` on de1cd9d: gear, a 1 ms step ceiling from t = 0): awake_01
  stopped 1.6 to 2.4 ns into the ramp at tt, ss and ff, "timestep too small" at tx_drv's x141
  (its thermal node NaN), under KLU and Sparse 1.3; on that deck gear failed, trap went through.
- Cause: not found in the device (x141 sat with its base 0.19 V above its collector); the start
  wants small steps, and gear fails there either way.
- Fix: trap, as the lane, and a PWL grid on a node of its own (step_grid_lines) whose
  breakpoints cap the step: every 50 ps (adca323) and 20 ps to 3 ns (fe994db) still stopped a
  state at ss; every 10 ps to 4 ns, then 50 ps to 8 ns (a9a7b35), all four corners went through.

## The two-lane deck check under KLU: "timestep too small" at 1.03 ns, then Sparse 1.3

- Seen: `python -m benches.xtalk --check 16` at tt (the header and cells of `signoff sim ...
  xtalk --corner tt` on 9849f01, design codes): under KLU the transient stopped at 1.027 ns
  ("Timestep too small ... xag.xdrv.x141", after a NaN in the temperature limiting), and the
  bench ran it again under Sparse 1.3, which went through; the two slices' nodes there were
  equal to 0.1 mV and smooth. KLU with a first step of 1 ps in place of 0.5 ps went through too.
- Cause: ngspice 45's KLU refactors with the pivots of the first factorisation (under uic every
  device off) and picks new ones only on an exactly zero pivot; Sparse 1.3 checks each pivot.
  Which deck KLU takes is a matter of its numbers, not of the circuit.
- Fix: none for the sign-off decks (the trained-code decks at tt and ss_cold ran under KLU to
  their end); a deck that KLU refuses costs about 2.6 times the CPU under Sparse 1.3.

## Header repairs: klayout -zz exits 0 on a SystemExit with a message

- Seen: layout/strap_estimate.py's first run printed nothing and exited 0; a bus lookup had
  failed on `raise SystemExit("...")`. layout/tx_coil.py without KLAYOUT_PATH (the kit's PCells
  not loaded) likewise exited 0 and wrote no GDS, so `make layout-coil` would pass and leave an
  older build/layout/tx_coil.gds in place.
- Cause: KLayout 0.30.8 in -zz mode takes a SystemExit whose code is a string as status 0 and
  drops its message (`sys.exit(3)` gives 3; an uncaught RuntimeError gives 1).
- Fix: both scripts stop through a `fail()` that writes stderr and exits 1
  (tests/test_layout_exit.py, tests/test_strap_estimate.py). layout/tx_drv.py raises no
  SystemExit.

## Header repairs: tx_zrep's "R_rep = 40 x R_term" no longer held

- Seen (design review, then tl/termination.py on 35e4305): tx_drv's fixed leg is 56.8 ohm
  (l 5.85 um, re-centred for the coil) and the replica's 4 x 595 ohm = 40 x 59.5 ohm: the pad's
  termination carries 0.80 mS over the replica's / 40 at every code.
- Cause: the coil's re-centring changed tx_drv's leg and not the replica's, and the header kept
  the old ratio.
- Fix: kept as the coil's correction (the termination at 48.1 ohm at zcal's balance, the pad
  50.0 ohm with 1.89 ohm of coil), stated in tx_zrep's header and held against both netlists by
  tests/test_zrep_offset.py; bench blk_zcal_coil shows the pad after zcal with the coil at
  1.3 .. 2.9 ohm: 49.7 .. 51.9 ohm over the four corners.

## Header repairs: the coil's pad side without its strap

- Seen: tx_slice still carried the stage-to-pad wire load of before the coil ("40 um, 8 fF" on
  drv_p, drv_n) and nothing on cpad_p, cpad_n, though the coil block (334.5 x 169.3 um) now
  stands between the stage and the pads.
- Fix: both straps estimated on the drawn blocks (layout/strap_estimate.py, `make straps`):
  9 fF on drv_p, drv_n, 11 fF on cpad_p, cpad_n, 1 fF across where they cross (tx_slice's
  header). The lane at tt with them and iref's protection (`signoff sim ... lane --corner tt`,
  35e4305): 0 errors in 520 symbols, smallest sub-eye 80.02 mVppd (81.21 in the README's run of
  bedceac), model 5.43 % (5.44), AMI 8.66 % (7.49): the AMI's tables and the output-stage benches
  (lib.devices: outstage, mismatch, ibis, ami_tables) hold no strap, the lane and the
  characterisation (tx_slice) do. Open (signoff/pending, output_side_straps): the straps in lib.devices, then the IBIS and AMI tables.

## Logic: a WAKE time-out stopped in safe with trained 1

- Seen: with TO_WAKE below WAIT_WAKE the sequencer stopped in SAFE with STATUS 0x18 (the
  issue's measurement); the new logic-bench case wake_timeout (TO_WAKE 10, WAIT_WAKE 28) reads
  STATUS 24 (0x18) on tests/faults/logic_wake_timeout_trained.patch, the fix reverted.
- Cause: tl_seq's time-out branch never cleared `trained`. A training step's time-out comes
  with `trained` already 0, so only the wake's, after a finished training, showed it.
- Fix: the time-out branch clears `trained` (c10be5e). tb_seq's wake_time_out check and the
  case wake_timeout (STATUS 0x08, to_wake alone, codes held, wake 11 cycles = TO_WAKE + 1)
  hold it; both fail on the patch (tests/test_rtl_seq.py, tests/test_logic_faults.py).

## Logic: the sleep pin rose before the last words left the planes

- Seen: the new case wake_planes reads m, l and sleep at tl_top's pins every clk320 cycle
  across a sleep and a warm wake; on tests/faults/logic_sleep_before_words.patch (the pin as
  tl_seq's decode, as before) 3 plane cycles of data (half of one word, all of the next) left
  with sleep high and were missing from the stream sent awake.
- Cause: sleep was decoded from the state, while a word reaches the planes 1.5 cycles after
  it (the word register, then tl_gray's two halves).
- Fix (c10be5e): the pin rises once the state has asked for 2 clk160 cycles, one clk320 cycle
  after the last half has left the planes, and falls with the state (at a wake no word is in
  flight): wake_planes reads 1 idle plane cycle before the rise and 61 plane cycles (WAIT_WAKE
  28 + 2.5 cycles, as before) from the fall to the first data. tb_reset's safe-state check
  now allows the 2-cycle rise.

## Logic: bench checks that could not fail

- Seen (reading tl/train_cocotb.py, tb/logic/cases.py, benches/logic.py): `left_data` was true
  unless the restart ran out of budget, whether or not data was left; `train_us == budget`
  follows from `not reached_data` in tl.train; the level-trim and zcal time-outs were counted
  from the reset's release (lsb_tail passed a time-out up to about 650 cycles early); the torn
  read's CHK_LO came with the count under 2^16, so a CHK_HI never loaded (0) passed; the reset
  walk passed with reset_unknown 1 (ResetReport.passed ignored it).
- Fix (c10be5e): left_data is the state leaving data within 8 cycles; a stop must come from the
  sequencer before the budget; step lengths from each step's own entry, exactly the time-out +
  1; CHK_LO read past 2^16 and CHK_HI after 2^17; passed needs no unknown output. Each fails on
  a planted patch (logic_restart_ignored_in_data, logic_loop_timeout_ignored,
  logic_ltrim_timeout_early, logic_chk_hi_never_loaded, reset_rdata_unreset).

## The stress bench's supply states: what the circuits of before gave

- Seen: `signoff sim signoff/trimlevel.toml stress --corner ss_cold` (the bench of f65d8c9, from
  its working tree): vcc up, vdd at 0 (vdd0, vdd0_iref alike), lv_max_v 2.375 V, 59 sg13_lv over
  1.32 V: tx_c2c's xms, xmsl (nbd at vcc), its bleeds 1.85 V, tx_drv's feeder x81 1.889 V (fd), its
  tails 1.76 to 1.78 V; iref open (nobias_00) 11 over. At ff (63c7937): vdd0 2.625 V, nobias_00
  2.121 V, the reset state 1.3204 V, 2 over (the tap tails' drain tdtl, at tc 0 no current).
- Cause: tx_c2c's sleep clamp (xpsd's pull-up from vdd) dies with vdd, so nbd follows r1 and r2
  to vcc; tx_drv's sleep fix needs the sleep pin, a vdd-domain signal, high: with vdd at 0 or the
  bias absent the tails are off while the rail's header stays on.
- Fix: in tx_drv and tx_c2c (the Fail-safe design notes below).
- In the bench: under trap the settles without holds stopped ("timestep too small" at
  xtx.xdrv.x141); they settle under gear. The ops that then met the HBTs' NaN: the note on the
  supply states' operating points, below.

## The wake from a long sleep: the output HBTs conduct while their VCE is over 1.6 V

- Seen: the wake bench at tt (`signoff sim signoff/trimlevel.toml wake --corner tt`, the bench of
  63c7937 from its working tree): after the row's 300 ns of sleep the largest VCE of a conducting
  output HBT is 1.220 V (wake_hbt_vce_on_short_v), but waking from the asleep DC state it is
  2.031 V (wake_hbt_vce_on_long_v: xdrv.x135, the MSB tap's pair, 1.69 uA a cell 3.9 ns after the
  wake); about 4 ns after the wake every output pair carries 18 to 26 uA a cell at VCE 1.89 to
  1.91 V.
- Cause, as read from the record: asleep at DC the rail and the output pairs' bases are down and
  the emitters with them; at the wake the bases rise with the rail and the pairs charge their
  emitter nodes up from there, conducting while the pads are still at vcc.
- Fix: none yet (open, signoff/pending `hbt_wake_vce`); the figure has no row. Whether the pairs
  may carry tens of uA a cell at 1.9 V for about a nanosecond is for the rating rule of row
  hbt_vce_on, which judges operating points only.

## Fail-safe design: the sleep fix held only while sleep was high

- Seen: blk_drv_sleep with the supply states (deck of 05d4304 on the schematic of 8c79290, from a
  working configuration outside the project): vdd at 0 (sleep, codes, data at 0, no bias) put the
  feeder's drain fd at 2.13 V (ff), 2.06 tt, 2.03 ss, 1.88 ss_cold and the output tails at 1.96 ..
  1.77 V; both supplies up with iref open the same. The header's gate came from the sleep pin, a
  vdd-domain signal, so with sleep low it stayed on while every tail was off.
- Fix: a bias sense (xnbs, ibd's mirror, against xrbs from vcc, clamped by the hv diode xcbs at
  about 0.85 V) drives xswk in place of the sleep pin: the header is on only while ibd flows.
  After (extracted tx_drv of 05d4304, every state, every corner): the largest lv voltage is vdd
  (1.26 V ff), the sense's drain 0.81 .. 0.88 V with no bias. Warm wake 53.45 ns tt, 51.02 ss_cold
  (53.49, 51.03 in the README's run).

## Fail-safe design: the tap tails at tap code 0

- Seen: the same deck at tap code 0 (its reset value; the termination and level trims run with
  tc = 0) with the tap's source open: the tap tails' drain tdtl 1.34 V at ff (1.27 tt, 1.19 ss,
  1.13 ss_cold): the tap pairs carry nothing and their emitters float a leakage VBE under the rail.
  The deck's first form left a 1 Mohm from vdd across each zero source, which at tap 0 let an
  off-state current through the 160 um tails and read 1.18 V (ff): it hid the state.
- Fix: one unit of ibd's mirror on each tap tail (xtotmb, xtotlb, 37.5 uA): 1.21 V at ff, 1.10
  tt, 1.01 ss, 0.92 ss_cold (extracted, 05d4304). The deck now opens every zero source.

## Fail-safe design: tx_c2c's sleep clamp with vdd at 0

- Seen: blk_c2c_states (new) on the schematic of 8c79290: with vdd at 0 the clamp's pull-up xpsd
  (lv PMOS from vdd) is dead, msl stays off, nbd rises to vcc: ms at 2.62 V (ff), 2.50 tt, 2.37 ss.
- Fix: xpsd an hv PMOS from vcc (gate vss, 0.3u/10u, 1.6 uA more vcc awake at tt) and an hv diode
  xcsd holding asl at 0.96 .. 1.03 V: every state at most 1.26 V (ff, a bleed's drain en).

## Fail-safe design: the decks' own errors

- Seen: a vector made by let before `destroy all` or an `op` is gone after it ("no assignment
  found"), and a vector named allv was read as the wildcard all. The state now lives in string
  variables (set); tests/test_state_decks.py runs both decks on stand-in cells with planted
  voltages, both orders, and a missing node.

## Fail-safe design: the drv bench stopped at 30 minutes

- Seen: `signoff sim signoff/trimlevel.toml blk_drv --corner tt` (and ss), commit 02e9a6c: "ngspice
  had not finished after 30 minutes" in the second code (about 24 minutes of CPU a code on the
  extracted stage); the bench had no time budget of its own, so signoff's 30 minutes applied.
- Fix: the codes in the order 63, 32, 0 (the ceiling and the design code first, zout right after
  code 32) and minutes = 100 for blk_drv (signoff/trimlevel.toml).
- Also seen in that run: the followers' least VBE at ss is 0.630 V, under the 0.65 V bound that
  tx_drv's header states for them (0.688 V in its pre-layout table); not looked into (open, signoff/pending drv_follower_vbe).

## the off output HBTs asleep judged against the rating of a conducting device

- Seen: the pending item hbt_vce_asleep held the off output pairs' 2.09 to 2.22 V from collector
  to emitter asleep (2.47 V at ff with 0.6 uA leaking into each diode, blk_drv_sleep of 05d4304)
  against the model card's 1.6 V, a limit for a device that conducts.
- Cause: with its emitter on an off tail (IE of nA) such a device stands in BVCBO's configuration
  (the SG13G2 process specification, section 3.1: 3.8 V minimum), not BVCEO's (open base).
- Fix: two rows judge the HBTs by their ratings in every state of the stress bench: hbt_vce_on
  (a conducting device, collector current at least 1 uA a cell, at most 1.6 V) and hbt_vcb (any
  device, at most 3.0 V); with both met the item left the pending list. What no row judges, the
  output pairs conducting while their VCE is near 2 V in the first nanoseconds of a wake from a
  long sleep (the wake bench's wake_hbt_vce_on_long_v), stands in the pending list.

## the supply states' operating points stopped on the HBTs' NaN

- Seen: vcc0_11 (vcc at 0) at tt and ss: from the settle's end ngspice's op met "the temperature
  limiting function received NaN" and needed true gmin stepping (1794 iterations at tt; signoff
  sim runs of 599f023's tree), and nobias_00 at ss_cold dynamic gmin stepping (63c7937); the
  bench refused both and stopped.
- Cause: the HBTs' self-heating nodes in Newton's first steps from a point with no power; there is
  no second DC point to land on, since no CML stage has gain with no tail current or no vcc.
- Fix: gmin stepping is taken, and stated on stderr, in those states only (benches/stress.py,
  NO_TAIL_STATES); source stepping and the transient op stay refused everywhere.

## The stress bench at ss_cold: no operating point for nobias_00

- Seen: the clean-clone CI run of 2e442fa: at ss_cold the op of nobias_00 (iref open, sleep low)
  failed Newton, gmin and source stepping and ngspice's transient op ("timestep too small", about
  25 minutes of CPU) after the gear settle, and again after the trap settle; the bench ran into
  its time-out there. On branch s20_fsafe (the bias sense, without the iref pin's rppd and clamp)
  the trap path had converged at ss_cold.
- Cause: not diagnosed (the HBTs' NaN in Newton's first steps from a point with no power, as in
  the note above, and perhaps the iref pin's new node between its rppd and clamp).
- Fix: none yet. The state is left out at ss_cold only, stated on stderr by every run
  (benches/stress.py NOT_RUN) and in signoff/pending (stress_nobias_ss_cold).

## Session 24: the IBIS file's falling edge and the AMI tables after the bias-sensed header

### The IBIS bench at ss: a falling edge not settled in its table
- Seen: the clean-clone CI runs of 2e442fa and afab1f8 stopped the ibis bench at ss: the falling
  edge into vcc - 0.5 V settled to 0.1 % of its swing at 2510 ps, 10 ps after the start of a 3 ns
  table's last 0.5 ns (row ibis_current gave no value at ss).
- Cause: tx_drv's rail header, now on through the bias sense, recovers from a falling edge with a
  slow tail (2.35 ns at tt, 2.51 ns at ss, 2.16 ns at ff into that fixture, 0.1 % of the swing).
- Fix: each V-t table runs 4 ns in 921 rows (IBIS 7.0 takes 1000); the settling rule is unchanged.
  The ibis bench at tt, ss, ff on 4c804f4: settled from 2350 / 2510 / 2160 ps, ibis_current
  0.53 / 0.51 / 0.54 % against the 3 ns file; the file made again from those runs.

### The AMI tables left behind a circuit change
- Seen: row ami_tables_current 27.07 / 24.96 / 28.30 % at tt / ss / ff (limit 1 %) in the same two
  CI runs, the largest change in the wake envelope (WAKE_ENV[typ][19]).
- Cause: tx_drv's bias-sensed header and tx_c2c's clamp (the supply-state fix) changed the wake,
  and the tables were made again only for the new code grid, before that change landed.
- Fix: `make ami-tables`' runs again at tt, ss, ff on 4c804f4 and ami/tl_tables.h written from them.

## S24-AMI: the IBIS file's C_comp in corner order

- Seen: ibis/trimlevel.ibs (`make ibis` at 18bf941) wrote the [Model]'s C_comp 116.1 / 156.7 /
  76.3 fF as typ / min / max in corner order (tt, ss, ff), so min > typ > max, where IBIS 7.0
  wants them by value (a range of the die capacitance, not corners) and the corner-ordered ones
  under [C Comp Corner] (a design review). The docs quoted three figures
  (412.1, 118.5 and 116.1 fF), each copied by hand from a different run.
- Cause: the writer took the three columns as corners for every keyword, C_comp included.
- Fix: ibis/make_ibis.py writes the [Model]'s C_comp by value (typ tt, min the smallest, max the
  largest) and the corner-ordered values under [C Comp Corner]; ibis/ibs_file.py refuses a file
  otherwise and pairs each corner's column with [C Comp Corner], as tl/ami.py does for the lane's
  analog channel and the AMI tables' residual; the datasheet reads the figure from the file.

## S24-AMI: the AMI library's answers to a host's reserved parameters, sleep and bad inputs

- Seen (a design review, with hosts written apart from the project): AMI_Init
  refused Tx_Rj, Tx_DCD and Modulation as unknown parameters; wake_state asleep zeroed every
  column of the impulse matrix, the aggressors' too; a NaN or inf in the impulse came back NaN;
  a bit time far from 10.24 GBd reached an undefined float-to-integer cast (the residual
  filters' tap count, (N_STEP STEP_DT_S + UI) / sample_interval, past a long).
- Cause: the parameter reader knew the model's own names only; filter_impulse did not know
  which column it was given; Init checked sizes, not values, and no bit time window.
- Fix: IBIS reserved names a host may send are accepted and ignored (RESERVED_IGNORED,
  ami/trimlevel_model.cpp; Modulation only PAM4); asleep zeroes column 0 only; a non-finite
  sample and a bit time outside 0.5 .. 2 UI are refused with a message (sanitizer driver cases).

## S24-RFAR: the level trim over the far end's load, worst at 110 ohm since the pad coils

- Seen (mismatch bench, the far end from $SIGNOFF_RFAR: `signoff sim signoff/trimlevel.toml mismatch
  --corner tt --at rfar=90`, then `rfar=110`, commit e198fab, 8 samples each): rlm_trimmed_load
  0.9705 .. 0.9809 at 90 ohm, 0.9300 .. 0.9543 at 110 ohm; the row's samples 1 and 2: 0.9731, 0.9809
  (met) and 0.9402, 0.9413 (missed, under 0.95), against rlm_trimmed 0.9833, 0.9745 at 100 ohm
  ($SIGNOFF_RFAR unset, `--corner tt --samples 2`); at ss_cold (`--corner ss_cold --at rfar=90,110
  --samples 2`) 0.9617, 0.9787 at 90 ohm and 0.9521, 0.9443 at 110 ohm. The earlier note's 0.9465 at
  90 ohm was measured before tx_coil existed.
- Cause: pad_p drops by R_t S / 2 + k s_L / 2 (S = IM + IL, D = IM - IL, s_L = S, D, -D, -S; k =
  R_t R' / (2 R_t + R'), R' the far end plus both coils' 1.89 ohm at dc); the ladder's t1, t2 set
  R_t S = 0.36 vcc and k D = 0.06 vcc, so S / D = 6 k / R_t: 3 only at R' = 2 R_t, a 96.2 ohm far
  end with the coils (by this arithmetic, R_t 50 ohm, RLM 0.967, 0.982, 0.940 at 90, 100, 110 ohm).
- Fix, not built here (no time left for its logic, plant and benches): tx_sense takes pad_n (a port
  added) and the trim reads pad_p - pad_n against tap differences (mc at level 0 against t3 - t1,
  then lc at level 0 against t3 - t0): IM = 2 IL at any far end; the path's gain halves (0.2), so
  its offset and noise referred to the pads double. Trimming level 1 (k D) in turn with level 0
  (k S) would not converge: each search flips the error of the code found before it.

## S24-STRESS: nobias_00 at ss_cold and vcc0_11's gmin stepping, both by a temperature sweep

- Seen: the clean-clone CI run of 2e442fa: at ss_cold the op of nobias_00 failed Newton, gmin and
  source stepping and the transient op under gear and under trap (about 25 CPU minutes an
  attempt; the time-out); vcc0_11 at tt and ss took true gmin stepping (711 and 866 s of CPU).
- Cause: nobias_00 (every tail off): bias lines and switch nodes that only off devices hold were
  still far from DC at the 1 ms settle's end (ib_ck 167 mV, pz 142 mV, tx_sense's switches 145
  mV); at -20 C their conductances are a leakage's and Newton's first steps overshoot (the HBTs'
  NaN). The iref pin's node between rppd and clamp was at its DC value (2.73 uV). vcc0_11: Newton
  fails from its settle's end at 27 C and above, converges at -20 C; why is not diagnosed.
- Fix (benches/stress.py, State.op_from_c): the op is a dc sweep of temperature, Newton point to
  point, from where Newton converges: nobias_00 from 27 C down (ss_cold: all eleven states run,
  every row met, `signoff sim ... stress --corner ss_cold` of c3da352), vcc0_11 from -20 C up
  (every node within 0.26 mV of the gmin-stepped point at tt and ss). Every op runs with ngspice's
  fallbacks off (gminsteps=0, srcsteps=0, no transient op): a failing op stops after 300 Newton
  iterations (30 s); no state takes gmin stepping (NO_TAIL_STATES' rule gone); NOT_RUN is gone.

## S24-COIL: the pad coil sized on twice the kit's ground capacitance

- Seen: the coil model gave the drawn coil (d 74 um) 57.3 fF to the substrate along its winding
  (the Sakurai-Tamaru line-over-plane form); the kit's extraction rules (the SG13G2 Magic
  technology file's extract section: TopMetal2 defaultareacap, defaultperimeter, defaultsidewall)
  give 31.1 fF (nominal). On the old figure the coil of d 86 um (0.75 nH) had been turned down at
  an estimated 29.6 GHz, under row coil_srf.
- Cause: the form was used outside its fitted range (t/H 0.27, s/H 0.19) and counted the full
  fringe of the turns' facing edges, which the neighbouring turn shields.
- Fix: layout/coil_model.py takes the deck's rules as Magic applies them (checked against Magic
  on two lines), with the leads, in the deck's maximum section; resistance by the process
  specification's columns at the corner's res section, TC 3800 / 3700 ppm/K. Chosen again: d 86
  um (not kept: the note on the coil of d 86 um and the IBIS file's C_comp, below). coil_srf 32.64 GHz at ff (signoff run signoff/tx_coil.toml, commit 765ea67, SIGNOFF PASS);
  return loss at ss 20.24 dB at 5.12 GHz and 18.72 dB least over 0.5 to 10.24 GHz, against 17.86
  and 15.62 dB for d 74 um on the same model (return_loss bench, commits 765ea67 and 1559e2a).

## S24-COIL: the return-loss bench's termination code at its top at ss

- Seen: at ss the code nearest 50 ohm at the pads is 31, the last: 50.56 ohm with the coil of
  d 74 um (commit 1559e2a), 50.80 ohm with d 86 um (commit 765ea67); it was 29 on the old model
  (signoff sim signoff/tx_drv.toml return_loss --corner ss).
- Cause: the coil's resistance now follows the corner: at ss the specification's maximum sheet and
  via resistances at 100 C, 3.79 ohm for d 86 um (the old model: 2.38 ohm for d 74 um); with rppd
  at wcs the termination's lowest value plus the coil stays above 50 ohm.
- Fix: none here (tx_drv's legs are outside this package). zcal aims at the replica, which has no
  coil, so its code does not saturate; by arithmetic (not simulated) the pad at ss sits about 1.4
  ohm higher than before, within row zout's 45 to 55 ohm, which was not run here.

## Session 24: the pad coil of d 86 um and the IBIS file's C_comp
- Seen: with package S24-COIL's coil of d 86 um (0.75 nH, merged at 970c121), the ibis bench at
  ff stopped: "level 3, the pin: the admittance (0.023313548843-0.00054677304905j) is not
  capacitive"; at tt and ss C_comp fell to 50.1 and 104.6 fF and ibis_current read 57.0 and
  33.4 % against the file of the d 74 um coil (`signoff sim ... ibis --corner C`, that merge).
- Cause: the larger coil cancels the stage's capacitance at 5.12 GHz: seen from the pin, the
  pad-ESD-coil-stage network turns inductive at ff, which one C_comp cannot hold.
- Fix: the coil stays at d 74 um (the two commits of d 86 um reverted: 9a0e92d, 77b4ffd), on the
  kit's capacitances (1559e2a). d 86 um waits for the IBIS file's [Interconnect Model Set] of
  the pad-ESD-coil network (signoff/pending: coil_resize, ibis_coil_network).

## Session 24: the fault circuit_bias_pg_cap's patch did not apply
- Seen: the clean-clone CI run of fc5bbd1 ended SIGNOFF FAIL on its faults alone ("patch exited
  with 1: 1 out of 1 hunk FAILED", blocks/tx_bias.spice), every row met or open.
- Cause: tx_bias's iref pin moved behind a series rppd (ef05013 / 35e4305): the wire load's line
  after pg's became `xcwir ir ...`, so the patch's context no longer matched; the project's tests
  apply the logic patches, not the circuit ones, so only signoff's run met it.
- Fix: the patch's hunk made again against the present tx_bias (same slip, 20f to 20p on xcwpg).

## SENSE: the differential read's tap switches, hv PMOS alone off at the new lower taps

- Seen (sense bench, `signoff sim signoff/trimlevel.toml blk_sense --corner tt`, the differential
  tx_sense with hv PMOS tap switches, working tree of fb01048 before f72f87e): at sel 2 (level 0)
  the tap bus q_n sat at 0.755 V against t0 at 0.925 V; the pads' gain 0.318 and the taps' 0.118
  where 0.3 and 0.1 are meant, the flip point 51.5 mV from level 0's target.
- Cause: tx_ladder's new taps reach down to 0.37 vcc (t0) and 0.55 vcc (t1); the hv PMOS, body on
  vcc, has |VGS| = v(t) there and a reverse body bias of vcc - v(t), so it does not conduct at t0.
- Fix (f72f87e): each tap switch is a transmission gate, an hv NMOS (w=2u l=0.45u) beside the hv
  PMOS, its gate on the level shifter's other output (vcc when on). The same bench and corner:
  gains 0.3016 / 0.1001 at sel 2 and 0.3014 / 0.0998 at sel 3.

## LOGIC: the level codes one search-1 code away (S25, the differential trim)
- Seen: the logic bench (`signoff sim signoff/trimlevel.toml logic`, commit 57317c5, on
  provisional plant files: the model bench's files of c035baf with pad_n[L] = pad_p[3 - L] and
  the new ladder taps) missed 2 of 30 cases, offset_plus_3sigma and restart_alone at tt: z 15, mc
  35, lc 35 against the noiseless path's 36, 37 (lc beyond the tolerance of one code). The other
  28 passed; cold training 2595 cycles, 16.2 us.
- Cause: the first mc search ended at 34, one above the noiseless m1 33 (restart_alone: the
  crossing sits 0.45 mV from the target at mc 34, under the comparator noise's 0.68 mV;
  offset_plus_3sigma: swaps 42 and 25, mean rounded up). The lc search, mc tracking from that m1,
  then holds D one mc step high and ends at 35; the window search takes mc back to 35. (35, 35)
  has the ideal pair's D and an S one lc-search step lower: level 0 2.6 mV from its target
  against the ideal pair's 2.4 mV on the other side (tl.plant's curves), so the levels are not
  worse, but the codes sit two lc codes from the noiseless path's.
- Fix: none made; the two cases stay as listed misses (tb/logic/cases.py). Judging the level
  codes by the levels they give, or lc at the m1 the logic found (as mc and lc are judged at the
  z found), is a change of the cases' criterion, left to the main session.

## LOGIC: the level trim's fourth search (S25, the differential trim)
- Seen: the logic bench's two listed misses of the note "LOGIC: the level codes one search-1
  code away" (offset_plus_3sigma and restart_alone at tt, commit 57317c5, provisional plant
  files): lc two codes from the noiseless path's, beyond the cases' tolerance of one code.
- Cause: the third search corrects a one-code error of the first by moving mc alone, which
  moves S with D by the MSB step; no search set S again after it, so the error ended in S.
- Fix: tl_ltrim's fourth search, lc's 16-code window at level 0 again (each swap around its
  own lc result of the second search, the same edge rule falling back to a full search), mc
  tracking it from the third search's result m3 at the second's q2, mc = clamp(m3 +
  floor((lc - 32) / 2) - floor((q2 - 32) / 2)): D held as the third search set it, S set again.
  tl.plant.ideal_codes models the four searches (tt's noiseless codes move from mc 36, lc 37 to
  35, 35). Logic bench, commit c09f93f, the same provisional files: 0 of 30 cases failed
  (offset_plus_3sigma mc 36, lc 36 against 35, 35; restart_alone 35, 35). Cost: 8 comparisons;
  cold training 3049 cycles, 19.06 us (was 2595, 16.2 us), 0.94 us under the 20 us of row
  training.

## BENCH: the characterisation's pad curves at the slice's ports, not at tx_drv's pads (S25)
- Seen (read in benches/characterise.py, not measured): the model bench's static deck recorded
  v(pad_p), the slice's port beyond tx_coil and tx_esd, as the plant's pad_p curves, while
  tx_sense in tx_slice reads drv_p, the coils' stage side, and the output-stage benches' sweeps
  read tx_drv's own pad_p. By arithmetic the two differ by the far-end current through a coil's
  1.89 ohm, some 8 mV at level 0 at tt, of the order of three level-trim codes.
- Cause: tx_coil (session 24) put the coils between drv_p, drv_n and the slice's pads; the static
  deck's record kept the slice's ports.
- Fix (this package): the static deck records v(xtx.drv_p) and v(xtx.drv_n) (STATIC_NODES), the
  plant's pad_p and pad_n curves both; the model bench at tt on 47b638a: training reached data
  in 3049 cycles (codes z 15, mc 31, lc 32), pads' differential at the reference codes -449.19,
  -150.39, +150.39, +449.19 mV against the ladder's targets -449.95, -150.01, +150.01, +449.95 mV.

## CLAMP: too-short waits trained silently to wrong codes

- Seen: the logic bench (signoff sim signoff/trimlevel.toml logic, tt, working tree of 5185821
  with the model bench's new plant files) failed 1 of 30 cases, short_waits (WAIT_CODE 0x0101,
  WAIT_SENSE 0x0101, WAIT_LEVEL 0x0001): with the differential tx_sense's sense_settle_ns of
  154.5 ns at tt (282 ns before), the training reached data with z 2, mc 0, lc 1 and no flag,
  where the case expected a stop in safe with to_zcal and swap_z.
- Cause: a comparison made before its input settles reads a stale value; the two swapped zcal
  searches' stale comparisons happened to agree, so the swap tolerance did not catch them. It
  never guaranteed that detection: a mis-programmed wait register could spoil the trim silently.
- Fix: tl_regs keeps the comparison waits at or above their reset values, the characterised
  minimums (a write stores max(written, reset); wait_halve min(written, reset); WAIT_BIAS and
  WAIT_WAKE max as well). short_waits now expects the cold training: on the same tree with the
  fix, z 15, mc 31, lc 32, 50 comparisons at cold_tt's cycles, 1537 cycles, WAIT_CODE 0x1D1C,
  WAIT_SENSE 0x2E2E, WAIT_LEVEL 0x002E (wait_halve 0 as written); 0 of 30 cases failed.

## SENSEFAST: tx_sense's 50 kohm divider units settled too slowly at ss_cold

- Seen (sense bench, `signoff sim signoff/trimlevel.toml blk_sense --corner ss_cold`, the circuit of
  f72f87e with 50 kohm rhigh units, w=1u l=35.2u): swap 1 -> 0 settled within 1 mV of the pads'
  differential in 411 ns, sel and swap waits of 617 ns or more (1.5 x), too long for the logic's
  waits.
- Cause: each distributed rhigh leg settles with its R times its area's capacitance; the 75 kohm
  source of each divider output and the 35 um^2 units set it.
- Fix (314f92a): 25 kohm units at the same area (w=1.41u l=24.9u, the same matching): 191.0 ns at
  ss_cold (141.1 ns tt, 124.3 ns ff; blk_sense on the netlist of 314f92a), the pads' step 113.9 ns
  at ss_cold; the logic's waits 46 cycles (sel, swap, level), 28 (code), 29 (z), 4 (halving), the
  cold training 1537 cycles, 9.61 us (model bench at every corner, bf3b6c9). The price, in the same
  runs: twice the loading of the nodes read (taps up to 2.1 mV, rep and ext 12.8 mV at tt) and about
  twice the offset with no mismatch (level 1 -2.10 mV, level 0 -3.97 mV at tt against -1.02 and
  -1.94 mV; the targets read 0.8 .. 1.5 % small, RLM 0.992 by arithmetic); the read path's sigma at
  tt is unchanged (9.54 mV against 9.58 mV, blk_calpath --samples 16).

## S25-FAULT: the model's circuit fault trained around

- Seen: with the planted bug of bit 5 of tx_idac weighing 8 units in place of 32 (the fault
  that must move a row of the model), the model bench at tt (a patched copy of 366a414's tree)
  trained to data in 1537 cycles, codes z 15, mc 55, lc 55, row training met at 9.606 us.
- Cause: the fault's premise, codes of 45 to 49 needed, was the design's of an earlier ladder;
  the trim now needs 27 to 37, and above code 32 the faulty DAC still gives 8 + 0 .. 31 units,
  so the successive approximation finds 55 (31 units): a weight slip of the MSB is trimmed around.
- Fix: the fault is a slip the trim cannot trim around: tx_idac's reference diode mp0 given 64
  units in place of 16 (tests/faults/circuit_idac_ref_count.patch), every DAC at a quarter
  scale, 15.75 units at code 63 against 27 to 37 needed.

## S25-TIMING: the lc search's tracking put the code wait over a cycle at the slow corner

- Seen: the flow bench in the clean-clone CI run of ffbc1a8: setup slack -0.1212 ns at the slow
  corner (row flow_setup, min 0), the path from tl_ltrim's base through its trial code, the mc
  tracking and tl_cmpctl's step (the sum of the mc step and half the lc step, its thresholds
  and its pick) to need_code; the run was stopped there.
- Cause: the tracking added an adder and a clamp to a path that the sum had lengthened too.
- Fix: tl_cmpctl registers the two step sizes and the earlier step's remaining wait at the
  change and picks need_code the cycle after, with `settled` held low for that cycle; every
  code wait is 12 cycles or more, so the waits and cycle counts are unchanged (logic bench at
  tt: 0 of 30 failed; the RTL benches as before). The flow bench alone on 51dc7c7: setup slack
  0.3249 ns, hold 0.0485 ns, 0 violations, 9489 cells, 3773 s of CPU and 837 s of wall.

## S26-CITIME: the landing CI of 371c5eb ran past its 7200 s

- Seen: the CI of the submission that ended at 371c5eb did not finish within its 7200 s (the
  one before it, of a tree with the same rows, passed in 6481 s). A clean-clone CI run of
  371c5eb on this session's machine took 3424 s and ended SIGNOFF FAIL: mismatch at ss sample 7
  gave no value. Its calibration deck (mismatch_cal.sp, under Sparse 1.3 alone at ss) went
  through Newton, gmin stepping and source stepping into the transient operating point and had
  run 1235 s of CPU, the CI's last job for 16 minutes, when it was stopped.
- Cause: the first point of the deck's z sweep (z = 0, sample 7's draw) from a cold start under
  Sparse 1.3; the bench ran its ss decks under Sparse 1.3 alone since KLU had failed there on an
  earlier tx_drv. This machine ran the benches 2.2 to 2.5 times as fast as the one of the earlier
  CI runs (the lane's cpu_s_per_bit 0.459 against 1.152 at tt, the stress bench's 510 against
  1183 s at tt), so on a machine like that one the deck alone may take most of an hour.
- Fix: every mismatch deck runs under KLU first (sample 7's calibration deck 8.8 s, the records
  of Sparse 1.3 within 0.1 nV), Sparse 1.3 again on a failure; and the CI's work was cut where
  it repeated itself (docs/cpu.md, session 26).

## S26-CALPATH: the swap tolerances rest on tt's read-path spread, and ff's is larger

- Seen: blk_calpath with 16 mismatch samples at ss_cold, ss and ff (`signoff sim
  signoff/trimlevel.toml blk_calpath --corner C --samples 16 -j 3`, tree of 1e5e85c;
  benches/offset_budget.py): calpath_offset_mv sigma 8.89, 9.64 and 9.85 mV at the pads'
  differential (95 % intervals 6.57 .. 13.76, 7.12 .. 14.92, 7.28 .. 15.25 mV), against tt's
  9.54 mV, from which tl_regs' tol_mc and tol_lc (32) were set.
- Cause: only tt had been simulated; the other corners took tt's sigma as an assumption.
- Fix: CAL_PATH_OFFSET_RUNS holds all four corners, so each corner's plant file takes its own
  sigma (the model bench's; tests/cases/plant_*.json made again from the final CI run of session
  26). tl_regs' rule now pairs each corner's sigma with its own code step (the old rule took
  tt's sigma over ss_cold's step, two corners' figures; ff's sigma over that step would give
  32.3): 30.7 codes at ss the largest (2 x 38.6 / 2.513), 31 rounded up, so tol_mc and tol_lc stay
  32, a code over it; the RTL's logic is unchanged.

## S26-NOBIAS: the stress bench at ff found no operating point of nobias_00

- Seen: in the clean-clone CI runs of 371c5eb and 4b7751c the stress bench at ff stopped (rows
  lv_stress, hbt_vce_on and hbt_vcb without a value at ff): nobias_00's op (iref open, every
  tail off) converged at 27 C and failed at the next point of its sweep to -20 C, 17.6 C, with
  "the temperature limiting function received NaN" at the HBTs, under gear and under trap. The
  clean-clone CI run of fc5bbd1, before the differential tx_sense, had met them at ff.
- Cause: with every tail off the nodes that leakage alone holds (tx_sense's switch nodes among
  them) are far from their DC values at the settle's end, and a 9.4 C step of the sweep, at
  each point at most ngspice's 50 iterations (itl2), is too far for Newton there: with 300
  iterations a point it still failed (621 iterations).
- Fix: nobias_00 sweeps in steps of at most 5 C (NOBIAS_STEP_MAX_C) and each point of a sweep
  has the op's 300 iterations (itl2); at ff the same deck reached -20 C in 11 points, 80
  iterations. The sweep's stop now lies half a step past the corner: ngspice had left out the
  last point of 27 to 100 C in 15 steps at ss (rounding). The bench at ff, ss_cold and ss on
  fe8df27: every row met, ss and ss_cold's printed figures the same as before.

## S26-DECKNAME: the static deck written under a code word's name

- Seen: the model bench at tt on f39b7e0 stopped: "char_static.txt: point 0.125 out of order".
  Neither char_static.sp nor char_static_fine.sp was in the run folder, but a deck named `tc`
  was.
- Cause: write_static_deck's new parameter `name` (the deck's file name) was taken over by the
  loop variable `name` over the code words, whose last value is tc. Both decks were written to
  one file, and the fine one, written last, ran.
- Fix: the parameter is `deck_name` (de54bc6). A test writes both decks with the real writer and
  checks the two files and their grids. The model bench at tt and ss then printed the same
  figures as before.

## S27-PHASEDRIVE: the slice's phase and stream drive was not stated at its pins

- Seen: a lane run made outside the project's benches (not repeated here, no figure of it
  quoted) drove each selector phase and each plane stream from one sg13g2_buf_2 on the die's
  vdd instead of the lane bench's sources; at ss_cold it sent wrong symbols with the upper
  sub-eye closed, and at tt, placed with a guess of the cell's delay, the streams changed at
  the mux inputs on the first rank's closing edge. The lane bench, with its own drive, meets
  the error-free row at every corner.
- Cause: each phase drives eight selectors' gates, so a driver's delay and edges move the phases
  against the clocks and against the streams' 1.25 UI lead that tx_sel8's slot-7 low-pass rests
  on; the slice's header and the datasheet named neither the drive nor the placement at the
  pins, and the architecture's Timing gave the placement only at the muxes' clock pins.
- Fix (documents only): tx_slice's Ports (and so the datasheet's port table) give the phases'
  and streams' drive and placement as the lane bench's sources make them, and trimlevel:
  architecture and block contracts, Timing, gives the placement at the bench sources; no other
  drive is claimed.
