* Port from top to ground across 3 kohm, 1 kohm and 0.5 pF
r1 top 0 3k
r2 top 0 1k
c1 top 0 0.5p
