* Linear half circuit with C_3 and C_VF4 of the hybrid balanced VCO as C1 and C2, gm 20 mS
gdev drain source 0 source 20m
c1 drain source 0.78p
c2 source 0 0.58p
* DC paths for the operating point, far above the port impedance
rdrain drain 0 1g
rsource source 0 1g
