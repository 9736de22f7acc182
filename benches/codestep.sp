mocwakeclock trim code stepped mid-run
.include cells/wakeclock.spice
.include cells/mocwakeclock.spice
* code 31 steps to 32 after the loop has settled, so every bit moves
.param pd0=1 tpd=200n b5=0 b4=1 b3=1 b2=1 b1=1 b0=1
.include benches/include/harness.sp
* after the harness, whose defaults hold the code
.param c5=1 c4=0 c3=0 c2=0 c1=0 c0=0 tcode=52u

.control
set wr_singlescale
set wr_vecnames
save v(xdut.cmp) v(xdut.xana.vg) v(code)
tran 5n 104u 0 20n uic
wrdata codestep.txt v(xdut.cmp) v(xdut.xana.vg) v(code)
.endc
.end
