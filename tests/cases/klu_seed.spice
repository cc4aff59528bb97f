* Test input of tests/test_xtalk_klu.py (written by hand): nodes that ngspice 45 under KLU refuses
* a .nodeset on (no element stamps their diagonal) and nodes it takes. The same circuit ran by hand
* under KLU with one .nodeset a run (the kit's rhigh through its r3_cmc OSDI model): top, n1 and
* vb refused; n2, n3, n4 and nl taken. The subcircuits below put the same nodes one and two levels
* down, as the slice's blocks hold them.
.subckt chain a b
xr0 a m1 b rhigh w=4u l=4u m=28
xr1 m1 m2 b rhigh w=4u l=4u m=28
xr2 m2 b b rppd w=1u l=2u
+ m=2
.ends chain
.subckt two_chains top bot mid
xc1 top mid chain
xc2 mid bot chain
Cmid mid bot 1f $ a capacitor: the port has a diagonal here
.ends two_chains
.subckt only_ports p q
xc p q chain
.ends only_ports
V1 top 0 1.0
xr0 top n1 0 rhigh w=4u l=4u m=28
xr1 n1 n2 0 rhigh w=4u l=4u m=28
Cn2 n2 0 1f
xr2 n2 n3 0 rhigh w=4u l=4u m=28
R3 n3 n4 1k
xr4 n4 0 0 rhigh w=4u l=4u m=28
V2 vb 0 0.5
L1 vb nl 1n
R5 nl 0 1k
Mn1 d1 g1 0 0 nmos_model
Vg g1 0 0.6
Rd d1 vb2 1k
Vb2 vb2 0 1.2
xa a1 0 x1 two_chains
Ra a1 0 1k
xp p1 0 only_ports
Vp p1 0 1
K1 L1 L2 0.1
xd dev1 0 sg13_lv_nmos w=1u l=0.13u
