* egad operating point ${cell} at ${corner}
${models}
.option seed=1
.temp ${temp}
.include "${netlist}"

* DUT
xdut ${ports} ${cell}
vvgnd vgnd 0 0
vvnb vnb 0 0
vvpb vpb 0 ${vdd}
vvpwr vpwr 0 ${vdd}
${supply_sources}

* INPUTS, SET PER VECTOR BY ALTER
${input_sources}

.option reltol=1e-6 abstol=1e-15 vntol=1e-9
.end
