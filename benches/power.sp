mocwakeclock active power
.include cells/wakeclock.spice
.include cells/mocwakeclock.spice
.param pd0=1 tpd=200n b5=1 b4=0 b3=0 b2=0 b1=0 b0=0
.include benches/include/harness.sp

.control
save v(xdut.cmp) v(vdda) v(vddd) i(vsupa) i(vsupd)
tran 5n 40u 0 20n uic

* average over the last whole period, after the loop has settled (osc at tt
* shows successive periods within 0.02% from 17 us on)
meas tran tstart when v(xdut.cmp)=0.5 rise=4
meas tran tstop when v(xdut.cmp)=0.5 rise=5
meas tran ia avg i(vsupa) from=tstart to=tstop
meas tran id avg i(vsupd) from=tstart to=tstop
meas tran vdda find v(vdda) at=tstop
meas tran vddd find v(vddd) at=tstop
let pa = ia*vdda*1e6
let pd = id*vddd*1e6
let ptot = pa + pd
echo "active_uw = $&ptot"
echo "analog_uw = $&pa"
echo "logic_uw = $&pd"
.endc
.end
