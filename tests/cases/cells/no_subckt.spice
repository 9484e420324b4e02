* a cell netlist without its subcircuit line
xn a on b vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
