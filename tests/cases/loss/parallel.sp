* Port from top to ground across 1 kohm, 3 kohm and 0.5 pF
r1 top 0 1k
r2 top 0 3k
c1 top 0 0.5p
