mocwakeclock supply pushing
.include cells/wakeclock.spice
.include cells/mocwakeclock.spice
.param pd0=1 tpd=200n b5=1 b4=0 b3=0 b2=0 b1=0 b0=0
.include benches/include/harness.sp

.control
set wr_singlescale
set wr_vecnames
save v(xdut.cmp)

* one run at each analog supply, long enough for two settled periods at fast
alter @esupa[gain] = 1.4
tran 5n 60u 0 20n uic
wrdata push_1v4.txt v(xdut.cmp)
alter @esupa[gain] = 1.5
tran 5n 60u 0 20n uic
wrdata push_1v5.txt v(xdut.cmp)
alter @esupa[gain] = 1.6
tran 5n 60u 0 20n uic
wrdata push_1v6.txt v(xdut.cmp)
.endc
.end
