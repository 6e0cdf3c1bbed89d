* rawfile rc low pass, one transient plot
v1 in 0 pwl(0 0 1n 0 1.2n 1.8 3n 1.8 3.3n 0)
r1 in out 1k
c1 out 0 1p
.option seed=1

.control
set num_threads=1
set filetype=binary
tran 5p 6n
write rc.raw v(in) v(out) i(v1)
.endc
.end
