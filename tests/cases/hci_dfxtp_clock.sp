* dfxtp_1 output pull-down on the clock's rising edge, for the hand rebuild of its HCI age
* in tests/test_hci.py; the state before the edge is written with its own pulses, and the
* device is found by its nets in the extracted netlist
${models}
.option seed=1
.temp 125
.include "${netlist}"

xdut clk d vgnd vnb vpb vpwr q sky130_fd_sc_hd__dfxtp_1
vvgnd vgnd 0 0
vvnb vnb 0 0
vvpb vpb 0 1.8
vvpwr vpwr 0 1.8
cload q 0 5f

* IQ stored by a clock pulse from 1 to 3 ns, D set at 5 ns, the measured edge at ${edge_ns} ns
vclk clk 0 pwl(0 0 1n 0 1.1667n 1.8 3n 1.8 3.1667n 0 ${edge_ns}n 0 ${ramp_end_ns}n 1.8)
vd d 0 pwl(0 ${iq_v} 5n ${iq_v} 5.1667n ${d_v})

.option method=gear reltol=1e-6 trtol=1 abstol=1e-12 vntol=1e-7 chgtol=1e-16
.control
save v(q) @m.xdut.${device}.msky130_fd_pr__nfet_01v8[id] @m.xdut.${device}.msky130_fd_pr__nfet_01v8[isub]
tran 10p ${end_ns}n 0 10p
write ${raw}
quit
.endc
.end
