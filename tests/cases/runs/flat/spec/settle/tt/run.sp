* run at tt, 3.3 V, 27 C
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_global.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_bjt.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_diodes.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/tt.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/tt/specialized_cells.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_typical__cap_typical.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_typical__cap_typical__lin.spice
.option seed=1 
.temp 27
.param vdd=3.3
.include cells.spice
.param vcm=1.65 vcmx=1.35
vdd vdd 0 {vdd}
vvcm vcm 0 {vcm}
vinp inp 0 pulse({vcm-0.5} {vcm+0.5} 1n 0.5n 0.5n 4n 10n)
vinn inn 0 pulse({vcm+0.5} {vcm-0.5} 1n 0.5n 0.5n 4n 10n)
eservo servo 0 vol='v(xdut.vbcm) + 100*((v(outp) + v(outn))/2 - vcm)'
rservo servo xdut.vcmfb 1e+09
rhold0 xdut.xcaps_b0p_0_1 vcm 1e+12 noisy=0
rhold1 xdut.xcaps_b0n_0_1 vcm 1e+12 noisy=0
xdut inp inn outp outn vcm vdd 0 vga_fine
xref inp inn outpi outni vcm vdd 0 vga_fine_ideal
.subckt vga_fine_ideal inp inn outp outn vcm vdd vss
xcaps xp xn b0p b0n vss vga_caps
eamp outp outn xp xn 1e4
rinp inp b0p 1k
rinn inn b0n 1k
.ends vga_fine_ideal
.control
set num_threads=1
save v(outp) v(outn) v(outpi) v(outni) v(xdut.xp) v(xdut.xn) v(xdut.xota_dn) v(xdut.xota_dp)
tran 10p 20n
let vdr = v(xdut.xota_dn) - v(xdut.xota_dp)
meas tran drain find vdr at=15n
meas tran output find v(outp) at=15n
print drain output
.endc
.param vdd=3.3
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.param signoff_spare0=0 signoff_spare1=0 signoff_spare2=0
.end
