# Two profiles of inv_1: PBTI ages its NMOS most under high, NBTI its PMOS under low, and the
# HCI tables of the tests name a profile of their own per corner

lifetime_years = 10.0
stress_temp_c = 125.0
mechanisms = ["nbti", "pbti", "hci"]
nbti = "default"
pbti = "default"
hci = "default"
clock_mhz = 10.0

[stress_vdd]
tt_025C_1v80 = 1.80
ss_n40C_1v28 = 1.28

[[profile]]
name = "high"
[profile.probability.sky130_fd_sc_hd__inv_1]
A = 0.9

[[profile]]
name = "low"
[profile.probability.sky130_fd_sc_hd__inv_1]
A = 0.1
[profile.activity.sky130_fd_sc_hd__inv_1]
A = 0.2
