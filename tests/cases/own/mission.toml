# Mission profile of the own cell list: two profiles with probabilities of their own, and a
# cell outside the list, which its runs leave alone. HCI is on, and the list does not hold
# the HCI set's calibration cell, so its build extracts that cell for itself.

lifetime_years = 10.0
stress_temp_c = 125.0
mechanisms = ["nbti", "pbti", "hci"]
nbti = "default"
pbti = "default"
hci = "default"

[stress_vdd]
tt_025C_1v80 = 1.80

[[profile]]
name = "sampling"
about = "B1 of a21oi_1 mostly low, A of nor2_1 mostly high"

[profile.probability.sky130_fd_sc_hd__a21oi_1]
B1 = 0.2

[profile.probability.sky130_fd_sc_hd__nor2_1]
A = 0.9

[[profile]]
name = "sleep"
about = "inputs held low most of the time"

[profile.probability.sky130_fd_sc_hd__a21oi_1]
A1 = 0.1
A2 = 0.1

[profile.probability.sky130_fd_sc_hd__nor2_1]
B = 0.05

[profile.probability.sky130_fd_sc_hd__inv_1]
A = 0.7
