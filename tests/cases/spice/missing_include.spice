* Reader case: an include that is not there
.include "no_such_cells.spice"
.subckt top a b
Ra a b 1k
.ends
