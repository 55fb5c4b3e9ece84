* Reader case: a top cell whose pair comes from an include
.include "cells/pair.spice"

.subckt top a b vdd VSS
Xpair a b tail vdd VSS pair
Cwa a VSS 2.5f
Cwb b vss 1.5f ; wire estimate
Rtail tail VSS 1k
.ends top
