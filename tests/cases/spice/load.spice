* Reader case: a varactor load, included from the pair
.subckt load p n well vdd
XV1 p well sky130_fd_pr__cap_var_lvt W=1 L=0.5
XV2 n well sky130_fd_pr__cap_var_lvt W=1 L=0.5
Rwell well vdd 5k
.ends load
