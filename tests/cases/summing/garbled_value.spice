* vga_caps, extracted by Magic
.subckt vga_caps xp xn ca0p ca0n vss
X0 xp ca0p sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X1 xn ca0n sky130_fd_pr__cap_mim_m3_1 l=5 w=5
C0 xp vss 100f
C1 xp xn 20f
C2 ca0p xp 3.5q
C3 xn vss 0.09p
C4 xn ca0n 4f
C5 vss vss 1f
.ends
.subckt vga_ota inp inn outp outn vcmfb vbcm ibias vdd vss
C0 inn vss 7f
C1 inn inp 2f
C2 inp vss 5f
C3 inp dp 1f
.ends
