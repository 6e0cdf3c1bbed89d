# The committed mission profile with NBTI alone, for the tests of the NMOS-stress fault,
# which is a fault of NBTI

lifetime_years = 10.0
stress_temp_c = 125.0
mechanisms = ["nbti"]
nbti = "default"

[stress_vdd]
tt_025C_1v80 = 1.80
ss_n40C_1v28 = 1.28

[[profile]]
name = "uniform"
about = "every input 1 for half of the lifetime"
