* Port whose second resistor has lost a node
r1 top 0 1k
r2 top 3k
