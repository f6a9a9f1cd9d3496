* Ganlet start state

* every memory gate starts at the dump cell's gate voltage, which the deck reads from an op
.param gate_start=0.9
.ic v(xdut.xfilter.gs0)={gate_start} v(xdut.xfilter.gh0)={gate_start}
.ic v(xdut.xfilter.gs1)={gate_start} v(xdut.xfilter.gh1)={gate_start}
.ic v(xdut.xfilter.gs2)={gate_start} v(xdut.xfilter.gh2)={gate_start}
.ic v(xdut.xfilter.gout1)={gate_start} v(xdut.xfilter.gout2)={gate_start}
