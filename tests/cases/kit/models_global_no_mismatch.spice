* Global parameters without the MIM mismatch coefficient
.param
+ sw_mm_cvpp = 9.000e-03 ;  Vertical Plate capacitors
