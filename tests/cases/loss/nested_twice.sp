* The pair to take apart sits inside a module that has two instances
xmod1 p n module
xmod2 p n module
.subckt module a b
xpair a b pair
.ends
.subckt pair a b
ra a 0 1k
rb b 0 4k
.ends
