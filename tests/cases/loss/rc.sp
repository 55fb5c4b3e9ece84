* Port from top to ground across 2 kohm and a series 200 ohm with 0.2 pF
rp top 0 2k
rs top mid 200
cs mid 0 0.2p
