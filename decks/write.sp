* egad written states ${cell} at ${corner}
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

* INPUTS, A WRITE SEQUENCE PER STATE BY ALTER
${input_sources}

* gear: no ringing after the write edges
.option method=gear reltol=1e-4 abstol=1e-12 vntol=1e-6
.end
