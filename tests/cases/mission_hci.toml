# The committed mission profile with HCI alone, for the test that hot-carrier offset sources
# sit on NMOS devices only

lifetime_years = 10.0
stress_temp_c = 125.0
mechanisms = ["hci"]
hci = "default"
clock_mhz = 10.0

[hci_edge]
slew_ns = 0.1
load_ff = 5.0

[stress_vdd]
tt_025C_1v80 = 1.80
ss_n40C_1v28 = 1.28

[[profile]]
name = "uniform"
about = "every input 1 for half of the lifetime"
