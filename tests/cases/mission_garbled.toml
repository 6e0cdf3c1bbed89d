lifetime_years = 10
stress_temp_c = 125
[stress_vdd
tt_025C_1v80 = 1.8
