# A cell list of a user's own: two cells at one corner, with its own grids and mission

cells = [
    "sky130_fd_sc_hd__a21oi_1",
    "sky130_fd_sc_hd__nor2_1",
]
grids = "tests/cases/own/grids"
mission = "tests/cases/own/mission.toml"

[corners.tt_025C_1v80]
process = "tt"
vdd = 1.80
temp = 25.0
