mocwakeclock oscillation at mid code
.include cells/wakeclock.spice
.include cells/mocwakeclock.spice
.param pd0=1 tpd=200n b5=1 b4=0 b3=0 b2=0 b1=0 b0=0
.include benches/include/harness.sp

.control
set wr_singlescale
set wr_vecnames
save v(clk) v(ready) v(xdut.sel) v(xdut.cmp) v(xdut.xana.va) v(xdut.xana.vb) v(xdut.xana.vg)
rusage cputime
tran 5n 60u 0 20n uic
rusage cputime
wrdata osc.txt v(clk) v(xdut.sel) v(ready) v(xdut.cmp) v(xdut.xana.va) v(xdut.xana.vb) v(xdut.xana.vg)
.endc
.end
