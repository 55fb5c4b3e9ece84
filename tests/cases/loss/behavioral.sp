* Port with a behavioral current source, whose power is not measured
r1 top 0 1k
b1 top 0 i=v(top)/3k
