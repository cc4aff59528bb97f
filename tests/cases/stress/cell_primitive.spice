* stress test case (hand-made, tests/test_stress.py): a transistor written as a primitive M line,
* which the measurement cannot classify; it must be refused, not passed over
.subckt cell a b vss
xm1 a b vss vss sg13_lv_nmos w=1u l=0.13u
m2 a b vss vss some_nmos w=1u l=0.13u
.ends cell
x1 n1 n2 0 cell
