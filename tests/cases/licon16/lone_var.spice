* One finger of the kit's varactor
.subckt lone_var g w b
XV g w b sky130_fd_pr__cap_var_lvt w=5 l=0.18
.ends lone_var
