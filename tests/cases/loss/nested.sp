* The differential case one level down: the pair to take apart sits inside
* a module, beside a leg and a resistor of the module's own
xmod p n module
.subckt module a b
xpair a b pair
xleg a b leg
rm a b 10k
cm a b 0.1p
.ends
.subckt pair a b
ra a 0 1k
rb b 0 4k
rab a b 2k
cab a b 0.1p
.ends
.subckt leg a b
r1 a b 5k
.ends
