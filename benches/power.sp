mocwakeclock active power
.include cells/wakeclock.spice
.include cells/mocwakeclock.spice
.param pd0=1 tpd=200n b5=1 b4=0 b3=0 b2=0 b1=0 b0=0
.include benches/include/harness.sp
XDUT VDDA VDDD 0 VR VR1 VR2 PD T5 T4 T3 T2 T1 T0 CLK READY mocwakeclock

.control
set wr_singlescale
set wr_vecnames
set numdgt=15
save v(clk) v(vdda) v(vddd) i(vsupa) i(vsupd)

* The loop settles within about 55 us of the release at 27 C (osc, tt), and the
* post judges the last two full clock periods only after showing them within
* 0.02% of each other.
rusage cputime
tran 5n 66u 0 20n uic
rusage all
wrdata power.txt v(clk) v(vdda) v(vddd) i(vsupa) i(vsupd)
.endc
.end
