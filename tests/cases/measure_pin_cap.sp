* measure 1 fF pin driven by a rising then falling ramp
v1 in 0 pwl(0 0 0.1n 0 0.2n 1.8 0.4n 1.8 0.5n 0)
c1 in 0 1f
.option seed=1

.control
set num_threads=1
set filetype=binary
tran 1p 0.6n
write pin.raw v(in) i(v1)
.endc
.end
