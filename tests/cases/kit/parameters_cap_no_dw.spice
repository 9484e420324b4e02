* MIM corner parameters without the edge growth
.param sw_cap_mim_ca = {2e-15+corner_factor*0.0}
