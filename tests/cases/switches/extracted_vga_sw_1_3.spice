* vga_sw_1_3, extracted by Magic
.subckt vga_sw_1_3 a b on off vdd vss
X0 b__label1xt0 on__label2xt0 a__label0xt0 vss__label4xt0 sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X1 b__label1xt1 off__label3xt0 a__label0xt1 vdd__label5xt0 sky130_fd_pr__pfet_g5v0d10v5 ad=0.87 pd=6.58 as=0.87 ps=6.58 w=3 l=0.5
Rw0 on on__label2xt0 248.214
Rw1 b b__label1xn15 0.0945
Rw2 b__label1xn15 b__label1xt0 100.513
Rw3 b__label1xn15 b__label1xt1 208.064
Rw4 a a__label0xn15 0.0945
Rw5 a__label0xn15 a__label0xt0 100.463
Rw6 a__label0xn15 a__label0xt1 208.016
Rw7 off off__label3xt0 348.264
Rw8 vdd vdd__label5xn186 127.407
Rw9 vdd vdd__label5xt0 200.181
Rw10 vdd vdd__label5xn156 142.678
Rw11 vdd vdd__label5xn4 10.9336
Rw12 vdd vdd__label5xn114 146.389
Rw13 vdd__label5xn4 vdd__label5xt0 201.086
Rw14 vdd__label5xn186 vdd__label5xt0 554.299
Rw15 vdd__label5xn186 vdd__label5xn4 137.111
Rw16 vdd__label5xn114 vdd__label5xn156 558.681
Rw17 vdd__label5xn114 vdd__label5xn4 152.411
Rw18 vdd__label5xn114 vdd__label5xn186 1300.57
Rw19 vdd__label5xn114 vdd__label5xt0 220.274
Rw20 vdd__label5xn156 vdd__label5xn4 124.787
Rw21 vdd__label5xn156 vdd__label5xn186 1704.62
Rw22 vdd__label5xn156 vdd__label5xt0 986.297
Rw23 vss vss__label4xt0 96.754
Cw0 a__label0xn15 b__label1xn15 3.47455e-15
Cw1 a__label0xn15 off__label3xt0 2.1032e-16
Cw2 a__label0xn15 on__label2xt0 2.131e-16
Cw3 a__label0xn15 vdd__label5xn114 2.0345e-16
Cw4 a__label0xn15 vdd__label5xn156 2.0345e-16
Cw5 a__label0xn15 vdd__label5xn186 2.0345e-16
Cw6 a__label0xn15 vdd__label5xn4 2.0345e-16
Cw7 a__label0xn15 vss 2.9894e-15
Cw8 b__label1xn15 off__label3xt0 1.1358e-16
Cw9 b__label1xn15 on__label2xt0 1.8374e-16
Cw10 b__label1xn15 vdd__label5xn114 2.59647e-16
Cw11 b__label1xn15 vdd__label5xn156 2.59647e-16
Cw12 b__label1xn15 vdd__label5xn186 2.59647e-16
Cw13 b__label1xn15 vdd__label5xn4 2.59647e-16
Cw14 b__label1xn15 vss 2.77333e-15
Cw15 off__label3xt0 vdd__label5xn114 2.60735e-16
Cw16 off__label3xt0 vdd__label5xn156 2.60735e-16
Cw17 off__label3xt0 vdd__label5xn186 2.60735e-16
Cw18 off__label3xt0 vdd__label5xn4 2.60735e-16
Cw19 off__label3xt0 vss 7.5298e-16
Cw20 on__label2xt0 vdd__label5xn114 1.3875e-18
Cw21 on__label2xt0 vdd__label5xn156 1.3875e-18
Cw22 on__label2xt0 vdd__label5xn186 1.3875e-18
Cw23 on__label2xt0 vdd__label5xn4 1.3875e-18
Cw24 on__label2xt0 vss 1.78495e-15
Cw25 vdd__label5xn114 vss 3.0028e-15
Cw26 vdd__label5xn156 vss 3.0028e-15
Cw27 vdd__label5xn186 vss 3.0028e-15
Cw28 vdd__label5xn4 vss 3.0028e-15
.ends vga_sw_1_3
