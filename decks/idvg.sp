* egad Id-Vg ${cell} at ${corner}
${models}
.option seed=1
.temp ${temp}

* BIAS
vsrc s 0 ${vsource}
vbody b 0 ${vsource}
vgate g 0 ${vsource}
egn gn 0 s g 1

* DEVICES, FRESH AND AGED
${benches}

.option reltol=1e-6 abstol=1e-15 vntol=1e-9
.end
