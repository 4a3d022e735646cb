* a doublet pair and a quad as extracted: the four single-emitter units of the small device joined
.subckt pair ip in cip cin outp ti_a pi vdd vss
X0 pi vss cap_cmim l=26u w=26u
X1 cip ip ti_a vss npn13g2 nx=4
X2 cin in ti_a vss npn13g2 nx=4
X3 cip ip ti_a vss npn13g2 nx=4
Xq1 outp pi cip vss npn13g2 nx=8
Cw0 cin cip 1.86432e-15
Cw1 ip vss 2.3e-14
.ends
