* ideal_tx: behavioural stand-in for the whole slice, bench only (never in blocks/).
* An ideal current-mode PAM4 source as its Thevenin equivalent: the bench's PWL voltage
* sources thp, thn hold vcc - 50 ohm x I_side, behind 50 ohm per side (the on-chip
* termination), and 200 fF per pad (pad and ESD). Used to close the channel, receiver and
* measurements before the transistor slice stood.
.subckt ideal_tx thp thn pad_p pad_n
Rp thp pad_p 50
Rn thn pad_n 50
Cp pad_p 0 200f
Cn pad_n 0 200f
.ends ideal_tx
