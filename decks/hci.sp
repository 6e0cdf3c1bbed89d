* egad hot-carrier edges ${cell} at ${process}, ${vdd} V, ${temp} C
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

* INPUTS, SET PER EDGE BY ALTER
${input_sources}

* LOADS
${loads}

* reltol and trtol tight enough for the integrand at a 10 ps step
.option method=gear reltol=1e-6 trtol=1 abstol=1e-12 vntol=1e-7 chgtol=1e-16
.end
