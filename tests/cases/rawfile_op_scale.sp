* rawfile divider, op plot written with its scale named
v1 in 0 1.2
r1 in out 1k
r2 out 0 2k
.option seed=1

.control
set num_threads=1
set filetype=binary
op
write op.raw v(in) v(out)
.endc
.end
