# Two profiles for the worst-alpha tests
lifetime_years = 10
stress_temp_c = 125
mechanisms = ["nbti", "pbti"]
nbti = "default"
pbti = "default"

[stress_vdd]
tt_025C_1v80 = 1.8
ss_n40C_1v28 = 1.28

[[profile]]
name = "a1_low"
[profile.probability.sky130_fd_sc_hd__a21oi_1]
A1 = 0.2
A2 = 0.7

[[profile]]
name = "a2_low"
[profile.probability.sky130_fd_sc_hd__a21oi_1]
A1 = 0.7
A2 = 0.2
