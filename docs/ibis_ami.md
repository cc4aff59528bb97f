# The IBIS-AMI model

For board and package teams: `ibis/trimlevel.ibs` (IBIS 7.0, component trimlevel, model
trimlevel_tx of type Output, pins pad_p and pad_n as a differential pair) and the AMI library
`trimlevel_tx.so` with its parameter file `ami/trimlevel_tx.ami` (built by `make ami` with g++
from `ami/trimlevel_tx.cpp`, into build/ami). Both are held to transistor runs:

- IBIS: `make ibis` runs the command bench `ibis` (benches/ibis.py: the extracted tx_drv, the
  three tx_idac and a tx_esd at each pad) at tt, ss and ff, then `ibis/make_ibis.py` assembles
  the typ, min and max columns. Pull-up and pull-down I-V tables from -2.7 to 5.3 V at the two
  outer static levels (level 3 high, level 0 low, reference codes msb = lsb = 32, tap 0, the
  corner's calibrated termination code), each the pin's whole I-V in that state less the ESD
  clamps' currents, so the 50 ohm termination is in both; the clamp tables from tx_esd;
  rising and falling V-t tables into 50 ohm to 0 and to vcc; [Ramp]; C_comp from the pin's
  admittance at 5.12 GHz (pad, ESD and the extracted stage). The file's first lines name the
  command and the commit of its runs.
- AMI tables: `make ami-tables` runs the command bench `ami_tables` (benches/ami_tables.py) at
  tt, ss and ff and `ami/make_tables.py` writes `ami/tl_tables.h`: the four static differential
  levels at the pads on an MSB x LSB code grid (16 to 48 in steps of 4), the tap's contribution
  at every tap code for each previous level, the main and tap paths' own edges (20-80 %) and
  the tap's delay, and the wake envelope after sleep with its settle time.
- The model (ami/trimlevel_tx.cpp, AMI_Init, AMI_GetWave, AMI_Close): the IBIS PAM4 stimulus in;
  each symbol's level from the measured table at the codes (bilinear between grid codes; codes
  off the grid refused), plus the tap's measured contribution for the previous symbol through
  its own edge and delay, times the wake envelope; out, the pad voltage over the reference swing
  (level 3 - level 0 at the reference codes), which the analog channel (the IBIS buffer, of
  that swing) turns into volts. AMI_Init returns the impulse response through the model's
  linear part; the level mismatch and the wake envelope are GetWave's. Parameters: tap_code
  (0 to 15), msb_code and lsb_code (the tables' grid), wake_state (awake, waking, asleep) and
  corner (typ, min, max). An unknown parameter or value is refused with a message.
- Held to the transistors: the lane bench loads the library with pyibis-ami (AMIModel and its
  initializer) at every corner, with the codes the logic trained and the corner's column (tt
  typ, ss and ss_cold min, ff max), runs the lane's own symbols, and prints ami_error_pct, the
  worst of the three sub-eyes' |AMI - transistors| / transistors. The analog channel is the IBIS
  buffer (100 ohm differential, its C_comp a side) into the lane's own channel and receiver,
  run in ngspice with the lane's own solver settings, so that the comparison is of the model
  and not of two solvers: the lane's 5 ps step ceiling under gear damps the channel (on the
  behavioural stand-in, 105.8 mV of the lower sub-eye against 114.9 mV at 1 ps). The same
  channel computed exactly in the frequency domain gives ami_error_exact_pct, printed beside it.

In the run "clean clone, e652028", at the codes the logic trained: ami_error_pct 10.28 % at tt,
7.40 at ss, 16.59 at ff and 4.30 at ss_cold (ami_error_exact_pct 16.33, 5.84, 23.22 and 11.28
%); the table "The lane at every corner" of [the records](records.md) gives each sub-eye. The
AMI carries the systematic levels of the corner (its tables are made without mismatch; the
level mismatch ratio at the reference codes is 1.000 in them), the trained codes' levels and
the tap as measured; what it leaves out against the transistor lane is the mux path's timing
(under 0.5 ps a slot in the model's mux deck) and any dynamic nonlinearity of the stage. At ff
its sub-eyes stand 7 to 17 % above the transistors'. The tables of `ami/tl_tables.h` (made by
`make ami-tables` at 812bd91, extracted tx_drv, termination codes 15 / 26 / 5 at tt / ss / ff):
reference swing 888.1, 839.4 and 941.8 mV differential at the pads into 100 ohm; the tap at
code 10 takes 0.163, 0.158 and 0.170 of that swing; main and tap edges 15.2 and 17.2 ps (20-80
%, tt), the tap 3.6 ps after the main path; wake 90.3, 99.7 and 83.3 ns to 2 %. The IBIS file's
C_comp: 415.8 fF typ, 408.1 min, 431.5 max (`make ibis` at 3a61166).
