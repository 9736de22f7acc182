mocwakeclock power-down current
.include cells/wakeclock.spice
.include cells/mocwakeclock.spice
.param pd0=1 tpd=1 b5=1 b4=0 b3=0 b2=0 b1=0 b0=0
.include benches/include/harness.sp

.control
save i(vsupa) i(vsupd)

* both supplies up, PD held high
tran 10n 20u
meas tran ia avg i(vsupa) from=15u to=20u
meas tran id avg i(vsupd) from=15u to=20u
let ia_on = -ia*1e9
let id_on = -id*1e9

* logic supply absent
alter vsupd dc=0
alter @vpds[pwl] = [ 0 0 1 0 ]
tran 10n 20u
meas tran ia0 avg i(vsupa) from=15u to=20u
let ia_off = -ia0*1e9

let worst = ia_on
if ia_off > ia_on
  let worst = ia_off
end
echo "idda_na = $&worst"
echo "idda_vddd_on_na = $&ia_on"
echo "idda_vddd_off_na = $&ia_off"
echo "iddd_na = $&id_on"
.endc
.end
