# The link model

The characterisation (`benches/characterise.py`) simulates the blocks at the bench's corner
(static pad levels against each code, the ladder and replica through tx_sense, the settle
times, the single-UI pulse responses of the MSB, LSB and tap paths through pads, channel and
receiver, each slot's and transition's delay through the muxes, an ngspice `.noise` of the
output stage and receiver termination, and tx_cmp's decision time and input noise as its block
bench drives it) and writes the plant file and the model's parameter file; the comparator's
offset spread is the plant file's one stated assumption (the tx_cmp header's mismatch figure,
no mismatch run at the corner); `tl/model.py` builds the eye by superposing the pulse responses
with the measured level nonlinearity and mux timing, and gives the sub-eyes on the lane's own
symbols, the peak-distortion worst case, and the margin at an estimated SER of 1e-6 with its
stated noise and an assumed 0.5 ps rms random jitter.

## The channel

The channel is the project's own model of a 100 ohm differential board trace, about 100 mm of
FR-4 class stripline with one connector at the far end, pads excluded. Each side is an RLGC
ladder (20 pi sections, each with 8 skin-effect R-L branches and 8 dielectric R-C branches)
carrying the loss with a tenth of the delay, then a lossless T line with the rest, then the
connector's L-C-L sections. `tl/channel.py` writes `channel/channel.spice` from
`channel/params.toml` (the netlist says so in its first line; `make check` regenerates it and
compares). Computed by the generator from the parameters: SDD21 -7.00 dB at 5.12 GHz
(the distributed line it fits: -6.97 dB), delay 665 ps. The tests (`tests/test_channel.py`)
hold ngspice's `.ac` of the netlist to the generator's S21 within 0.2 dB up to 10 GHz and
ngspice's 1-UI pulse response to an FFT of its S21.

![SDD21 and 1-UI pulse response](channel_loss.png)
