* Differential port from p to n: a cell taken apart and a cell measured at its pins
xpair p n pair
xleg p n leg
.subckt pair a b
ra a 0 1k
rb b 0 4k
rab a b 2k
cab a b 0.1p
.ends
.subckt leg a b
r1 a b 5k
.ends
