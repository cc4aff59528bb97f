* c2c: tx_c2c levels, delay, edge and supply currents
vvdd vdd 0 {vdd}
vvcc vcc 0 {vcc}
* input: CMOS pulse 0..vdd, 30 ps edges (0-100 %), through 500 ohm (about tx_sel8's output inverter)
vin ain 0 PULSE(0 {vdd} 1n 30p 30p 1.5325n 3.125n)
rin ain a 500
* ib: 50 uA sourced from vdd (ideal source with 200 kohm in parallel, about a PMOS mirror's output resistance)
iib vdd ib 50u
rib vdd ib 200k
xdut a y_p y_n ib vdd vcc 0 tx_c2c
* load: tx_latch data pair stand-in, 10 fF of base plus 5 fF of wire per side
cl_p y_p 0 15f
cl_n y_n 0 15f
.control
tran 0.5p 8n                           $ 0.5 ps step: 1/200 UI
let vd = v(y_p)-v(y_n)
let vmid = 0.5*v(vdd)
let vvc = v(vcc)
meas tran vmid0 find vmid at=2n
meas tran vcc0 find vvc at=2n
meas tran yp_hi avg v(y_p) from=2.0n to=2.5n   $ a high: y_p high, y_n low
meas tran yn_lo avg v(y_n) from=2.0n to=2.5n
meas tran yp_lo avg v(y_p) from=3.6n to=4.1n   $ a low
meas tran yn_hi avg v(y_n) from=3.6n to=4.1n
meas tran ivcc avg i(vvcc) from=1n to=7.25n    $ two whole periods
meas tran ivdd avg i(vvdd) from=1n to=7.25n
meas tran tdr trig v(a) val=$&vmid0 rise=2 targ vd val=0 rise=2
meas tran tdf trig v(a) val=$&vmid0 fall=2 targ vd val=0 fall=2
let sw = yp_hi - yp_lo
let lo10 = -0.8*sw
let hi10 = 0.8*sw
meas tran trr trig vd val=$&lo10 rise=2 targ vd val=$&hi10 rise=2
meas tran tff trig vd val=$&hi10 fall=2 targ vd val=$&lo10 fall=2
* operating point of the inner nets with a high (t = 2.2 ns)
meas tran vb find v(xdut.vb) at=2.2n
meas tran ve_on find v(xdut.en) at=2.2n
meas tran ve_off find v(xdut.ep) at=2.2n
meas tran vt find v(xdut.t) at=2.2n
meas tran vnbd find v(xdut.nbd) at=2.2n
meas tran vib find v(ib) at=2.2n
let c2c_high_mv = 1000*(vcc0 - yp_hi)
let c2c_low_mv = 1000*(vcc0 - yp_lo)
let c2c_high_n_mv = 1000*(vcc0 - yn_hi)
let c2c_low_n_mv = 1000*(vcc0 - yn_lo)
let c2c_swing_mv = 1000*sw
let c2c_delay_rise_ps = 1e12*tdr
let c2c_delay_fall_ps = 1e12*tdf
let c2c_edge_rise_ps = 1e12*trr
let c2c_edge_fall_ps = 1e12*tff
let c2c_ivcc_ua = -1e6*ivcc
let c2c_ivdd_ua = -1e6*ivdd
let c2c_vce_on_mv = 1000*(yn_lo - ve_on)
let c2c_vce_off_mv = 1000*(yp_hi - ve_off)
let c2c_vbe_on_mv = 1000*(vb - ve_on)
let c2c_vbe_off_mv = 1000*(vb - ve_off)
let c2c_nmos_drain_max_mv = 1000*ve_off
let c2c_tail_mv = 1000*vt
let c2c_sink_drain_mv = 1000*vnbd
let c2c_ib_mv = 1000*vib
echo c2c_high_mv = $&c2c_high_mv
echo c2c_low_mv = $&c2c_low_mv
echo c2c_high_n_mv = $&c2c_high_n_mv
echo c2c_low_n_mv = $&c2c_low_n_mv
echo c2c_swing_mv = $&c2c_swing_mv
echo c2c_delay_rise_ps = $&c2c_delay_rise_ps
echo c2c_delay_fall_ps = $&c2c_delay_fall_ps
echo c2c_edge_rise_ps = $&c2c_edge_rise_ps
echo c2c_edge_fall_ps = $&c2c_edge_fall_ps
echo c2c_ivcc_ua = $&c2c_ivcc_ua
echo c2c_ivdd_ua = $&c2c_ivdd_ua
echo c2c_vce_on_mv = $&c2c_vce_on_mv
echo c2c_vce_off_mv = $&c2c_vce_off_mv
echo c2c_vbe_on_mv = $&c2c_vbe_on_mv
echo c2c_vbe_off_mv = $&c2c_vbe_off_mv
echo c2c_nmos_drain_max_mv = $&c2c_nmos_drain_max_mv
echo c2c_tail_mv = $&c2c_tail_mv
echo c2c_sink_drain_mv = $&c2c_sink_drain_mv
echo c2c_ib_mv = $&c2c_ib_mv
quit
.endc
.end
