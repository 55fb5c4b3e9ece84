* Linear Colpitts half circuit, gate at AC ground, gm 20 mS, C1 0.3 pF, C2 0.9 pF
gdev drain source 0 source 20m
c1 drain source 0.3p
c2 source 0 0.9p
* DC paths for the operating point, far above the port impedance
rdrain drain 0 1g
rsource source 0 1g
