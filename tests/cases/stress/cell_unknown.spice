* stress test case (hand-made, tests/test_stress.py): an instance of a subcircuit that is
* neither defined here nor a kit device the measurement knows; it must be refused, not passed over
.subckt cell a b vss
xm1 a b vss vss sg13_lv_nmos w=1u l=0.13u
xu1 a b vss mystery_device
.ends cell
x1 n1 n2 0 cell
