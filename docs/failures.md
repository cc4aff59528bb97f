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
