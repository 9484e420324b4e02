.subckt vga_sw_1_3 a b on off vdd vss
r1 a b 100
.ends vga_sw_1_3
