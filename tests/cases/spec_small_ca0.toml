span_db = 6.0
step_db = 0.035
swing_vpp_diff = 2.0
rate_hz = 8e6
supply_v = 3.3
kit = "sky130A"
unit_um = 5.0
ca0 = 21.375
