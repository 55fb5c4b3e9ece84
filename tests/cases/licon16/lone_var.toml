# The smallest case of the licon.16 tool row: one generator finger of the
# kit's cap_var_lvt alone, drc only (make licon16-case)
kind = "analog"
kit = "sky130"

[library]
cells = ["lone_var"]
layout = "build/licon16/{cell}.gds"
schematic = "tests/cases/licon16/{cell}.spice"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.14
temp = 125
res = "high"
cap = "high"

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.26
temp = -40
res = "low"
cap = "low"
