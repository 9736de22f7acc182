cmp supply tracking testbench
* The comparator path of cmp.sp, run at VDDA 1.4 V and at 1.6 V. The delay
* after each crossing adds to each half period, so the change of the two
* delays over the supply range changes the period by their sum over the
* nominal 10 us period. The pushing budget gives it 0.1 %.
.include benches/include/cmp_setup.sp

.control

* VDDA at the low end of its range
alter vana dc = 1.4
alter vcmpa dc = 1.4
alter vrefa dc = 1.4
tran 2n 14.6u
let half_d=v(vddd)[0]/2
set half_low = $&half_d
meas tran cross_a when v(va)=v(vr2) fall=1
meas tran cross_b when v(vb)=v(vr2) fall=1
meas tran cmp_fall when v(cmp)=$&half_d fall=1 from=4u
meas tran cmp_rise when v(cmp)=$&half_d rise=1 from=9.3u
let fall_1v4_ns=(cmp_fall-cross_a)*1e9
let rise_1v4_ns=(cmp_rise-cross_b)*1e9
set fall_low = $&fall_1v4_ns
set rise_low = $&rise_1v4_ns

* VDDA at the high end
alter vana dc = 1.6
alter vcmpa dc = 1.6
alter vrefa dc = 1.6
tran 2n 14.6u
let half_d=$half_low
meas tran cross_a when v(va)=v(vr2) fall=1
meas tran cross_b when v(vb)=v(vr2) fall=1
meas tran cmp_fall when v(cmp)=$&half_d fall=1 from=4u
meas tran cmp_rise when v(cmp)=$&half_d rise=1 from=9.3u
let fall_1v6_ns=(cmp_fall-cross_a)*1e9
let rise_1v6_ns=(cmp_rise-cross_b)*1e9

* the period moves by the change of the two delays together
let period_ns=10000
let fall_1v4_ns=$fall_low
let rise_1v4_ns=$rise_low
let delay_shift_ns=(fall_1v6_ns+rise_1v6_ns)-(fall_1v4_ns+rise_1v4_ns)
let period_shift_pct=abs(delay_shift_ns)/period_ns*100

echo "cmpsupply figures"
print fall_1v4_ns rise_1v4_ns fall_1v6_ns rise_1v6_ns delay_shift_ns period_shift_pct
.endc

.end
