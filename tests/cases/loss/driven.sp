* Port with a second AC drive through 1 kohm
r1 top 0 1k
r2 top drive 3k
vdrive drive 0 dc 0 ac 1
