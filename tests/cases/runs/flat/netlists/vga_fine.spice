* vga_fine, extracted by Magic
.subckt vga_fine inp inn outp outn vcm vdd vss
X0 xp xcaps_b0p_0_1 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X1 xcaps_b0p_0_1 b0p sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X2 xn xcaps_b0n_0_1 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X3 xcaps_b0n_0_1 b0n sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X4 xota_dp xn xota_tail vss sky130_fd_pr__nfet_g5v0d10v5 ad=20.1666 pd=139.66 as=20.1666 ps=139.66 w=69.54 l=0.75
X5 xota_dn xp xota_tail vss sky130_fd_pr__nfet_g5v0d10v5 ad=20.1666 pd=139.66 as=20.1666 ps=139.66 w=69.54 l=0.75
X6 outn xota_vbn2 xota_dp vss sky130_fd_pr__nfet_g5v0d10v5 ad=27.0522 pd=187.16 as=27.0522 ps=187.16 w=93.28 l=1.5
X7 outp xota_vbn2 xota_dn vss sky130_fd_pr__nfet_g5v0d10v5 ad=27.0522 pd=187.16 as=27.0522 ps=187.16 w=93.28 l=1.5
X8 b0p vdd inp vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X9 b0n vdd inn vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
Cw0 xp xcaps_b0p_0_1 2.46117e-15
Cw1 xn xcaps_b0n_0_1 2.46117e-15
Cw2 xota_dn vss 1.2044e-14
Cw3 xota_dp vss 1.2044e-14
Cw4 vcmfb vss 3.5e-15
Cw5 vbcm vss 3.1e-15
.ends vga_fine
