.subckt vga_caps xp xn b0p ca0p b0n ca0n vss
xap xp ca0p sky130_fd_pr__cap_mim_m3_1 w=five l=5
xan xn ca0n sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.ends vga_caps
