* rawfile rc low pass, transient, dc, op and ac appended in one file
v1 in 0 pwl(0 0 1n 0 1.2n 1.8) ac 1
r1 in out 1k
c1 out 0 1p
.option seed=1

.control
set num_threads=1
set filetype=binary
tran 5p 4n
write plots.raw v(in) v(out) i(v1)
set appendwrite
dc v1 0 1.8 0.1
write plots.raw v(out) i(v1)
op
write plots.raw v(out) i(v1)
ac dec 10 1meg 10g
write plots.raw v(out) i(v1)
.endc
.end
