* Noise across 1 kohm at the top level and 3 kohm in a cell, one point per summary
iprobe 0 a dc 0 ac 1
r1 a 0 1k
x1 a 0 half
.subckt half p n
r2 p n 3k
.ends
.control
set num_threads=1
noise v(a) iprobe lin 1 1e9 1e9 1
setplot noise1
print all
.endc
.end
