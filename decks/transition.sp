* egad transition ${cell} ${pin} to ${output} ${edge} at ${corner} (${variant})
${models}
.option seed=1
.temp ${temp}
.param vdd=${vdd}
.include "${netlist}"

* DUT
xdut ${ports} ${cell}
vvgnd vgnd 0 0
vvnb vnb 0 0
vvpb vpb 0 ${vdd}
vvpwr vpwr 0 ${vdd}

* SIDE INPUTS
${side_sources}

* SWITCHING INPUT AND LOAD
vin ${pin_node} 0 pwl(0 ${v_start} 1 ${v_start})
cload ${output_node} 0 1f

.option method=gear reltol=${reltol} abstol=1e-12 vntol=1e-7 chgtol=1e-16
.end
