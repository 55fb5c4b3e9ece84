* Linear Colpitts half circuit, gate at AC ground, gm 12 mS, C1 0.5 pF, C2 1.6 pF
gdev drain source 0 source 12m
c1 drain source 0.5p
c2 source 0 1.6p
* DC paths for the operating point, far above the port impedance
rdrain drain 0 1g
rsource source 0 1g
