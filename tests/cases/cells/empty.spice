.subckt vga_sw_1_3 a b on off vdd vss
.ends vga_sw_1_3
