* package: the package model of the slices' supplies (bench element, outside the IP). The lane
* bench (one slice) and the xtalk bench (victim and aggressor slices on the same die nets) both
* take vcc, vdd and vss through this one subcircuit (benches/lib.py package_lines), so that the
* victim alone and the victim with its aggressor differ by the aggressor only.
*
* Ports
*   vcc_b vdd_b vss_b   the bench's ideal supplies (the board's planes): 2.5 V, 1.2 V, 0 V
*   vcc_d vdd_d vss_d   the die's supply nets, the slices' vcc, vdd, vss pins
*
* Topology: each supply is its pins' series R and L, board to die; nothing in shunt, so the
* current of each bench source is the current into the IP's pins (the lane's energy figure
* counts it at the supply's nominal voltage, as before the package). The on-die decoupling is
* the slice's own (tx_slice: 103 pF of MIM from vcc and from vdd to vss, a slice).
*
* The class: a wire-bonded package (the kit's pad cell is a bondpad), a die in a QFN-class
* cavity. Values are computed here from the wire's geometry, no figure is taken from a document:
*   bond wire: gold, 25 um diameter (r = 12.5 um), 1.5 mm from pad to lead finger
*     partial self-inductance of a straight round wire, L = (mu0 l / 2 pi) (ln(2 l / r) - 3/4)
*       = 2e-7 H/m x 1.5 mm x (ln 240 - 0.75) = 1.42 nH
*     DC resistance rho l / (pi r^2) = 2.44e-8 ohm m x 1.5 mm / 4.91e-10 m^2 = 0.075 ohm
*   lead finger: copper, 0.5 mm x 0.2 mm x 0.2 mm, partial self-inductance of a bar,
*     (mu0 l / 2 pi) (ln(2 l / (w + t)) + 1/2 + 0.2235 (w + t) / l) = 0.16 nH, its R negligible
*   one pin: 1.6 nH, 0.08 ohm (wire and lead; the skin effect's rise of R above some 100 MHz is
*     not modelled, which makes the pins' ringing less damped: the pessimistic side)
*   two pins of one net side by side (wires at a pad pitch of 100 um): mutual inductance of two
*     parallel wires M = (mu0 l / 2 pi) (ln(2 l / d) - 1) = 2e-7 x 1.5 mm x (ln 30 - 1) = 0.72 nH,
*     so the pair is (L + M) / 2 = 1.2 nH and 0.04 ohm
* Pins: the two slices of the xtalk bench draw about 176 mA from vcc (88 mA a slice in the last
* CI run's tt lane) and 8 mA from vdd: vcc two pins, vss two pins, vdd one pin. The mutual
* inductance between the vcc and vss wires (which lowers the supply loop's inductance) is left
* out: the loop is taken as the sum, 2.4 nH for vcc-vss and 2.8 nH for vdd-vss, the pessimistic
* side. The board's planes and their decoupling are the ideal bench sources.
.subckt package vcc_b vdd_b vss_b vcc_d vdd_d vss_d
* vcc: two pins
Rvcc vcc_b vcc_m 0.04
Lvcc vcc_m vcc_d 1.2n
* vdd: one pin
Rvdd vdd_b vdd_m 0.08
Lvdd vdd_m vdd_d 1.6n
* vss: two pins
Rvss vss_b vss_m 0.04
Lvss vss_m vss_d 1.2n
.ends package
