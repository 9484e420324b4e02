clindb lut check, one nfet at L = 1 um in op
.lib {library} tt
.temp 27

vg g 0 1.2
vd d 0 1.5
vb 0 b 0.4
xm1 d g 0 b sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1

.control
set num_threads=1
op
print @m.xm1.msky130_fd_pr__nfet_g5v0d10v5[id]
print @m.xm1.msky130_fd_pr__nfet_g5v0d10v5[gm]
print @m.xm1.msky130_fd_pr__nfet_g5v0d10v5[gds]
print @m.xm1.msky130_fd_pr__nfet_g5v0d10v5[cgg]
print @m.xm1.msky130_fd_pr__nfet_g5v0d10v5[cgso]
print @m.xm1.msky130_fd_pr__nfet_g5v0d10v5[cgdo]
print @m.xm1.msky130_fd_pr__nfet_g5v0d10v5[cgbo]
quit
.endc
.end
