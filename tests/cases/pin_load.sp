* inv_1 driving a second inv_1, and a third inv_1 driving a capacitor of the written pin capacitance
${models}
.option seed=1
.temp ${temp}
.include "${netlist}"

vvgnd vgnd 0 0
vvpwr vpwr 0 ${vdd}
vin a 0 0

* REAL RECEIVER
xdriver a vgnd vgnd vpwr vpwr y sky130_fd_sc_hd__inv_1
xreceiver y vgnd vgnd vpwr vpwr z sky130_fd_sc_hd__inv_1
cz z 0 2f

* LINEAR LOAD
xlinear a vgnd vgnd vpwr vpwr w sky130_fd_sc_hd__inv_1
cw w 0 1f

.option method=gear reltol=1e-4 abstol=1e-12 vntol=1e-7 chgtol=1e-16
.end
