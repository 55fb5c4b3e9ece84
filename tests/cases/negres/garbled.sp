* Half circuit whose C1 line has lost its value and a node
gdev drain source 0 source 20m
c1 drain
c2 source 0 0.9p
rdrain drain 0 1g
rsource source 0 1g
