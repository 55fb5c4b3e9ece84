# One finger of the kit's varactor from its generator, alone (make licon16-case)
load lone_var -force
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_var_lvt xv w 5 l 0.18 nf 1
select top cell
file mkdir build/licon16
gds write build/licon16/lone_var.gds
quit -noprompt
