* egad path ${top} ${path} at ${corner} (${variant})
${models}
.option seed=1
.temp ${temp}

* RAILS
vvgnd vgnd 0 0
vvpwr vpwr 0 ${vdd}

* MAPPED DESIGN, INPUTS AND LOADS
${circuit}

.option method=gear reltol=1e-4 abstol=1e-12 vntol=1e-7 chgtol=1e-16
.end
