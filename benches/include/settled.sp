* settled start for whole-circuit runs
* VG starts near its typical level, and the capacitors charge through their precharge switches.
.ic v(xdut.xana.vg)=0.85 v(xdut.xana.d3)=0.12
