* esd: pad capacitance of tx_esd at its operating bias, from an .ac run at 5 GHz
*
* Source: a voltage source at vcc - 0.4 V (the pad's operating bias) with a 1 V ac part, through a
* 50 ohm source resistance (rs). Load: the core side is loaded by 50 ohm to vcc (rterm), a stand-in
* for the tx_drv termination that the pad drives. The pad capacitance is the imaginary part of the
* admittance seen at the pad, Im(I/V)/(2 pi f), where I is the current into the pad node through rs
* minus the current that the termination draws; the termination is real, so Im(I/V) of the whole
* pad node is the block's capacitance (the strap's 0.2 ohm in series with 50 ohm moves it by < 0.01 %).
vcc vcc 0 {vcc}
vss vss 0 0
vsrc src 0 dc {vcc-0.4} ac 1
rs src pad 50
xesd pad core vcc vss tx_esd
rterm core vcc 50
.control
* one ac point at 5 GHz, the operating point being the pad at vcc - 0.4 V
ac lin 1 5e9 5e9
let ipad = (v(src) - v(pad))/50
let y = ipad/v(pad)
let cpad = imag(y)/(2*pi*5e9)
let cpad_ff = cpad*1e15
echo cpad_ff = $&cpad_ff
quit
.endc
.end
