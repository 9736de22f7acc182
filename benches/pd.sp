mocwakeclock power-down current
.include cells/wakeclock.spice
.include cells/mocwakeclock.spice
.param pd0=1 tpd=1 b5=1 b4=0 b3=0 b2=0 b1=0 b0=0
.include benches/include/harness.sp
XDUT VDDA VDDD 0 VR VR1 VR2 PD T5 T4 T3 T2 T1 T0 CLK READY mocwakeclock

.control
save i(vsupa) i(vsupd)

* both supplies up, PD held high
rusage cputime
tran 10n 20u 0 20n uic
rusage all
meas tran ia avg i(vsupa) from=15u to=20u
meas tran id avg i(vsupd) from=15u to=20u
let ia_on = ia*1e9
let id_on = id*1e9
set ia_on_value = $&ia_on
set id_on_value = $&id_on

* logic supply at its low end, analog supply at the corner's
alter @esupd[gain] = 1.08
alter @ehost[gain] = 1.08
tran 10n 20u 0 20n uic
rusage all
meas tran ia_low avg i(vsupa) from=15u to=20u
meas tran id_low avg i(vsupd) from=15u to=20u
let ia_cross = ia_low*1e9
let id_cross = id_low*1e9
set ia_cross_value = $&ia_cross
set id_cross_value = $&id_cross

* logic supply absent
alter @esupd[gain] = 0
alter @ehost[gain] = 0
tran 10n 20u 0 20n uic
rusage all
meas tran ia0 avg i(vsupa) from=15u to=20u
meas tran id0 avg i(vsupd) from=15u to=20u
let ia_off = ia0*1e9
let id_off = id0*1e9

* report the worst analog current of the three
let worst = $ia_on_value
if $ia_cross_value > worst
  let worst = $ia_cross_value
end
if ia_off > worst
  let worst = ia_off
end
echo "idda_na = $&worst"
echo "idda_vddd_on_na = $ia_on_value"
echo "idda_vddd_low_na = $ia_cross_value"
echo "idda_vddd_off_na = $&ia_off"
echo "iddd_na = $id_on_value"
echo "iddd_vddd_low_na = $id_cross_value"
echo "iddd_vddd_off_na = $&id_off"
.endc
.end
