.subckt vga_ota inp inn outp outn vcmfb vbcm ibias vdd vss
cload outp outn 1p
.ends vga_ota
