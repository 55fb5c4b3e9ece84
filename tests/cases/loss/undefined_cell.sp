* Differential port on an instance whose cell is defined nowhere
xpair p n pair
rload p n 1k
