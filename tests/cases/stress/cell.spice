* stress test case (hand-made, tests/test_stress.py): a two-level netlist of kit devices, read
* by tl.stress as ngspice expands it. Nothing here is simulated: the node voltages are the
* operating-point prints beside it (op_*.txt), written by hand.
*
* leaf: an lv NMOS tail under an HBT pair and an lv PMOS switch; its nets e, tail, g, pg are its own
* its PMOS sits in the vdd domain
.subckt leaf c_p c_n b_p b_n ib vcc vdd vss
xq1 c_p b_p e vss npn13G2 Nx=1
xq2 c_n b_n e vss npn13G2 Nx=1
xmt e ib tail vss sg13_lv_nmos w=4u l=0.5u $ the tail, drain at the emitters
+ m=2
xmd tail ib vss vss sg13_lv_nmos w=4u l=0.5u
xmp g pg vdd vdd sg13_lv_pmos w=1u l=0.13u
xr1 vcc c_p vss rppd w=0.5u l=8u b=0
xc1 e vss cparasitic c=2f
.ends leaf

* two: two leaves, sharing ib; an hv NMOS is known but not measured
.subckt two op on bp bn ib vcc vdd vss
xa op on bp bn ib vcc vdd vss leaf
xb on op bn bp ib vcc vdd vss leaf
xmh ib ib vss vss sg13_hv_nmos w=1u l=0.45u
.ends two

xtop out_p out_n in_p in_n bias vcc_t vdd_t 0 two
Rload out_p out_n 100
.control
* ngspice commands: not elements (a 'quit' is no Q line)
op
print all > op.txt
quit
.endc
