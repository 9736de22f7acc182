mocwakeclock wake-up from power-down
.include cells/wakeclock.spice
.include cells/mocwakeclock.spice
* code 31 sets every low trim bit, whose channels start empty after power-down
.param pd0=1 tpd=2u b5=0 b4=1 b3=1 b2=1 b1=1 b0=1
.include benches/include/harness.sp

.control
save v(xdut.cmp) v(pd) v(clk) v(ready) v(xdut.xana.vg)
tran 5n 120u 0 20n uic
set wr_singlescale
set wr_vecnames
wrdata wake.txt v(xdut.cmp) v(pd) v(clk) v(ready) v(xdut.xana.vg)
meas tran tready when v(ready)=0.5 rise=1
let ready_us = (tready - 2e-6)*1e6
echo "ready_us = $&ready_us"

* VG overshoot after release against its final level
meas tran vg_peak max v(xdut.xana.vg) from=2u to=120u
meas tran vg_final avg v(xdut.xana.vg) from=110u to=120u
let vg_peak_pct = 100*(vg_peak/vg_final - 1)
echo "vg_peak_pct = $&vg_peak_pct"
.endc
.end
