cmp testbench
.include benches/include/cmp_setup.sp

.control
tran 2n 14.6u

* measure the delays from the true crossings
let half_d=v(vddd)[0]/2
meas tran cross_a when v(va)=v(vr2) fall=1
meas tran cross_b when v(vb)=v(vr2) fall=1
meas tran cmp_fall when v(cmp)=$&half_d fall=1 from=4u
meas tran cmp_rise when v(cmp)=$&half_d rise=1 from=9.3u
let delay_fall_ns=(cmp_fall-cross_a)*1e9
let delay_rise_ns=(cmp_rise-cross_b)*1e9

* check that CMP is low in power-down and rises first
meas tran cmp_pd_v find v(cmp) at=1.9u
meas tran wake_rise when v(cmp)=$&half_d rise=1 from=2u
let wake_ns=(wake_rise-2u)*1e9

* average the comparator currents over both ramps and in power-down
meas tran ia_act avg i(VCMPA) from=5u to=14u
meas tran ia_ramp_a avg i(VCMPA) from=5u to=8.9u
meas tran ia_ramp_b avg i(VCMPA) from=10u to=14u
meas tran ia_pd avg i(VCMPA) from=1u to=1.95u
meas tran id_pd avg i(VCMPD) from=1u to=1.95u
let idda_ua=-ia_act*1e6
let idda_ramp_a_ua=-ia_ramp_a*1e6
let idda_ramp_b_ua=-ia_ramp_b*1e6
let ipd_na=-ia_pd*1e9
let iddd_pd_na=-id_pd*1e9

echo "cmp figures"
print delay_fall_ns delay_rise_ns idda_ua idda_ramp_a_ua idda_ramp_b_ua ipd_na iddd_pd_na cmp_pd_v wake_ns

.endc

.end
