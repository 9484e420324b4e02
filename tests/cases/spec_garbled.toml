span_db = 6.0
step_db = 0.035
swing_vpp_diff 2.0
rate_hz = 8e6
